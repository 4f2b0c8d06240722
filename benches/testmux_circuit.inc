* THE TEST-PIN CIRCUIT OF THE TESTMUX AND EN2WAIT DECKS
* tacora_sense with its real loads: the threshold mux at PTAT, the comparator on VTH, and the ramp held
* in reset (its CMPO input high), as between conversions. The ramp is held because ngspice stops at random
* ramp resets of the free-running top in long runs (doc/failures.md); convert runs the top.
xs vdda 0 vdda ten vptat vntc vramp icmp itst tacora_sense
xm vdda 0 vptat vntc vptat2 vntc2 sel ssel vth tacora_mux
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp
xr vdda 0 vdda vramp cmpo_h tick tacora_ramp
xt vdda 0 vptat vntc itst vptat2 vntc2 itst2 ten tsel0 tsel1 tsel2 atest tacora_tmux
* the comparator's output drives one standard-cell input, as the ramp's would; the ramp's own input is held
xl cmpo_l cmpo vdda 0 sg13g2_buf_1
xlt tick_l tick vdda 0 sg13g2_buf_1
vhold cmpo_hs 0 {vdd}
rhold cmpo_hs cmpo_h 1k

* SENSOR 2
* The remote head on its enable en2, which each deck drives, and the same TEN. Its ramp and comparator-bias
* outputs are held at 0.4 V.
xs2 vdda 0 en2 ten vptat2_h vntc2_h vramp2 icmp2 itst2_h tacora_sense
vramp2 vramp2 0 0.4
vicmp2 icmp2 0 0.4
* the route, and the top's 2 pF filters at the mux end of each level wire
.include route.inc
xrp vptat2_h vptat2 0 tacora_route
xrn vntc2_h vntc2 0 tacora_route
xri itst2_h itst2 0 tacora_route
xcp2 vptat2 0 cap_cmim w=36.5u l=36.5u
xcn2 vntc2 0 cap_cmim w=36.5u l=36.5u
