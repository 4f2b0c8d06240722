* startup_dead: the core's start-up from the dead state with SN high, VDDA steady
* benches/startup.py runs the four startup decks in turn.
vdda vdda 0 {vdd}
ven en vdda 0
.include startup_copy.inc
* HELD THROUGH THE OPERATING POINT
* The dead copy is held by sources and not by .ic, because ngspice's transient operating point ignores .ic:
* when gmin and source stepping failed, the copy started up inside it. The holds let go within 1 ns.
vhold hold 0 pwl(0 1 1n 0)
bhold_vpg xs.vpg 0 i = v(hold)*(v(xs.vpg) - v(vdda))
bhold_vcp xs.vcp 0 i = v(hold)*(v(xs.vcp) - v(vdda))
bhold_g1 xs.g1 0 i = v(hold)*v(xs.g1)
bhold_g34 xs.g34 0 i = v(hold)*v(xs.g34)
bhold_vgd xs.vgd 0 i = v(hold)*v(xs.vgd)
bhold_x xs.x 0 i = v(hold)*v(xs.x)
bhold_sn xs.sn 0 i = v(hold)*(v(xs.sn) - v(vdda))
.csparam t0=0
.include startup_run.inc
.end
