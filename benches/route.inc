* ROUTE TO THE REMOTE HEAD
* The datasheet's route: up to 1 mm of Metal3, 0.4 um wide, between VSS lines on Metal3 and under and over VSS
* on Metal2 and Metal4 along the whole run. Modelled at its bound, 0.25 pF to VSS and 0.5 kohm, as a pi.
.subckt tacora_route HEAD MUX VSS
c1 HEAD VSS 125f
r1 HEAD MUX 500
c2 MUX VSS 125f
.ends tacora_route
