* residual
vdda vdda 0 {vdd}
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc
.include remote_off.inc

* The paths into the core are read through device probes, which only the schematic has (signoff sim ...
* --schematic, make residual). Each path is the sum of the magnitudes of the channel, gate and junction
* currents at the device's terminal on the core node: a bound, since their signs differ.
* At slow_cold gmin and source stepping failed and the transient operating point stopped at its 100 ns steps
* (trouble with node xs.p1a): it runs in 10 ns steps, as in the sense and testmux decks
.option trtol=1

.control
optran 1 1 1 10n 300u 20u
op
if v(xs.sn) < 0.9*v(vdda) | i(vicmp) < 10e-9
  echo "core not running with SN high: no figure"
else

* START-UP PATHS
let res_g1_pa = abs(@n.xs.xmsu2.nsg13_lv_nmos[ids]) + abs(@n.xs.xmsu2.nsg13_lv_nmos[igs])
let res_g1_pa = (res_g1_pa + abs(@n.xs.xmsu2.nsg13_lv_nmos[ijs]))*1e12
let res_vgd_pa = abs(@n.xs.xmsu5.nsg13_lv_nmos[ids]) + abs(@n.xs.xmsu5.nsg13_lv_nmos[igs])
let res_vgd_pa = (res_vgd_pa + abs(@n.xs.xmsu5.nsg13_lv_nmos[ijs]))*1e12
let res_vpg_pa = abs(@n.xs.xmsu6.nsg13_lv_nmos[ids]) + abs(@n.xs.xmsu6.nsg13_lv_nmos[igd])
let res_vpg_pa = (res_vpg_pa + abs(@n.xs.xmsu6.nsg13_lv_nmos[ijd]))*1e12
print res_g1_pa res_vgd_pa res_vpg_pa

* The SN reset reaches VGD through two gates
let res_vgd_gate_pa = abs(@n.xs.xmsr3.nsg13_lv_pmos[igs]) + abs(@n.xs.xmsr3.nsg13_lv_pmos[igd])
let res_vgd_gate_pa = res_vgd_gate_pa + abs(@n.xs.xmsr3.nsg13_lv_pmos[igb])
let res_vgd_gate_pa = res_vgd_gate_pa + abs(@n.xs.xmsr4.nsg13_lv_nmos[igs]) + abs(@n.xs.xmsr4.nsg13_lv_nmos[igd])
let res_vgd_gate_pa = (res_vgd_gate_pa + abs(@n.xs.xmsr4.nsg13_lv_nmos[igb]))*1e12
print res_vgd_gate_pa
let startup_res_pa = res_g1_pa + res_vgd_pa + res_vpg_pa + res_vgd_gate_pa
print startup_res_pa

* POWER-DOWN HOLDS, each with its node on the drain
let hold_g1_pa = abs(@n.xs.xmhg1.nsg13_lv_nmos[ids]) + abs(@n.xs.xmhg1.nsg13_lv_nmos[igd])
let hold_g1_pa = (hold_g1_pa + abs(@n.xs.xmhg1.nsg13_lv_nmos[ijd]))*1e12
let hold_g34_pa = abs(@n.xs.xmhg34.nsg13_lv_nmos[ids]) + abs(@n.xs.xmhg34.nsg13_lv_nmos[igd])
let hold_g34_pa = (hold_g34_pa + abs(@n.xs.xmhg34.nsg13_lv_nmos[ijd]))*1e12
let hold_vgd_pa = abs(@n.xs.xmhgd.nsg13_lv_nmos[ids]) + abs(@n.xs.xmhgd.nsg13_lv_nmos[igd])
let hold_vgd_pa = (hold_vgd_pa + abs(@n.xs.xmhgd.nsg13_lv_nmos[ijd]))*1e12
let hold_vpg_pa = abs(@n.xs.xmhpg.nsg13_lv_pmos[ids]) + abs(@n.xs.xmhpg.nsg13_lv_pmos[igd])
let hold_vpg_pa = (hold_vpg_pa + abs(@n.xs.xmhpg.nsg13_lv_pmos[ijd]))*1e12
let hold_vcp_pa = abs(@n.xs.xmhcp.nsg13_lv_pmos[ids]) + abs(@n.xs.xmhcp.nsg13_lv_pmos[igd])
let hold_vcp_pa = (hold_vcp_pa + abs(@n.xs.xmhcp.nsg13_lv_pmos[ijd]))*1e12
let hold_sn_pa = abs(@n.xs.xmhsn.nsg13_lv_nmos[ids]) + abs(@n.xs.xmhsn.nsg13_lv_nmos[igd])
let hold_sn_pa = (hold_sn_pa + abs(@n.xs.xmhsn.nsg13_lv_nmos[ijd]))*1e12
print hold_g1_pa hold_g34_pa hold_vgd_pa hold_vpg_pa hold_vcp_pa hold_sn_pa
let hold_pa = hold_g1_pa + hold_g34_pa + hold_vgd_pa + hold_vpg_pa + hold_vcp_pa + hold_sn_pa
print hold_pa

* MSU3 pulls the cascode bias VCP, which I/5 sets: a stray there moves only the cascodes' gates, so it is
* printed apart and left out of the sum
let res_vcp_pa = abs(@n.xs.xmsu3.nsg13_lv_nmos[ids]) + abs(@n.xs.xmsu3.nsg13_lv_nmos[igd])
let res_vcp_pa = (res_vcp_pa + abs(@n.xs.xmsu3.nsg13_lv_nmos[ijd]))*1e12
print res_vcp_pa

let stray_sum_pa = startup_res_pa + hold_pa
print stray_sum_pa
end
.endc
.end
