* testmux: the test mux (row test_mux). The whole analog top converting freely, SEL held at PTAT. The pin
* ATEST is loaded by the tester, 10 pF and 10 Gohm. TEN is low for the first 0.3 ms, when VPTAT and VNTC are
* read as the converter uses them; then TEN rises with TSEL = 00 (PTAT) for 1 ms, and TSEL turns to 01 (NTC)
* for 1 ms. err_mv: the pin at the end of each window, averaged over 20 us, against the node's value
* before test mode; it includes what the tester's load does to the node, and the switches' drop.
* Also printed: the pin against the node at the same time (err_same_mv), for the switches alone.
.include ../spice/tacora_top.spice
.param vdd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xtop vdda vddd 0 ten tsel0 tsel1 atest sel tick tacora_top
* pins driven through 1 kohm with 10 ns edges; SEL held at PTAT, as the sequencer would between phases
vten ten_s 0 pwl(0 0 0.3m 0 0.30001m {vdd})
rten ten_s ten 1k
vts0 ts0_s 0 pwl(0 0 1.3m 0 1.30001m {vdd})
rts0 ts0_s tsel0 1k
rts1 tsel1 0 1k
rsel sel 0 1k
* the tester's load on the pin
cat atest 0 10p
rat atest 0 10g
* TICK drives one standard-cell input
xload tick_l tick vddd 0 sg13g2_buf_1
.control
save v(atest) v(xtop.vptat) v(xtop.vntc)
tran 0.5u 2.3m 0 20n
meas tran p0 avg v(xtop.vptat) from=0.28m to=0.3m
meas tran n0 avg v(xtop.vntc) from=0.28m to=0.3m
meas tran p1 avg v(atest) from=1.28m to=1.3m
meas tran n1 avg v(atest) from=2.28m to=2.3m
meas tran p1i avg v(xtop.vptat) from=1.28m to=1.3m
meas tran n1i avg v(xtop.vntc) from=2.28m to=2.3m
let err_mv = abs(p1 - p0)*1000
print err_mv
let err_mv = abs(n1 - n0)*1000
print err_mv
let err_same_mv = abs(p1 - p1i)*1000
print err_same_mv
let err_same_mv = abs(n1 - n1i)*1000
print err_same_mv
.endc
.end
