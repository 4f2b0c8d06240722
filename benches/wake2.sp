* wake2: core 2's levels at the mux end after EN2 rises, through the route into the top's 2 pF filters
vdda vdda 0 {vdd}

* CIRCUIT
* The remote head, its route and the filters; the mux's off paths add picoamps and are left out. Its
* ramp and comparator outputs drive nothing, as in use.
xs2 vdda 0 en2 0 vptat2_h vntc2_h vramp2 icmp2 itst2_h tacora_sense
.include route.inc
xrp vptat2_h vptat2 0 tacora_route
xrn vntc2_h vntc2 0 tacora_route
xfp vptat2 0 cap_cmim w=36.5u l=36.5u
xfn vntc2 0 cap_cmim w=36.5u l=36.5u

* EN2 rises at 10 us with a 2 ns edge, as the sequencer's en2_a through the top's kit buffer
ven2 en2 0 pwl(0 0 10u 0 10.002u {vdd})

* POWERED-DOWN START
* The held nodes by .ic, as in the core bench: without them ngspice found no operating point of the
* powered-down core (doc/failures.md).
.ic v(xs2.enb)={vdd} v(xs2.eni)=0 v(xs2.g1)=0 v(xs2.g34)=0 v(xs2.vgd)=0 v(xs2.sn)=0 v(xs2.vpg)={vdd}
+ v(xs2.vcp)={vdd}
.option trtol=1 chgtol=1e-16

* SETTLING
* Each level's time from EN2's rise to within 10 uV of its value at the run's end, 1 ms later
.control
tran 0.1u 1.01m 0 200n
let ep = abs(v(vptat2) - v(vptat2)[length(v(vptat2)) - 1])
let en = abs(v(vntc2) - v(vntc2)[length(v(vntc2)) - 1])
meas tran tp when ep=10e-6 cross=LAST
meas tran tn when en=10e-6 cross=LAST
let wake2_ptat_us = (tp - 10u)*1e6
print wake2_ptat_us
let wake2_ntc_us = (tn - 10u)*1e6
print wake2_ntc_us
.endc
.end
