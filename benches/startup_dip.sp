* startup_dip: the core's restart after a supply dip
* benches/startup.py runs the four startup decks in turn.
* The supply first ramps as in the ramp deck, so the copy is running when the dip comes at 30 us; VDDA is
* at 0 V from 31 to 41 us and back at 51 us
vdda vdda 0 pwl(0 0 10u {vdd} 30u {vdd} 31u 0 41u 0 51u {vdd})
ven en vdda 0
.include startup_copy.inc
.csparam t0=41u
.include startup_run.inc
.end
