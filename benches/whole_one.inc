* SENSORS: sensor 1 alone (included by benches/whole.sp through run.inc)
* The host converts sensor 1 alone (sensors = 01). The remote head is powered down with EN2 low: its levels
* sit near VSS at the mux, the off paths' worst case. The run ends when valid rises.
Vsens1 sens1 0 0
Vsens0 sens0 0 {vddd}
Rp2 VPTAT2 0 1G
Rn2 VNTC2 0 1G
Ri2 ITST2 0 1G
Cen2 EN2 0 10f
Adone [d_valid] [done_a] toval
Rdone done_a 0 1Meg
