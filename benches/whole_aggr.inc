* AGGRESSORS ON THE REMOTE WIRES (included after benches/whole_turns.inc for the coupling run)
* Review DR18: a full-swing net near the laser driver couples onto each level wire through 1 fF. Two nets
* on VDDD's swing, one toggling at 0.5 MHz and one at 1 MHz with 2 ns edges, each couple through 1 fF onto
* both wires at the head's end, so each wire takes both frequencies at once (2 fF in all, where the
* review's case is one net of either frequency). They start at aggr_start (written into run.inc by
* benches/tacora_run.py, 350.1 us), before core 2 wakes, and toggle through its wake-up and sensor 2's
* conversion; the ramp's trips are not timed to them. Until core 2 wakes its wires carry nothing that
* sensor 2's reading keeps: its wake-up wait is 8 time constants of the 2 pF filters. Each net is a pulse
* source, not a kit buffer: the charge through 1 fF is the same, 1 fF x VDDD an edge, and with two
* sg13g2_buf_1 the first 0.25 ms took 11.4 min in place of 4.2 (trial runs, doc/ci_time.md).
Vag1 ag1 0 PULSE(0 {vddd} {aggr_start} 2n 2n 0.998u 2u)
Vag2 ag2 0 PULSE(0 {vddd} {aggr_start} 2n 2n 0.498u 1u)
Cap1 ag1 vptat2_h 1f
Cap2 ag2 vptat2_h 1f
Can1 ag1 vntc2_h 1f
Can2 ag2 vntc2_h 1f
