* startup_wake: the core's start-up, powered down, en rising; its copy of the core with the loads of tacora_top
* (comparator, both muxes, the ramp node's 2 pF, the tester on ATEST). benches/startup.py runs the four decks.

* POWERED DOWN, EN RISING
* The holds make the dead state with SN low: EN rises at 1 us with VDDA steady
vdd2 vdd2 0 {vdd}
ven2 en2_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren2 en2_s en2 1k
xs2 vdd2 0 en2 0 vptat2 vntc2 vramp2 icmp2_s itst2 tacora_sense
vic2 icmp2_s icmp2 0
xc2 vdd2 0 en2 vramp2 vth2 icmp2 cmpo2 tacora_cmp
xm2 vdd2 0 vptat2 vntc2 0 0 0 0 vth2 tacora_mux
xt2 vdd2 0 vptat2 vntc2 itst2 0 0 0 0 0 0 0 atest2 tacora_tmux
cr2 vramp2 0 2p
ra2 atest2 0 10g
* The powered-down copy's held nodes and enables: without them gmin and source stepping failed, and ngspice's
* transient fallback took minutes
.ic v(xs2.enb)={vdd} v(xs2.eni)=0 v(xs2.g1)=0 v(xs2.g34)=0 v(xs2.vgd)=0 v(xs2.sn)=0 v(xs2.vpg)={vdd}
+ v(xs2.vcp)={vdd}

.include startup_step.inc

.control
* ngspice's transient operating point runs in 10 ns steps, as in the sense and testmux decks: in its 100 ns
* steps the dead copy's nodes went to NaN and it stopped, with the holds as without them
optran 1 1 1 10n 300u 20u
save i(vic2)
* a failed measure keeps the value it had: every one starts at a value that the check below refuses
let i2_end = -1
let i2_before = -1
let t2 = -1
tran 10n 100u 0 500n

* FINAL CURRENT AND T95
* read from the copy's own start: EN's rise at 1 us
meas tran i2_end avg i(vic2) from=95u to=100u
meas tran i2_before avg i(vic2) from=90u to=95u
let e2 = abs(i(vic2)/i2_end - 1)
meas tran t2 when e2=0.05 cross=LAST
if i2_end > 10e-9 & abs(i2_before/i2_end - 1) < 0.01 & t2 > 1u
  let t95_us = (t2 - 1u)*1e6
  print t95_us
  let t95_wake_us = t95_us
  print t95_wake_us
else
  echo "t95_us = failed"
end
.endc
.end
