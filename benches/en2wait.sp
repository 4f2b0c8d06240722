* en2wait: the remote head woken with the test pin on its VPTAT2 after the pin has drained into it (review DR19)
vdda vdda 0 {vdd}

* CIRCUIT
* The testmux deck's circuit. Test mode is on from the start with TSEL2:0 = 100, ATEST on VPTAT2.
.include testmux_circuit.inc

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
