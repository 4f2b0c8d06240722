* en2wait: the remote head woken with the test pin on its VPTAT2 after the pin has drained into it (review DR19)
vdda vdda 0 {vdd}

* CIRCUIT
* As the testmux deck: tacora_sense with its real loads, the ramp held in reset, and the remote head over its
* route into the top's 2 pF filters. Test mode is on from the start with TSEL2:0 = 100, ATEST on VPTAT2.
xs vdda 0 vdda ten vptat vntc vramp icmp itst tacora_sense
xm vdda 0 vptat vntc vptat2 vntc2 sel ssel vth tacora_mux
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xr vdda 0 vdda vramp cmpo_h tick tacora_ramp
xt vdda 0 vptat vntc itst vptat2 vntc2 itst2 ten tsel0 tsel1 tsel2 atest tacora_tmux
xl cmpo_l cmpo vdda 0 sg13g2_buf_1
xlt tick_l tick vdda 0 sg13g2_buf_1
vhold cmpo_hs 0 {vdd}
rhold cmpo_hs cmpo_h 1k

* SENSOR 2
* The remote head on its own enable EN2; its ramp and comparator-bias outputs held at 0.4 V
xs2 vdda 0 en2 ten vptat2_h vntc2_h vramp2 icmp2 itst2_h tacora_sense
vramp2 vramp2 0 0.4
vicmp2 icmp2 0 0.4
.include route.inc
xrp vptat2_h vptat2 0 tacora_route
xrn vntc2_h vntc2 0 tacora_route
xri itst2_h itst2 0 tacora_route
xcp2 vptat2 0 cap_cmim w=36.5u l=36.5u
xcn2 vntc2 0 cap_cmim w=36.5u l=36.5u

* PINS
* TEN high and TSEL2:0 = 100 throughout, through 1 kohm; SEL at PTAT, SSEL at sensor 1. EN2 rises at 20 us with
* a 2 ns edge, as the sequencer's en2_a through the top's kit buffer.
vten ten_s 0 {vdd}
rten ten_s ten 1k
rts0 tsel0 0 1k
rts1 tsel1 0 1k
vts2 ts2_s 0 {vdd}
rts2 ts2_s tsel2 1k
rsel sel 0 1k
rssel ssel 0 1k
ven2 en2 0 pwl(0 0 20u 0 20.002u {vdd})
* tester's load
cat atest 0 10p
rat atest 0 10g

* DRAINED START
* The review's case holds EN2 low for 5 ms with the pin on VPTAT2, while the pin's 10 pF drains into the
* powered-down head. The run starts from the operating point with EN2 low, the state that those 5 ms tend to:
* the pin and both filters at the head's held levels. The head's held nodes by .ic and both decoders' states
* by .nodeset, as in the wake2 and testmux decks.
.ic v(xs2.enb)={vdd} v(xs2.eni)=0 v(xs2.g1)=0 v(xs2.g34)=0 v(xs2.vgd)=0 v(xs2.sn)=0 v(xs2.vpg)={vdd}
+ v(xs2.vcp)={vdd}
.nodeset v(xm.enp)={vdd} v(xm.enn)=0 v(xt.gp)={vdd} v(xt.gn)={vdd} v(xt.gi)={vdd}
.nodeset v(xt.gn2)={vdd} v(xt.gi2)={vdd} v(xt.gp2)=0
.option trtol=1 chgtol=1e-16

* SETTLING
* The pin's time from EN2's rise to within 10 uV of its value at the run's end, 1.6 ms; it is printed only
* where the pin also stood within 10 uV of that value 0.3 ms before the end.
.control
optran 1 1 1 10n 300u 20u
save v(atest) v(vptat2)
tran 0.5u 1.6m 0 1u
meas tran a_drained avg v(atest) from=10u to=20u
meas tran a_end avg v(atest) from=1.58m to=1.6m
meas tran a_before avg v(atest) from=1.28m to=1.3m
let ea = abs(v(atest) - a_end)
meas tran ta when ea=10e-6 cross=LAST
let drained_mv = a_drained*1000
print drained_mv
if abs(a_before - a_end) < 10e-6
  let en2_test_settle_us = (ta - 20u)*1e6
  print en2_test_settle_us
else
  echo "en2_test_settle_us = failed: the pin had not settled by the run's end"
end
.endc
.end
