* startup_ramp: the core's start-up, ramp from 0 v; its copy of the core with the loads of tacora_top
* (comparator, both muxes, the ramp node's 2 pF, the tester on ATEST). benches/startup.py runs the four decks.

* RAMP FROM 0 V
vdd1 vdd1 0 pwl(0 0 10u {vdd})
xs1 vdd1 0 vdd1 0 vptat1 vntc1 vramp1 icmp1_s itst1 tacora_sense
vic1 icmp1_s icmp1 0
xc1 vdd1 0 vdd1 vramp1 vth1 icmp1 cmpo1 tacora_cmp
xm1 vdd1 0 vptat1 vntc1 0 0 0 0 vth1 tacora_mux
xt1 vdd1 0 vptat1 vntc1 itst1 0 0 0 0 0 0 0 atest1 tacora_tmux
cr1 vramp1 0 2p
ra1 atest1 0 10g

.include startup_step.inc

.control
* ngspice's transient operating point runs in 10 ns steps, as in the sense and testmux decks: in its 100 ns
* steps the dead copy's nodes went to NaN and it stopped, with the holds as without them
optran 1 1 1 10n 300u 20u
save i(vic1)
* a failed measure keeps the value it had: every one starts at a value that the check below refuses
let i1_end = -1
let i1_before = -1
let t1 = -1
tran 10n 100u 0 500n

* FINAL CURRENT AND T95
* read from the copy's own start: 0 for the ramp
meas tran i1_end avg i(vic1) from=95u to=100u
meas tran i1_before avg i(vic1) from=90u to=95u
let e1 = abs(i(vic1)/i1_end - 1)
meas tran t1 when e1=0.05 cross=LAST
if i1_end > 10e-9 & abs(i1_before/i1_end - 1) < 0.01 & t1 > 0
  let t95_us = t1*1e6
  print t95_us
  let t95_ramp_us = t95_us
  print t95_ramp_us
else
  echo "t95_us = failed"
end
let i_final_na = i1_end*1e9
print i_final_na
.endc
.end
