* testmux: the test mux (row test_mux). The whole analog top, converting freely, with TEN high from the start:
* TSEL = 00 (PTAT) for 1 ms, then 01 (NTC) for 1 ms; the pin ATEST is loaded by 10 pF and 10 Gohm.
* err_mv is |V(ATEST) - V(internal node)| averaged over the last 20 us of each window.
.include ../spice/tacora_top.spice
.param vdd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xtop vdda vddd 0 ten tsel0 tsel1 atest sel tick tacora_top
* pins driven through 1 kohm with 10 ns edges; SEL held at PTAT, as the sequencer would between phases
vten ten_s 0 pwl(0 0 1u 0 1.01u {vdd})
rten ten_s ten 1k
vts0 ts0_s 0 pwl(0 0 1m 0 1.00001m {vdd})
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
tran 0.5u 2m
meas tran e_ptat avg par('abs(v(atest) - v(xtop.vptat))') from=0.98m to=1m
meas tran e_ntc avg par('abs(v(atest) - v(xtop.vntc))') from=1.98m to=2m
let err_mv = e_ptat*1000
print err_mv
let err_mv = e_ntc*1000
print err_mv
.endc
.end
