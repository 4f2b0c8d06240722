* LOADS AROUND TACORA_SENSE
* The comparator's bias diode on ICMP, read through vicmp; xs drives icmp_s
vicmp icmp_s icmp 0
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xm vdda 0 vptat vntc vptat2 vntc2 sel ssel vth tacora_mux
xt vdda 0 vptat vntc itst vptat2 vntc2 itst2 ten tsel0 tsel1 tsel2 atest tacora_tmux

* Ramp node at mid-ramp
vramp vramp 0 0.4

* Controls, test mode off, sensor 1 selected
vten ten 0 0
vsel sel 0 0
vssel ssel 0 0
vtsel0 tsel0 0 0
vtsel1 tsel1 0 0
vtsel2 tsel2 0 0

* Tester on the pin: forced through 1 kohm, 10 pF
vatest atest_f 0 0
ratest atest_f atest 1k
catest atest 0 10p

* Remote head's wires at the mux end, with the top's 2 pF filters
xfp vptat2 0 cap_cmim w=36.5u l=36.5u
xfn vntc2 0 cap_cmim w=36.5u l=36.5u
.include route.inc
xrp vptat2_h vptat2 0 tacora_route
xrn vntc2_h vntc2 0 tacora_route
xri itst2_h itst2 0 tacora_route
