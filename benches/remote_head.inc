* REMOTE HEAD
* A second tacora_sense on its own enable EN2 and the shared TEN. Its ramp and comparator outputs drive nothing.
xs2 vdda 0 en2 ten vptat2_h vntc2_h vramp2 icmp2 itst2_h tacora_sense
ven2 en2 0 {vdd}
