* SENSORS: both in turn (included by benches/whole.sp through run.inc)
* The host converts the sensors in turn (sensors = 11): sensor 1 after the wake-up, then sensor 2, whose
* core the sequencer wakes at the start of sensor 1's NTC phase. The remote head is a second tacora_sense
* at the far end of the datasheet's route, its levels, test current and enable each on one wire (the
* route's pi of benches/route.inc). Its ramp and comparator outputs drive nothing, as in use. The run ends
* when the result's sensor tag rises, at the end of sensor 2's conversion.
Vsens1 sens1 0 {vddd}
Vsens0 sens0 0 {vddd}
xs2 VDDA 0 en2_h TEN vptat2_h vntc2_h vramp2 icmp2 itst2_h tacora_sense
xre EN2 en2_h 0 tacora_route
xrp vptat2_h VPTAT2 0 tacora_route
xrn vntc2_h VNTC2 0 tacora_route
xri itst2_h ITST2 0 tacora_route
Adone [d_sensor] [done_a] toval
Rdone done_a 0 1Meg
