* testmux: VPTAT and VNTC of both sensors through tacora_tmux to the ATEST pin (row test_mux)
vdda vdda 0 {vdd}

* CIRCUIT
* The test-pin circuit, with the remote head enabled
.include testmux_circuit.inc
ven2 en2 vdda 0

* PINS
* Driven through 1 kohm, SEL held at PTAT and SSEL at sensor 1. TEN rises at 20 us with TSEL2:0 = 000 (sensor 1, PTAT); TSEL
* turns to 001 (NTC) 0.5 ms later, to 100 (sensor 2, PTAT) at 0.67 ms and to 101 (NTC) at 1.08 ms.
vten ten_s 0 pwl(0 0 20u 0 20.01u {vdd})
rten ten_s ten 1k
vts0 ts0_s 0 pwl(0 0 0.52m 0 0.5201m {vdd} 0.67m {vdd} 0.6701m 0 1.08m 0 1.0801m {vdd})
rts0 ts0_s tsel0 1k
rts1 tsel1 0 1k
vts2 ts2_s 0 pwl(0 0 0.67m 0 0.6701m {vdd})
rts2 ts2_s tsel2 1k
rsel sel 0 1k
rssel ssel 0 1k
* tester's load
cat atest 0 10p
rat atest 0 10g

* OPERATING POINT
* Both break-before-make decoders start from their state: PTAT on in the threshold mux, every test path
* off. Without the hint, gmin stepping lost the threshold mux's state at slow_cold and ngspice fell back
* to its transient operating point.
.nodeset v(xm.enp)={vdd} v(xm.enn)=0 v(xt.gp)={vdd} v(xt.gn)={vdd} v(xt.gi)={vdd}
.nodeset v(xt.gp2)={vdd} v(xt.gn2)={vdd} v(xt.gi2)={vdd}

* With the default chgtol, ngspice cut its step to 1e-18 s at the TEN or TSEL edge and stopped with
* 'timestep too small', also in the test mux alone. chgtol=1e-16 passed every corner and crossing with a
* 1 us step limit, which keeps the run short.
.option trtol=1 chgtol=1e-16

* WINDOWS
* The pin starts near 0 V, and switching it on drags VPTAT down to about 0.41 V while the core's current
* charges the 10 pF. The pin came within 10 uV of its final value 461 us after TEN (slow_cold_high) and
* 116 us after the step to VNTC (slow_cold). The windows of 0.5 and 0.15 ms end 20 us after that.
* On sensor 2 it came within 10 uV 374 us after the step to VPTAT2 and 149 us after the step to VNTC2
* (slow_cold_high), so its windows end at 1.08 and 1.26 ms.

* On the drawn core at slow_cold_high the operating point failed as the sense deck's did, so the transient
* operating point runs in 10 ns steps here too.
.control
optran 1 1 1 10n 300u 20u
save v(atest) v(vptat) v(vntc) v(vptat2) v(vntc2)
tran 0.5u 1.26m 0 1u
meas tran p0 avg v(vptat) from=10u to=20u
meas tran n0 avg v(vntc) from=10u to=20u
meas tran p1 avg v(atest) from=0.50m to=0.52m
meas tran n1 avg v(atest) from=0.65m to=0.67m
meas tran p1i avg v(vptat) from=0.50m to=0.52m
meas tran n1i avg v(vntc) from=0.65m to=0.67m
meas tran p20 avg v(vptat2) from=10u to=20u
meas tran n20 avg v(vntc2) from=10u to=20u
meas tran p2 avg v(atest) from=1.06m to=1.08m
meas tran n2 avg v(atest) from=1.24m to=1.26m
meas tran p2i avg v(vptat2) from=1.06m to=1.08m
meas tran n2i avg v(vntc2) from=1.24m to=1.26m

* ERRORS
* err_mv: the pin at the end of each window against the node before test mode, with the tester's load on
* the node and the switches' drop. err_same_mv: the pin against the node at the same time. err_s2_mv and
* err_same_s2_mv: the same for sensor 2, against its head's nodes.
let err_mv = abs(p1 - p0)*1000
print err_mv
let err_mv = abs(n1 - n0)*1000
print err_mv
let err_same_mv = abs(p1 - p1i)*1000
print err_same_mv
let err_same_mv = abs(n1 - n1i)*1000
print err_same_mv
let err_s2_mv = abs(p2 - p20)*1000
print err_s2_mv
let err_s2_mv = abs(n2 - n20)*1000
print err_s2_mv
let err_same_s2_mv = abs(p2 - p2i)*1000
print err_same_s2_mv
let err_same_s2_mv = abs(n2 - n2i)*1000
print err_same_s2_mv
.endc
.end
