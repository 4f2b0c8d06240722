* startup_dead: the core's start-up, dead, sn high; its copy of the core with the loads of tacora_top
* (comparator, both muxes, the ramp node's 2 pF, the tester on ATEST). benches/startup.py runs the four decks.

* DEAD, SN HIGH
vdd3 vdd3 0 {vdd}
xs3 vdd3 0 vdd3 0 vptat3 vntc3 vramp3 icmp3_s itst3 tacora_sense
vic3 icmp3_s icmp3 0
xc3 vdd3 0 vdd3 vramp3 vth3 icmp3 cmpo3 tacora_cmp
xm3 vdd3 0 vptat3 vntc3 0 0 0 0 vth3 tacora_mux
xt3 vdd3 0 vptat3 vntc3 itst3 0 0 0 0 0 0 0 atest3 tacora_tmux
cr3 vramp3 0 2p
ra3 atest3 0 10g
* HELD THROUGH THE OPERATING POINT
* The dead copy is held by sources and not by .ic, because ngspice's transient operating point ignores .ic:
* when gmin and source stepping failed, the copy started up inside it. The holds let go within 1 ns.
vhold hold 0 pwl(0 1 1n 0)
bhold3_vpg xs3.vpg 0 i = v(hold)*(v(xs3.vpg) - v(vdd3))
bhold3_vcp xs3.vcp 0 i = v(hold)*(v(xs3.vcp) - v(vdd3))
bhold3_g1 xs3.g1 0 i = v(hold)*v(xs3.g1)
bhold3_g34 xs3.g34 0 i = v(hold)*v(xs3.g34)
bhold3_vgd xs3.vgd 0 i = v(hold)*v(xs3.vgd)
bhold3_x xs3.x 0 i = v(hold)*v(xs3.x)
bhold3_sn xs3.sn 0 i = v(hold)*(v(xs3.sn) - v(vdd3))

.include startup_step.inc

.control
* ngspice's transient operating point runs in 10 ns steps, as in the sense and testmux decks: in its 100 ns
* steps the dead copy's nodes went to NaN and it stopped, with the holds as without them
optran 1 1 1 10n 300u 20u
save i(vic3)
* a failed measure keeps the value it had: every one starts at a value that the check below refuses
let i3_end = -1
let i3_before = -1
let t3 = -1
tran 10n 100u 0 500n

* FINAL CURRENT AND T95
* read from the copy's own start: 0, as the holds let go within 1 ns
meas tran i3_end avg i(vic3) from=95u to=100u
meas tran i3_before avg i(vic3) from=90u to=95u
let e3 = abs(i(vic3)/i3_end - 1)
meas tran t3 when e3=0.05 cross=LAST
if i3_end > 10e-9 & abs(i3_before/i3_end - 1) < 0.01 & t3 > 0
  let t95_us = t3*1e6
  print t95_us
  let t95_dead_sn_us = t95_us
  print t95_dead_sn_us
else
  echo "t95_us = failed"
end
.endc
.end
