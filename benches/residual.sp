* residual
vdda vdda 0 {vdd}
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc

* The start-up's paths into the core are read through device probes, which only the schematic has
* (signoff sim ... --schematic, make residual). The core bench stays free of them.
.control
op
let res_g1_pa = abs(@n.xs.xmsu2.nsg13_lv_nmos[ids])*1e12
let res_vgd_pa = abs(@n.xs.xmsu5.nsg13_lv_nmos[ids])*1e12
let res_vpg_pa = abs(@n.xs.xmsu6.nsg13_lv_nmos[ids])*1e12
print res_g1_pa res_vgd_pa res_vpg_pa

* The SN reset reaches VGD through two gates
let res_vgd_gate_pa = (abs(@n.xs.xmsr3.nsg13_lv_pmos[ige]) + abs(@n.xs.xmsr4.nsg13_lv_nmos[ige]))*1e12
print res_vgd_gate_pa
let startup_res_pa = res_g1_pa + res_vgd_pa + res_vpg_pa + res_vgd_gate_pa
print startup_res_pa
.endc
.end
