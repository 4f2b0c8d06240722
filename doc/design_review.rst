Design review table
===================

Each case that a design review of the architecture or a run of the circuit showed failing, its severity,
the fix or the reason for none, and the test or run that covers it. DR1 to DR11 are the findings of the
architecture's design review. M1 to M6 are cases seen in mismatch and start-up runs of the schematic at
commit b7144ac.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1. Divider headroom is worst at slow, 1.08 V, 70 C
     - blocking
     - Top divider unit M5 in deep weak inversion (if5 about 0.02), 11 bottom units
     - sense bench at slow_cold (rows ptat_linearity, levels), and at the crossing slow_hot_low (doc/crossings.md)
   * - DR2. Start-up can stay at zero current
     - blocking
     - Injection into G1 and VGD, mirror gate and cascode bias pulled low, release on a timed I/5 sense
     - startup bench, every corner, 0 and 70 C (row startup)
   * - DR3. The levels move with stray current into the core
     - serious
     - Every start-up path off at V_GS < 0 or with its middle node held. the SN reset tried for M2 leaked 3.4 nA into VGD and was taken out
     - benches/residual.sp (make residual, schematic), 12.6 pA into G1 at fast_hot
   * - DR4. Off switches and the test-current leg leak into VPTAT
     - serious
     - ITST cut by MCUT while TEN is low; T-switches with held middle nodes
     - sense bench (pin at 0 V and VDDA), testmux bench; each path's leakage is not yet printed by a bench
   * - DR5. Entering test mode disturbs the conversion
     - serious
     - Break-before-make decode in tacora_tmux; the sequencer's abort is open (pending seq_window)
     - not yet shown by a project bench (pending rtl_bench)
   * - DR6. A stalled or glitched ramp is counted; the span can wrap
     - serious
     - Spans saturate with a sticky ovf; the tick-period window is open (pending seq_window)
     - tests/test_tacora_seq.py; window cases pending (rtl_bench)
   * - DR7. Quantization at PERIODS = 4 swamps the rows
     - serious
     - convert forms readings from the TICK edge times and prints count_err_clk
     - convert bench (main_typ, main_corners)
   * - DR8. Reset-switch leakage differs between phases
     - minor
     - Two short NMOS in series; they leak 64 and 66 pA at 0.55 and 0.65 V at fast_hot, not ten times less than one
     - benches/leak.sp (outside CI); the model's ramp run is pending (model)
   * - DR9. The VPTAT mismatch budget ignored the hot-end headroom
     - blocking
     - Not fixed yet: matching of the core and divider is open
     - levels_mismatch (in signoff/pending) and ptat_linearity_mismatch
   * - DR10. The CI time budget did not hold with the new rows
     - serious
     - startup runs 70 us instead of 400 us; testmux runs 0.67 ms instead of 2.3 ms, with a 1 us step limit
     - the CI run's time
   * - DR11. The start-up row under mismatch stopped on 'timestep too small'
     - blocking
     - The samples start; ngspice took 20 ns steps through a 12 ns turn-on. trtol=1 and a 1 ns first step
     - startup_mismatch, 4 samples a corner
   * - M1. The core current spreads 12 % under mismatch
     - serious
     - Open (matching)
     - core_current_mismatch
   * - M2. A dead core with SN high waits milliseconds for the leakage sink
     - serious
     - Open: two SN resets failed (doc/failures.md)
     - startup bench prints t95_dead_sn_us outside the row; signoff/pending (startup_sn_high)
   * - M3. A supply dip can leave the core dead
     - serious
     - Covered by the same start-up; the bench dips VDDA to 0 V for 10 us
     - startup bench, run t95_dip_us
   * - M4. A DC sweep's first point can land on a neighbouring solution
     - serious
     - The sweeps start at -3 C; the deck prints sweep_op_uv against plain operating points. Cause open
     - sense bench (pending sense_sweep_op)
   * - M5. testmux's operating point converged only by the transient fallback
     - minor
     - A .nodeset of both decoders' states; gmin stepping converges at the three corners and five crossings
     - testmux bench
   * - M6. The rule measurement must cover TopMetal2
     - minor
     - The layout script says plainly where no TopMetal2 line is drawn
     - make layout; tests/test_layout_rules.py
