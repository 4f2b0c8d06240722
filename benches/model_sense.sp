* model_sense: levels, ramp current and comparator bias over temperature, for the error model
vdda vdda 0 {vdd}
xm vdda 0 vptat vntc sel vth tacora_mux
xc vdda 0 vdda inp vth icmp cmpo tacora_cmp
xr vdda 0 vdda vramp cmpo tick tacora_ramp
xt vdda 0 vptat vntc itst 0 0 0 ten tsel0 tsel1 0 atest tacora_tmux
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense

* WIRE LOADS AS IN TACORA_TOP
xwp vptat 0 cparasitic c=30f
xwn vntc 0 cparasitic c=30f
xwt vth 0 cparasitic c=15f
xwr vramp 0 cparasitic c=20f

* TEST MODE OFF, PTAT SELECTED, PIN LOAD
vten ten 0 0
vtsel0 tsel0 0 0
vtsel1 tsel1 0 0
vsel sel 0 0
ratest atest 0 10G
catest atest 0 10p

* The comparator's bias diode on ICMP, read through vicmp. The ramp node is held mid-ramp and the
* comparator's input low, so that the reset switch stays open (its leakage is read in model_loop).
vicmp icmp_s icmp 0
vramp vramp 0 0.4
vinp inp 0 0

* Instances come in the order of model_loop (xs last), so that a mismatch sample draws the same values
* for the mux, comparator and ramp in both runs.
.nodeset v(xm.enp)={vdd} v(xm.enn)=0

.control
optran 0 1 1 100n 200u 20u
save v(vptat) v(vntc) i(vramp) i(vicmp)
* from hot to cold: at slow_cold the operating point at -5 C failed in 39 of 40 samples, at 74 C in none
dc temp 74 -1 -5
set wr_singlescale
set wr_vecnames
wrdata model_sense.txt v(vptat) v(vntc) i(vramp) i(vicmp)
.endc
.end
