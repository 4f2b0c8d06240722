* startup: the core's start-up (row startup, review DR2, and a case of the second review of the plan).
* Two copies of tacora_sense with their loads (the muxes, the comparator on ICMP, 2 pF on VRAMP, which then
* charges freely), each timed on ICMP until the core current stays within 5 % of its
* final value (t95):
*  1. ramp: VDDA rises from 0 V in 10 us, every node from 0 V (the cascode bias then starts at VDDA);
*  2. dead: VDDA steady, the core held in its dead state (mirror gate and cascode bias at VDDA, the NMOS
*     gates at 0 V) by .ic and released at t = 0, so no lag of the mirror gate behind a ramp can help it.
* t95_us is printed for both; the worse one is the row's figure.
.param vdd=1.2
* 1: supply ramp
vdd1 vdd1 0 pwl(0 0 10u {vdd})
xs1 vdd1 0 0 vptat1 vntc1 vramp1 icmp1_s itst1 tacora_sense
vic1 icmp1_s icmp1 0
xc1 vdd1 0 vramp1 vth1 icmp1 cmpo1 tacora_cmp
xm1 vdd1 0 vptat1 vntc1 0 vth1 tacora_mux
xt1 vdd1 0 vptat1 vntc1 itst1 0 0 0 atest1 tacora_tmux
cr1 vramp1 0 2p
ra1 atest1 0 10g
* 2: steady supply, dead state
vdd2 vdd2 0 {vdd}
xs2 vdd2 0 0 vptat2 vntc2 vramp2 icmp2_s itst2 tacora_sense
vic2 icmp2_s icmp2 0
xc2 vdd2 0 vramp2 vth2 icmp2 cmpo2 tacora_cmp
xm2 vdd2 0 vptat2 vntc2 0 vth2 tacora_mux
xt2 vdd2 0 vptat2 vntc2 itst2 0 0 0 atest2 tacora_tmux
cr2 vramp2 0 2p
ra2 atest2 0 10g
* the dead state, held through the initial operating point and released at t = 0 (the other nodes take their
* DC values around it; the start-up's sense node SN is then low, as its leakage sink holds it with no current)
.ic v(xs2.vpg)={vdd} v(xs2.vcp)={vdd} v(xs2.g1)=0 v(xs2.g34)=0 v(xs2.vgd)=0 v(xs2.x)=0
.control
save i(vic1) i(vic2)
tran 0.2u 400u 0 20n
meas tran i1_end avg i(vic1) from=350u to=400u
meas tran i2_end avg i(vic2) from=350u to=400u
* t95: the last time the current is 5 % or more away from its final value (settled into +-5 %)
let e1 = abs(i(vic1)/i1_end - 1)
let e2 = abs(i(vic2)/i2_end - 1)
meas tran t1 when e1=0.05 cross=LAST
meas tran t2 when e2=0.05 cross=LAST
let t95_us = t1*1e6
print t95_us
let t95_ramp_us = t1*1e6
print t95_ramp_us
let t95_us = t2*1e6
print t95_us
let t95_dead_us = t2*1e6
print t95_dead_us
let i_final_na = i1_end*1e9
print i_final_na
.endc
.end
