* core2: VPTAT1 with the remote head running and powered down (the row runs it at 70 C)
vdda vdda 0 {vdd}
xs vdda 0 vdda ten vptat vntc vramp icmp_s itst tacora_sense
.include loads.inc
.include remote_head.inc

* At 70 C source stepping finds the loaded core's operating point at every corner (the sense deck's note).
* The transient operating point stays the fallback, in steps of at most 10 ns with trtol=1.
.option trtol=1

.control
optran 1 1 1 10n 300u 20u
save v(vptat)
let vdv = @vdda[dc]
set vdv = $&vdv

* CORE 2 AWAKE AND ASLEEP
* EN2 swept from VDDA to 0 V, SEL at PTAT and SSEL at sensor 1, the pin at 0 V: the mux's off paths of the
* remote head then face levels near VSS.
dc ven2 $vdv 0 -0.06
let vp = v(vptat)
let n = length(vp)
let vptat1_core2_mv = abs(vp[n - 1] - vp[0])*1000
print vptat1_core2_mv
.endc
.end
