* startup

* RAMP FROM 0 V
vdd1 vdd1 0 pwl(0 0 10u {vdd})
xs1 vdd1 0 vdd1 0 vptat1 vntc1 vramp1 icmp1_s itst1 tacora_sense
vic1 icmp1_s icmp1 0
xc1 vdd1 0 vdd1 vramp1 vth1 icmp1 cmpo1 tacora_cmp
xm1 vdd1 0 vptat1 vntc1 0 vth1 tacora_mux
xt1 vdd1 0 vptat1 vntc1 itst1 0 0 0 0 0 0 0 atest1 tacora_tmux
cr1 vramp1 0 2p
ra1 atest1 0 10g

* POWERED DOWN, EN RISING
* The holds make the dead state with SN low: EN rises at 1 us with VDDA steady
vdd2 vdd2 0 {vdd}
ven2 en2_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren2 en2_s en2 1k
xs2 vdd2 0 en2 0 vptat2 vntc2 vramp2 icmp2_s itst2 tacora_sense
vic2 icmp2_s icmp2 0
xc2 vdd2 0 en2 vramp2 vth2 icmp2 cmpo2 tacora_cmp
xm2 vdd2 0 vptat2 vntc2 0 vth2 tacora_mux
xt2 vdd2 0 vptat2 vntc2 itst2 0 0 0 0 0 0 0 atest2 tacora_tmux
cr2 vramp2 0 2p
ra2 atest2 0 10g

* DEAD, SN HIGH
vdd3 vdd3 0 {vdd}
xs3 vdd3 0 vdd3 0 vptat3 vntc3 vramp3 icmp3_s itst3 tacora_sense
vic3 icmp3_s icmp3 0
xc3 vdd3 0 vdd3 vramp3 vth3 icmp3 cmpo3 tacora_cmp
xm3 vdd3 0 vptat3 vntc3 0 vth3 tacora_mux
xt3 vdd3 0 vptat3 vntc3 itst3 0 0 0 0 0 0 0 atest3 tacora_tmux
cr3 vramp3 0 2p
ra3 atest3 0 10g

* SUPPLY DIP
* The supply first ramps as in the first run, so the copy is running when the dip comes at 30 us
vdd4 vdd4 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 0 41u 0 51u {vdd})
xs4 vdd4 0 vdd4 0 vptat4 vntc4 vramp4 icmp4_s itst4 tacora_sense
vic4 icmp4_s icmp4 0
xc4 vdd4 0 vdd4 vramp4 vth4 icmp4 cmpo4 tacora_cmp
xm4 vdd4 0 vptat4 vntc4 0 vth4 tacora_mux
xt4 vdd4 0 vptat4 vntc4 itst4 0 0 0 0 0 0 0 atest4 tacora_tmux
cr4 vramp4 0 2p
ra4 atest4 0 10g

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
* The powered-down copy's held nodes and enables: without them gmin and source stepping failed, and ngspice's
* transient fallback took minutes
.ic v(xs2.enb)={vdd} v(xs2.eni)=0 v(xs2.g1)=0 v(xs2.g34)=0 v(xs2.vgd)=0 v(xs2.sn)=0 v(xs2.vpg)={vdd}
+ v(xs2.vcp)={vdd}

* STEP CONTROL
* The core's turn-on grows about e-fold in 12 ns. With the default trtol, steps of 20 ns were accepted
* through it and ngspice then stopped with 'timestep too small'; trtol=1 shortens the steps at the edge only.
* The 10 ns print step sets the first step to 1 ns: a first step of 20 ns stopped the same way at the release
* of a dead copy (fast_hot, sample 1). On the drawn core the start-up's edges also need a charge tolerance
* below the default, for the inner nodes of series stacks that hold a fraction of a femtofarad: without it
* 1 of 18 runs stopped. 1e-15 C is enough, and 1e-16 C, which the deck had, took half as many steps again.
* Away from the edges, steps of 500 ns read the same t95 within 0.07 us as steps of 20 ns (doc/failures.md).
* Once let go, the dead copy's SN reset takes SN through SUE's threshold within about 0.2 us, while nothing else
* moves and the steps are still doubling. A step of 50 to 100 ns across SUE's switch did not converge, nor did
* any shorter retry. vstep's corners, 20 ns apart over the first microsecond, keep the steps there below 20 ns.
vstep step 0 pulse(0 1 0 20n 20n 20n 80n 12)
rstep step 0 1meg
.option trtol=1 chgtol=1e-15

.control
* ngspice's transient operating point runs in 10 ns steps, as in the sense and testmux decks: in its 100 ns
* steps the dead copy's nodes went to NaN and it stopped, with the holds as without them
optran 1 1 1 10n 300u 20u
save i(vic1) i(vic2) i(vic3) i(vic4)
* a failed measure keeps the value it had: every one starts at a value that the checks below refuse
let i1_end = -1
let i1_before = -1
let t1 = -1
let i2_end = -1
let i2_before = -1
let t2 = -1
let i3_end = -1
let i3_before = -1
let t3 = -1
let i4_end = -1
let i4_before = -1
let t4 = -1
tran 10n 100u 0 500n

* FINAL CURRENT AND T95 OF EACH RUN
* Each is read from its own start: 0 for the ramp and the dead copy, EN's rise at 1 us, the dip's return at
* 41 us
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
let i_final_na = i1_end*1e9
print i_final_na
.endc
.end
