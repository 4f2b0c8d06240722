Design review table
===================

Each case that a design review of the architecture or a run of the circuit showed failing, its severity,
the fix or the reason for none, and the test or run that covers it. DR1 to DR11 are the findings of the
architecture's design review, DR12 to DR16 those of its review of the power-down, DR17 to DR21 those of its review of the second sensor. M1 to M6 are cases seen in mismatch and start-up runs of the schematic at
commit b7144ac, and M7 to M10 cases met while mending them. M11 to M13 were met in the error model's block
runs, and M14 and M15 are open items of earlier runs. M16 was met while adding the power-down, and M17 to M20 while cutting the levels' spread and drawing the core compact. M21 was met while shortening the sense bench's runs. The figures of
DR12 to DR16 are from CI run R8 (README) unless a row names its run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1. Divider headroom is worst at slow, 1.08 V, 70 C
     - blocking
     - Top divider unit M5 in deep weak inversion (5 units W=10 L=3), 11 bottom units W=0.4 L=20, and M2's cascode M2C with its gate at VPTAT. On the extracted core VGD is 0.807 V at slow, 1.08 V, 70 C, V_SD,min is 0.210 V, and the gate leaves 33 mV of room (doc/matching.md)
     - sense bench at slow_cold (gate_room_mv, gate_margin_mv, rows ptat_linearity and levels), and at the crossing slow_hot_low (doc/crossings.md)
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
     - Break-before-make decode in tacora_tmux. tacora_seq takes ten and tsel through a two-flop synchronizer, and any change clears valid, aborts the conversion and waits TEST_WAIT = 6,000 clocks before the PTAT phase's settle period. Every abort returns to the PTAT phase, so a valid pair is a PTAT span and the NTC span directly after it (doc/sequencer.md)
     - rtl bench (row logic_bench): ten and tsel changes in each phase. No transistor run changes test mode while converting yet
   * - DR6. A stalled or glitched ramp is counted; the span can wrap
     - serious
     - Each counted tick period is held to 120 to 480 clocks; outside it valid clears and the conversion restarts in the PTAT phase. Spans saturate with a sticky ovf and clear valid (doc/sequencer.md)
     - rtl bench (row logic_bench): a gap, a burst of short periods, a span past 2^16, a stall and the window's edges; planted fault window_low_bound
   * - DR7. Quantization at PERIODS = 4 swamps the rows
     - serious
     - convert forms readings from the TICK edge times and prints count_err_clk
     - convert bench (main_typ, main_corners)
   * - DR8. Reset-switch leakage differs between phases
     - minor
     - Two short NMOS in series; they leak 64 and 66 pA at 0.55 and 0.65 V at fast_hot (benches/leak.sp), 4.5 times less than one device, not ten. The model takes the ramp's effective current at each level with the leakage read at 0.1 to 0.8 V: 36 to 132 pA at fast_hot, 70 C, against 22.6 to 26.3 nA (40 samples, `signoff sim ... model --corner fast_hot --samples 40` at commit 968c24b)
     - model bench (trim_error at fast_hot, 40 samples); model_agreement at fast_hot
   * - DR9. The VPTAT mismatch budget ignored the hot-end headroom
     - blocking
     - Two rounds of mends in the core (doc/matching.md). The core's branches 1 and 2 take nine mirror units each, branch 3 feeds M3 with 2I, the pair's units have twice the area, MP5 and MP5N four units, M5 five. VPTAT sigma 8.1 mV at fast, 0 C (20 samples). The gate condition is met by 1.5 mV with sigma of VGD from 40 samples (10.5 mV), and missed by 4.6 mV with the 20-sample sigma (12.5 mV): met at the estimate, not beyond its uncertainty
     - make matching; levels_spread, levels_mismatch and ptat_linearity_mismatch (met)
   * - DR10. The CI time budget did not hold with the new rows
     - serious
     - startup runs 100 us for its four copies; testmux runs 0.67 ms instead of 2.3 ms, with a 1 us step limit; the model's block runs take about 15 s; faults are aimed at short benches; shift takes the model's dmu/dT at its corner in place of two more whole-circuit conversions. CI took 27.8 min (R4), 30.7 min on the same work (R5), and 25.6 min after the shift change (R6, README)
     - the CI run's time
   * - DR11. The start-up row under mismatch stopped on 'timestep too small'
     - blocking
     - The samples start; ngspice took 20 ns steps through a 12 ns turn-on. trtol=1 and a 1 ns first step
     - startup_mismatch, 4 samples a corner
   * - DR12. The ramp's and the comparator's power-down holds fight their own gate chain
     - blocking
     - tacora_ramp's I1 is a NOR of C2 and ENB, so PB sits low and RST and TICK high, and the reset switch itself holds VRAMP at VSS; RST has no hold from outside. tacora_cmp pulls X to VDDA, so that M6 is off, before Y is held at VSS, and its tail is switched off by EN. The sequencer ignores TICK while en_a is low (doc/sequencer.md)
     - pd_current with each block's share: the ramp's share is 0.04 to 2.5 nA over the corners; with the ENB PMOS of I1 left out the sum is 129 to 261 nA (planted fault ramp_pullup_ungated, caught)
   * - DR13. The holds on core nodes leak into the core while it runs
     - serious
     - Each hold on G1, G34, VGD, SN (to VSS) and VPG, VCP (to VDDA) is one minimum device returned to the opposite enable line, so it sits at V_GS = -V(node) while running, and the enable's inverter is the second device in power-down. The start-up is enabled by NOR(SN, ENB). Every stray path into the core together is 36.1 pA at fast_hot with EN high (14.4 pA of start-up paths, 21.7 pA of holds), 1.3 pA at tt (`make residual` on commit 67c8239). supply_shift is 0.21 C at worst
     - benches/residual.sp (make residual, schematic, outside CI; signoff/pending); supply_shift
   * - DR14. A 5 nA power-down target is out of reach at fast, 1.32 V, 70 C
     - serious
     - Rows of 2 nA at tt and 20 nA at every corner. Switches on EN below the off pull-downs of the ramp's chain and the comparator's tail, stacked or long devices in each block's enable inverter, MNB cut by MNS in the core. The test mux (5.75 nA at fast_hot) and the threshold mux (2.68 nA) are the largest shares; stacking the test mux's pull-downs stopped the testmux bench and was left out (doc/failures.md)
     - pd_current (every corner) and pd_current_typ (tt), each block's share printed
   * - DR15. The wake time was set from a misread figure, and the CI table left out the power-down
     - serious
     - The core bench wakes the core twice, the second time with VDDA steady, and prints wake_settle_us, the time to stay within 0.05 % of the settled current. The worst was 78.2 us (slow_cold, 70 C, 1.08 V) over six points a corner, and 71.9 us over 10 samples a corner; WAKE = 560 clocks (140 us) is 1.5 times the row's 93.3 us. doc/ci_time.md has the CI table with the power-down: R8 took 33.0 min, over the 30 min aim (signoff/pending)
     - wake_settle and wake_settle_mismatch (core bench, every corner, 10 samples a corner); CI's time
   * - DR16. A wake-up with the test pin enabled waits too short
     - serious
     - Where the synchronized ten is high when en_a rises, the sequencer waits the larger of WAKE and TEST_WAIT (doc/sequencer.md)
     - rtl bench (logic_bench): a wake-up with ten high takes no tick before TEST_WAIT, and one with ten dropped while powered down waits WAKE alone
   * - DR17. The 4-input threshold mux leaks out of VPTAT1 while core 2 is powered down
     - serious
     - Every path of tacora_mux and tacora_tmux is a T-switch (two PMOS, the middle node held to the path's enable line), with break-before-make across all paths. The sense bench sweeps EN2 to 0 V at 70 C: VPTAT1 moves 2.3 uV (tt), 6.2 uV (slow_cold) and 12.9 uV (fast_hot) in CI run R14 (README)
     - vptat1_core2 (core2 bench, every corner at 70 C); planted fault mux_ptat2_with_ptat1 (sensor 2's PTAT path on the nets of sensor 1's)
   * - DR18. A 1 fF coupling target on a 10 Mohm level is too loose, and nothing checks it
     - serious
     - Fixed. The route is specified in doc/datasheet.md (Metal3 between VSS, closed on Metal2 and Metal4), tacora_top has 2 pF cap_cmim on VPTAT2 and VNTC2, and benches/route.inc models the route at its bound in the sense, testmux, wake2 and whole-circuit benches. WAKE2 = 640 clocks is 1.5 times the wake2 bench's worst settling to 10 uV, 96.7 us (CI run R14). The coupling run converts both sensors in turn at tt, 27 C with two full-swing nets, at 0.5 and 1 MHz with 2 ns edges, each through 1 fF onto both remote wires at the head's end (2 fF a wire, twice the review's case), from 350.1 us, before core 2 wakes, through its wake-up and sensor 2's conversion: sensor 2's reading moves 0.089 C from the quiet run's of both sensors at the same conditions, on the model's trim, within 0.1 C (CI run R29; 0.089 C on sensor 2's own trim in R27, and in R21 with the nets from 0.1 us). The nets are pulse sources, not kit buffers, which made the run 2.7 times as long (doc/ci_time.md); the charge through 1 fF an edge is the same
     - coupling_s2 (shift at tt); wake2_settle, wake2_settle_ntc
   * - DR19. Core 2's wake ignores test mode, and the pin's 10 pF sits on VPTAT2
     - serious
     - With ten and tsel2 high the sequencer holds en2_a high whatever converts; tsel2 is synchronized with ten and tsel, and a change of it aborts and waits TEST_WAIT (doc/sequencer.md). The en2wait bench starts from the operating point with EN2 low, TEN high and ATEST on VPTAT2, the state that 5 ms of it tend to: the pin has drained to 1.3 mV at slow_cold and 95 to 143 mV at tt and fast_hot. After EN2 rises the pin comes within 10 uV of its final value in 430 us at worst (slow_cold), within TEST_WAIT over 1.5, 1 ms (CI run R17)
     - rtl bench (logic_bench): ten and tsel2 high keep en2_a up, a tsel2 change in each phase aborts; test_mux_s2 (the remote head's levels at the pin); en2_test_settle (en2wait bench, every corner)
   * - DR20. A converter 20 C cooler than sensor 2 leaves the specification's temperature range
     - serious
     - The model reads the remote head's levels at T2 and every other block figure at the converter's T1, from max(0, T2 - 20 C) to T2, and raises an error for any temperature outside its block runs
     - tests/test_model.py (-10 C and 95 C refused); s2_dt_err (model, 40 samples a corner)
   * - DR21. The second sensor's rows did not fit CI's time
     - serious
     - Not fixed. s2_dt_err is computed inside each existing model run from the sample's own fits, with no new simulation. The sense and loop benches no longer take ngspice's transient fallback at slow_cold (M19, M21). Convert's nominal runs at tt convert both sensors in turn, core 2 woken in sensor 1's NTC phase: three runs of about 1.3 ms in place of three of about 0.75 ms. The coupling run, the longest, and a quiet run of both sensors as its reference are the shift bench's at tt, which signoff starts at the start of the spec check, and the runs of sensor 1 alone run at lower priority beside the runs of both. Every other corner and sample converts sensor 1 alone. CI run R21 took 66.8 min and R29 100.4 min, over the aim of 30 minutes and within the CI host's 7200 s (signoff/pending)
     - main_typ_s2, supply_current_s2 (convert at tt), coupling_s2 (shift at tt); CI's time (doc/ci_time.md)
   * - M1. The core current spreads 12 % under mismatch
     - serious
     - Fixed with DR9: sigma 5.0 % at tt (make matching)
     - core_current_mismatch
   * - M2. A dead core with SN high waits milliseconds for the leakage sink
     - serious
     - A third SN reset (MSR1 to MSR5): a dead core holds VGD at 0 V, which passes SN to the gate of the discharge MSR5. VGD sees gates only (doc/failures.md)
     - startup bench: the dead copy with SN high is one of the row's four runs (startup, startup_mismatch)
   * - M3. A supply dip can leave the core dead
     - serious
     - Covered by the same start-up; the bench dips VDDA to 0 V for 10 us
     - startup bench, run t95_dip_us
   * - M4. A DC sweep's first point can land on a neighbouring solution
     - serious
     - Cause: the plain operating point, found by ngspice's transient, stops short of the settled state (130 to 560 uV on VPTAT), while sweeps up and down agree within 2.1 uV. Each sweep starts one degree outside 0 to 70 C and reads only continuation points
     - sense bench; doc/failures.md (trial decks)
   * - M5. testmux's operating point converged only by the transient fallback
     - minor
     - A .nodeset of both decoders' states; gmin stepping converges at the three corners and five crossings
     - testmux bench
   * - M6. The rule measurement must cover TopMetal2
     - minor
     - The layout script says plainly where no TopMetal2 line is drawn
     - make layout; tests/test_layout_rules.py
   * - M7. Three divider cells bent VPTAT by 7.9 C at fast
     - blocking
     - Each cell's top unit had V_DS = V_GS under 1 UT at ff, 70 C. Back to one cell (DR9 mended in the core instead)
     - sense bench, every corner (ptat_linearity)
   * - M8. The benches ran at 1.2 V at every corner
     - blocking
     - A `.param vdd=1.2` in each deck overrode the corner's supply. Taken out of every deck
     - every bench; the sense deck's VDDA at fast_hot
   * - M9. ngspice's operating point of the self-biased core is a transient that can stop unsettled or fail
     - serious
     - The core bench reads its levels from a transient. The sense deck runs the transient operating point in 10 ns steps with trtol=1, and reads continuation points only (M4)
     - core_current_mismatch and the sense rows under mismatch converge in every sample
   * - M10. On the drawn core, the startup and testmux benches stopped in the simulator
     - serious
     - The extracted inner nodes of series stacks hold a fraction of a femtofarad. chgtol=1e-16 in the startup deck; the testmux deck's transient operating point in 10 ns steps
     - startup at slow_cold sample 2 and fast_hot_low, testmux at slow_cold_high, rerun by hand (doc/failures.md)
   * - M11. The model's sense run found no operating point at slow_cold
     - serious
     - 39 of 40 samples failed from -5 C. The sweep runs from 74 down to -1 C, where the operating point converged in every sample (doc/failures.md)
     - trim_error, 40 samples at slow_cold
   * - M12. The model's DC runs closed the reset switch, or failed to converge, with the comparator at balance
     - serious
     - The ramp cell's input is held low and the comparator's input 50 mV low in the DC runs. The offset is read on the ramp, where the first stage balances, and the leakage from a staircase transient (doc/model.md)
     - trim_error, 40 samples at each corner
   * - M13. The model missed the transistor readings by 1 C at slow_cold
     - blocking
     - The ramp node's capacitance, taken just below the trip, held the comparator's Miller capacitance. It is now taken from one whole period at each level (doc/failures.md)
     - model_agreement at each corner
   * - M14. ngspice stops with 'timestep too small' at some ramp resets of the whole circuit
     - minor
     - The cause is not found. The whole-circuit deck limits the step to 20 ns, testmux holds the ramp, and convert and shift repeat a stopped run once with half the step and print step_retries
     - convert and shift (step_retries)
   * - M15. The core current moves 0.35 to 0.48 % between the supply ends (core bench, i_supply_pct, run R6 of the README), against the 0.13 % that the architecture's supply budget allows
     - minor
     - None: the reading shifts 0.18 C at tt between the supply ends (supply_shift, runs R4 and R6 of the README), inside its row of 1.0 C. Why the budget's figure is missed is not analysed
     - core bench (i_supply_pct), supply_shift
   * - M16. A wake and a supply ramp settle the core 0.13 % apart
     - minor
     - None yet: at slow_cold, 0 C, 1.08 V on the schematic the core settles at 41.616 nA after a wake and 41.561 nA after a supply ramp, and each stays within 0.002 % from 0.1 to 2 ms. The cause is not found. The whole-circuit runs convert the first conversion after a wake-up, and wake_settle_us is read against the wake's own settled value (doc/failures.md)
     - core bench (wake_settle_us), convert (model_agreement)
   * - M17. The low end of the levels, VPTAT at fast, 0 C, stood 3 sigma above 0.5 V
     - serious
     - A production lot would lose parts that the lock's ten samples pass (make matching at 2121e28: mean 0.5356 V, sigma 12.0 mV, 2.97 sigma). The core current's spread was cut by larger mirror branches and pair units, and five M5 units hold the mean at 0.538 V: 4.8 sigma (20 samples) and 5.3 sigma (40 samples) at ff, 0 C, 4.7 sigma in the sense bench's 20 samples at fast_hot on the extracted core (doc/matching.md)
     - levels_spread: the lowest level 3 sigma below its mean over 20 samples at fast_hot, at least 0.508 V
   * - M18. ngspice's operating point of the compact core failed at slow_cold
     - serious
     - Gmin and source stepping and the transient fallback failed in 3 of 18 core_drawn runs, on the schematic too. No single device is the cause (doc/failures.md). core_drawn wakes the core from power-down, as the core bench does, and reads the settled current
     - core_current in signoff/sense.toml, 18 of 18 runs
   * - M19. At ss, 1.08 V, 0 C the loop bench read a loop of gain 49.9
     - minor
     - A bench fault, not the circuit's. The reading came from ngspice's transient operating point: at slow_cold (R10, R12) and the crossing slow_passives_best, Blackman's figure at the mirror gate was |L| = 49.9 at low frequency, against 0.73 to 0.75 at every other corner and crossing. benches/loop.py now reaches the operating point by a sweep down from 71 C and hands it to the AC runs as a .nodeset on every node: |L| = 0.746 at slow_cold, with tt (0.748) and fast_hot (0.728) unchanged (doc/failures.md)
     - loop bench (row core_loop) at every corner; `signoff sim signoff/tacora.toml loop --corner tt,slow_cold,fast_hot` at commit 0339c0d
   * - M20. The startup bench stopped under mismatch at slow_cold
     - serious
     - A bench fault, not the circuit's: the dead copy's .ic is not held through ngspice's transient operating point, and the steps had grown to 100 ns where its SN reset switches SUE. The copy is held by sources let go within 1 ns, the steps over its first microsecond are kept under 20 ns, and the transient operating point takes 10 ns steps (doc/failures.md)
     - startup bench, 20 samples at slow_cold and fast_hot (outside CI); startup_mismatch
   * - M21. The loaded core has two operating points at 0 C, 0.6 mV apart on VPTAT
     - serious
     - Not fixed; the cause is not found. In slow_cold sample 10 the paths to 0 C end at VPTAT = 0.54487 V or 0.54425 V, with the comparator's bias current 36.706 or 36.571 nA; the core alone, or without any one of the comparator, the mux and the test mux, ends at one point whatever the path (trial decks, doc/failures.md). The sense bench's two sweeps both come down from 71 C, and vptat_pin_shift_uv, which compares them, reads 2.8 to 5.9 uV at the nominal corners and up to 0.89 mV in mismatch samples, where they still end on different points. 0.62 mV is 0.28 C of VPTAT's slope, and which point the running circuit takes is open. M19 was a bench fault and is not the same case. At tt, 1.08 V, 27 C the core bench's wake settles at 42.902 nA with the whole muxes as loads, and at 42.759 nA (VPTAT 0.66 mV lower) with their switch paths alone, gates at the decode's levels; the latter is that deck's DC operating point, while with the whole muxes the DC operating point does not converge. At 70 C both DC points agree within 0.5 uV (trial decks on 6ce45bc). The core, sense, core2 and loop benches now load the core with the paths alone (benches/loads.inc)
     - sense bench (vptat_pin_shift_uv, no row); `signoff sim signoff/tacora.toml sense --corner tt,slow_cold,fast_hot --samples 10` at afcd28a
