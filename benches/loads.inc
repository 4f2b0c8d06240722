* LOADS AROUND TACORA_SENSE
* The comparator's bias diode on ICMP, read through vicmp; xs drives icmp_s
vicmp icmp_s icmp 0
xc vdda 0 vdda vramp vth icmp cmpo tacora_cmp

* THE MUXES' PATHS, THEIR DECODE AT REST
* The threshold mux and the test mux load the levels through their switch paths alone. In the benches that
* include this file their decode does not move (SEL changes only between sweeps, test mode stays off) and
* its outputs sit at the rails, so each gate and hold line is a source at the decode's level. The whole
* cells, decode and all, run in the whole-circuit, testmux, en2wait, pd_current and startup benches. At tt,
* 1.08 V, 70 C the core's operating point with the paths alone is that with the whole cells within 0.5 uV on
* VPTAT; at 27 C the core bench's wake settled at 42.759 nA with the paths alone, its operating point, and at
* 42.902 nA with the whole cells, whose operating point there did not converge (review row M21). The core
* bench took 24 s a run instead of 44 s (doc/ci_time.md).
* Threshold mux, SSEL at sensor 1: SEL low puts the PTAT path on (gate gp low, hold line enp high), SEL high
* the NTC path; sensor 2's paths are off (gates at VDDA, hold lines at VSS)
xm vdda 0 vptat vntc vptat2 vntc2 vth m_gp m_gn vdda vdda m_enp m_enn 0 0 tacora_mux_paths
bmgp m_gp 0 v = v(sel) > 0.5*v(vdda) ? v(vdda) : 0
bmgn m_gn 0 v = v(sel) > 0.5*v(vdda) ? 0 : v(vdda)
bmenp m_enp 0 v = v(vdda) - v(m_gp)
bmenn m_enn 0 v = v(vdda) - v(m_gn)
* Test mux with test mode off: every switch gate at VDDA, every hold line at VSS
xt vdda 0 vptat vntc itst vptat2 vntc2 itst2 atest vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 tacora_tmux_paths

* Ramp node at mid-ramp
vramp vramp 0 0.4

* Controls, test mode off, sensor 1 selected
vten ten 0 0
vsel sel 0 0

* Tester on the pin: forced through 1 kohm, 10 pF
vatest atest_f 0 0
ratest atest_f atest 1k
catest atest 0 10p

* Remote head's wires at the mux end, with the top's 2 pF filters
xfp vptat2 0 cap_cmim w=36.5u l=36.5u
xfn vntc2 0 cap_cmim w=36.5u l=36.5u
.include route.inc
xrp vptat2_h vptat2 0 tacora_route
xrn vntc2_h vntc2 0 tacora_route
xri itst2_h itst2 0 tacora_route
