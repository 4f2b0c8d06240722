* residual
.param vdd=1.2
vdda vdda 0 {vdd}
xs vdda 0 ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc

* The start-up's paths into the core are read through device probes, which only the schematic has
* (signoff sim ... --schematic, make residual). The core bench stays free of them.
.control
op
let res_g1_pa = abs(@n.xs.xmsu2.nsg13_lv_nmos[ids])*1e12
let res_vgd_pa = abs(@n.xs.xmsu5.nsg13_lv_nmos[ids])*1e12
let res_vpg_pa = abs(@n.xs.xmsu6.nsg13_lv_nmos[ids])*1e12
print res_g1_pa res_vgd_pa res_vpg_pa
let startup_res_pa = res_g1_pa + res_vgd_pa + res_vpg_pa
print startup_res_pa
.endc
.end
