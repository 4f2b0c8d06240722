* LOADS AROUND TACORA_SENSE
* The comparator's bias diode on ICMP, read through vicmp; xs drives icmp_s
vicmp icmp_s icmp 0
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc sel vth tacora_mux
xt vdda 0 vptat vntc itst 0 0 0 ten tsel0 tsel1 0 atest tacora_tmux

* Ramp node at mid-ramp
vramp vramp 0 0.4

* Controls, test mode off
vten ten 0 0
vsel sel 0 0
vtsel0 tsel0 0 0
vtsel1 tsel1 0 0

* Tester on the pin: forced through 1 kohm, 10 pF
vatest atest_f 0 0
ratest atest_f atest 1k
catest atest 0 10p
