* startup_dip: the core's start-up, supply dip; its copy of the core with the loads of tacora_top
* (comparator, both muxes, the ramp node's 2 pF, the tester on ATEST). benches/startup.py runs the four decks.

* SUPPLY DIP
* The supply first ramps as in the ramp deck, so the copy is running when the dip comes at 30 us
vdd4 vdd4 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 0 41u 0 51u {vdd})
xs4 vdd4 0 vdd4 0 vptat4 vntc4 vramp4 icmp4_s itst4 tacora_sense
vic4 icmp4_s icmp4 0
xc4 vdd4 0 vdd4 vramp4 vth4 icmp4 cmpo4 tacora_cmp
xm4 vdd4 0 vptat4 vntc4 0 0 0 0 vth4 tacora_mux
xt4 vdd4 0 vptat4 vntc4 itst4 0 0 0 0 0 0 0 atest4 tacora_tmux
cr4 vramp4 0 2p
ra4 atest4 0 10g

.include startup_step.inc

.control
* ngspice's transient operating point runs in 10 ns steps, as in the sense and testmux decks: in its 100 ns
* steps the dead copy's nodes went to NaN and it stopped, with the holds as without them
optran 1 1 1 10n 300u 20u
save i(vic4)
* a failed measure keeps the value it had: every one starts at a value that the check below refuses
let i4_end = -1
let i4_before = -1
let t4 = -1
tran 10n 100u 0 500n

* FINAL CURRENT AND T95
* read from the copy's own start: the dip's return at 41 us
meas tran i4_end avg i(vic4) from=95u to=100u
meas tran i4_before avg i(vic4) from=90u to=95u
let e4 = abs(i(vic4)/i4_end - 1)
meas tran t4 when e4=0.05 cross=LAST
if i4_end > 10e-9 & abs(i4_before/i4_end - 1) < 0.01 & t4 > 41u
  let t95_us = (t4 - 41u)*1e6
  print t95_us
  let t95_dip_us = t95_us
  print t95_dip_us
else
  echo "t95_us = failed"
end
.endc
.end
