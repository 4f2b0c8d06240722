* startup_wake: the core's start-up from power-down, EN rising at 1 us with VDDA steady
* benches/startup.py runs the four startup decks in turn.
vdda vdda 0 {vdd}
ven en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_s en 1k
.include startup_copy.inc
* The holds make the dead state with SN low. The powered-down copy's held nodes and enables by .ic: without
* them gmin and source stepping failed, and ngspice's transient fallback took minutes.
.ic v(xs.enb)={vdd} v(xs.eni)=0 v(xs.g1)=0 v(xs.g34)=0 v(xs.vgd)=0 v(xs.sn)=0 v(xs.vpg)={vdd}
+ v(xs.vcp)={vdd}
.csparam t0=1u
.include startup_run.inc
.end
