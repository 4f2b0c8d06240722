* testmux: the test mux (row test_mux). tacora_sense with its real loads: the threshold mux at PTAT, the
* comparator on VTH, and the ramp held in reset (its CMPO input high), as between conversions; tacora_tmux
* drives the pin ATEST, loaded by the tester with 10 pF and 10 Gohm. The ramp is held because ngspice stops
* at random ramp resets of the free-running top in long runs (docs/failures.md); convert runs the top.
* TEN is low for the first 0.3 ms, when VPTAT and VNTC are read as the converter sees them; then TEN rises
* with TSEL = 00 (PTAT) for 1 ms, and TSEL turns to 01 (NTC) for 1 ms. err_mv: the pin at the end of each
* window, averaged over 20 us, against the node's value before test mode; it includes what the tester's load
* does to the node, and the switches' drop. err_same_mv: the pin against the node at the same time.
* the supply {vdd} comes from the corner (signoff); no default here, which would override it
vdda vdda 0 {vdd}
xs vdda 0 ten vptat vntc vramp icmp itst tacora_sense
xm vdda 0 vptat vntc sel vth tacora_mux
xc vdda 0 vramp vth icmp cmpo tacora_cmp
xr vdda 0 vramp cmpo_h tick tacora_ramp
xt vdda 0 vptat vntc itst ten tsel0 tsel1 atest tacora_tmux
* the comparator's output drives one standard-cell input, as the ramp's would; the ramp's own input is held
xl cmpo_l cmpo vdda 0 sg13g2_buf_1
xlt tick_l tick vdda 0 sg13g2_buf_1
vhold cmpo_hs 0 {vdd}
rhold cmpo_hs cmpo_h 1k
* pins driven through 1 kohm with 10 ns edges; SEL held at PTAT
vten ten_s 0 pwl(0 0 0.3m 0 0.30001m {vdd})
rten ten_s ten 1k
vts0 ts0_s 0 pwl(0 0 1.3m 0 1.30001m {vdd})
rts0 ts0_s tsel0 1k
rts1 tsel1 0 1k
rsel sel 0 1k
* the tester's load on the pin
cat atest 0 10p
rat atest 0 10g
.control
save v(atest) v(vptat) v(vntc)
tran 0.5u 2.3m 0 20n
meas tran p0 avg v(vptat) from=0.28m to=0.3m
meas tran n0 avg v(vntc) from=0.28m to=0.3m
meas tran p1 avg v(atest) from=1.28m to=1.3m
meas tran n1 avg v(atest) from=2.28m to=2.3m
meas tran p1i avg v(vptat) from=1.28m to=1.3m
meas tran n1i avg v(vntc) from=2.28m to=2.3m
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
