* startup_ramp: the core's start-up as the supply ramps from 0 V in 10 us
* benches/startup.py runs the four startup decks in turn.
vdda vdda 0 pwl(0 0 10u {vdd})
ven en vdda 0
.include startup_copy.inc
.csparam t0=0
.include startup_run.inc
.end
