# Design failures met on the way

Each entry: what failed, where it was seen (the run), the cause, and the fix. Runs named `signoff sim`
are `signoff sim signoff/tacora.toml BENCH --corner C` on the files as they stood then. Entries marked
*trial deck* were seen in ngspice decks on the same cells that the project does not keep; their figures are
not shown by a project bench.

## tacora_sense

**PTAT nonlinearity of 2.9 C (tt) and 4.7 C (fast), against a 0.5 C row.** Trial deck, DC temperature sweep of
the first core (M1 W=6 L=3 in deep weak inversion, K = 8, M3/M4 units W=0.375 L=5). Cause: the loop's
solution sat near the weak-inversion asymptote of the M3/M4 pair, where the inversion level alpha = I/I_SQ
is set weakly; alpha rose about 15 % from 0 to 70 C while I_SQ stayed flat, and VPTAT moves about 0.2 V per
unit of ln I (M6 in strong inversion), so VPTAT bowed. Fix: K = 16, M3/M4 deeper in strong inversion
(S3 = 1/400, S4 = 1/200) and M1 in moderate inversion (W=2 L=6): the current's rise over 0..70 C fell to
about 9 %, and the sense bench then gave 0.27 C (tt), 0.07 C (slow_cold), 0.23 C (fast_hot); after the
later start-up and divider changes, 0.24, 0.07 and 0.26 C (R1, `bash .ci/run` on commit bf9b70b).

**NTC level out of the comparator's range.** Trial decks, sweeps of diode options at 50 nA: one short NMOS diode
sits near 0.39 V (tt); two stacked diodes reach 0.65 V but spread from 0.40 to 0.78 V over the corners, as
two thresholds add. Fix: one diode-connected stack of 64 short units (W=0.15 L=0.13, the short channel's
higher threshold in every unit) fed 2I: strong inversion lifts it to 0.56..0.73 V over corners and
temperature, with one threshold's spread. Its slope is small (-0.2 to -0.26 mV/K, sense bench).

**Core current moved 7 % between 1.08 and 1.32 V.** Core bench, tt (i_supply_pct = 7.7). Cause: M2's drain
was the mirror's diode node, which follows VDDA; M2's DIBL then moved the core's current. Fix: the NMOS
cascode M2C with its gate on the divider gate VGD; i_supply_pct was then 0.43 % (tt), 0.38 to 0.53 % over
the corners in R1 (`bash .ci/run` on commit bf9b70b).

**Start-up released at picoamps and the core crept up: t95 = 366 us at tt, 0 C, and no start from the dead
state.** Startup bench, tt. Cause: the start-up's sense node SN rode up with VDDA through ~3 fF of coupling
while its leakage sink held it with picoamps, so the injection stopped before the core had any current; from
picoamps the core's own growth takes hundreds of microseconds. Fix: CSN, a 0.1 pF MIM on SN, which holds SN
during the ramp and makes the release a timer (I/5 must lift it): t95 is 25.5 us at tt, 0 C.

**Start-up latched on: 418 nA at tt, 70 C.** Startup bench, an intermediate fix that added a sink on SN
mirrored from G1. Cause: the injection itself drove G1, so that sink kept the start-up on. Fix: removed;
the timer above is enough.

**Start-up fought the core at fast, 70 C (12.8 uA drawn, SN at 0.64 V).** Trial deck, operating point. Cause:
the leakage sink MSK (W=5 L=5, V_GS = 0) leaked more than the I/5 sense supplies. Fix: W=0.15 L=10.

**Start-up did not start the core from its dead state at slow, 0 C (t95 213 us in the ramp run).**
Startup bench, slow_cold, with the injection into G1 alone. Cause: with no current the triode M4 has its
gate G34 at 0 V, so M2's source is open and the injected pair cannot pull the mirror gate down. Fix: the
start-up also pulls the mirror gate VPG down (two short NMOS in series) and injects into VGD, the gate of
M2's cascode. An injection into G34 was tried first and stopped ngspice ('timestep too small'); t95 is now
13.8 us at worst over the corners (startup bench).

**VPTAT at 0 C was 0.503 V at fast, 2.8 mV inside the level row.** `signoff run` on the first whole cut
(sense bench, fast_hot). Cause: the divider's gain G (10 bottom units) put VPTAT low at the fast corner.
Fix: 11 bottom units (G ~14,600): 0.524 V at fast, 0 C; the PTAT nonlinearity there went from 0.42 to
0.45 C, and VGD at slow, 1.08 V, 70 C to 0.83 V, leaving 0.25 V for the cascoded source.

**Operating point of the sense bench failed at slow_cold with a .nodeset hint near the running state.**
Fix: no hint; the DC sweep converges from ngspice's own start.

**A dead core whose start-up sense node SN was high stayed dead.** Startup bench with a dead copy whose SN is
held at VDDA by .ic (tt, commit 2bb5425 cells): SN fell from 1.200 to 1.165 V in 100 us through the leakage
sink, and the core stayed at 5 to 18 pA. Cause: with SN high the start-up is off, and only picoamps discharge
CSN. Fix: MSU9 from SN into VGD, gate VCP, which conducts only while the core is dead (VCP at VDDA, VGD at
0 V); the dead copy with SN high then starts in 5.3 to 8.3 us over the three corners and their samples
(`signoff sim signoff/tacora.toml startup --corner tt,slow_cold,fast_hot -j 2` at 8271a0a and 642198d).
This is not closed: running, MSU9 leaks 3.4 nA from SN into VGD at fast_hot
(`signoff sim mk/crossings.toml residual --corner fast_hot --schematic -j 2` at 642198d), against 50 pA
for every stray path into the core.

**Three divider cells bent VPTAT by 7.9 C at fast.** The three-cell divider of d73589a (cells A and B below
the top cell, each bottom unit near if 9) cut VPTAT's dependence on the core current, but its sense bench gave
ptat_nonlin_c = 7.87 C at fast_hot, 3.24 C at tt and 1.16 C at slow_cold (`signoff sim ... sense`). VPTAT's
slope fell from 1.66 to 0.72 mV/K across the sweep at fast. Cause: each cell's top unit M5 is a diode, so its
V_DS is its V_GS, which the deep weak inversion that lowers VGD had brought to 20 mV (top cell) and 26 mV
(cell A) at ff, 70 C, under 1 UT. M5 then leaves saturation and its drain current sets the cell's voltage.
Trial decks with every M5 at V_GS >= 0.13 V left 1.1 C of the opposite bend at ff and gave only 75 mV a cell,
so VPTAT's 0.53 V would take seven cells. Fix: back to one cell, now 3 units of M5 and 11 units W=0.4 L=20 of
M6: 0.24 C at fast_hot, 0.30 C at tt, 0.07 C at slow_cold (`signoff sim ... sense loop`, build/q1), VPTAT 0.539 V
at ff, 0 C and VGD 0.82 V at ss, 1.08 V, 70 C. With one cell VPTAT follows the core current at 0.21 V per
unit ln I, so the spread was then cut in the core's mirror instead (doc/matching.md).

**More area against the mismatch slowed the wake-up.** Trial decks of tacora_sense alone at ss, 1.08 V,
70 C, woken by EN, read the core current's error after the start-up: it fell tenfold every 20 us before this
change (a time constant of 8.4 us). Four times the area on M3 and M4 (W=0.6 L=20 units) made that 26 us, the
mirror's core branches as three units in series three times in parallel 10.6 us, and the first round's
netlists with 16 units a core branch and M3, M4 at W=0.6 15 to 26 us, which would have put wake_settle well
above its 93.3 us. The pair's units at twice the area cost nothing. Cause: G34, the gate of M3 and M4, is the core's slowest node,
because M3 runs in strong inversion at if ~100 and has the least gm of the loop's diodes, and the loop's
gain of about 0.75 stretches its time constant about fourfold. Fix: branch 3 feeds M3 with 2I, and M3 is three
units in series (S3 = 1/200), so G34 has twice the gm and half of M3's gate area. With the larger core
branches the core bench then gave wake_settle of 64.2 to 69.1 us at slow_cold (`signoff sim signoff/tacora.toml
core --corner slow_cold --schematic --samples 0`, commit 2f8346e), against 78.2 us before.

**Pair units of W=4 L=12 bent VPTAT at fast.** With four times the pair's area at the same S, a trial deck's
temperature sweep at ff, 1.32 V gave 0.71 C of PTAT nonlinearity, against 0.24 C with W=2.8 L=8.4 units (both
with 16 units a core branch and M3, M4 at W=0.6). The longer pair changes the drift of its inversion level with
temperature. Fix: the pair stays at twice the area.

**A shorter M6 lowered the divider gate but bent VPTAT at fast.** To give the divider gate more room, the
sense bench on the schematic at slow_cold and fast_hot (`signoff sim signoff/tacora.toml sense --corner
slow_cold,fast_hot --schematic --samples 0`) ran M6 as 10 units and M5 as 12 units: VGD fell by 28 mV at
the same VPTAT, but the PTAT nonlinearity rose to 1.36 C at fast_hot and 0.49 C at slow_cold. Cause: M5 is a
diode, so its V_DS is its V_GS, and at ff, 70 C that fell from 38 mV (1.3 UT) to 21 mV with the wider M5.
Fix: none, M6 stays at 11 units and M5 at five. The gate's margin is in doc/matching.md.

**Off devices with the full supply across them leaked nanoamps in power-down at fast, 1.32 V, 70 C.** Trial
deck of single off devices (mos_ff, 70 C, 1.32 V, V_GS = 0): a short minimum NMOS leaks 0.29 nA and two in
series 0.09 nA, while a long NMOS leaks more, because its threshold is lower: 1.36 nA at MNB's size (W=0.4
L=6) and 1.1 to 3.3 nA at W=0.15, L = 0.5 to 10 um. A minimum PMOS leaks 0.40 nA at L = 0.13 um and 16 pA
at L = 2 um, a mirror unit 0.38 nA, and 0.19 nA with its off cascode above it. With VCP held at VDDA, MNB
alone would have taken half of the sense's share. Fix: MNS in series with MNB, gated by ENI; ENB's pull-down
is two short NMOS in series and ENI's pull-up is 2 um long; the start-up's pull-downs MSU3 and MSU7 and the
SUEB inverter return to ENB, and the NOR's pull-up is fed from ENI, so that none of them has a voltage across
it in power-down. A stacked pull-down in the TEN inverter was tried as well, but its middle node stopped
ngspice's transient operating point of the drawn core at slow_cold, 0 C, 1.32 V (trouble with node xs.tenb),
so it stays one device.

**A wake and a supply ramp settle the core 0.13 % apart.** Core bench at slow_cold, 0 C, 1.08 V on the
schematic: after a wake the core current is 41.616 nA, after the old bench's supply ramp 41.561 nA, and each
stays within 0.002 % from 0.1 to 2 ms (trial decks, 20 ns and 500 ns step limits alike). VPTAT differs by
0.2 mV. The cause is not found; the wake's own final value is what wake_settle_us is read against.

**The holds on the core nodes are not built as MSU6 to MSU8 are.** That form is two devices in series to the
rail, with a third that drives their middle node to the opposite rail while running: for six holds, eighteen
devices and six more middle nodes for the operating point. Instead each hold is one minimum device from its
node to the local enable line of the opposite sense (NMOS holds to ENI, PMOS holds to ENB), as the test mux
returns its middle nodes to the path's enable. Running, that line sits at the rail away from the node, so
the hold is off at V_GS = -V(node). In power-down the line's own inverter is the second device in series.
The residual bench prints each hold's path (21.7 pA for all six at fast_hot, `make residual` on commit
67c8239).

## tacora_sense layout

**The layout no longer matched its schematic.** `signoff run signoff/sense.toml --only drc,lvs -j 2` at a30ad42
failed lvs with 97 NMOS against 104 and 31 PMOS against 32, and 115 nets against 120. Cause: the script's sizes
and counts were still the first cut's (mirror units W=4, one M1, four M5 units, M3, M4 and M6 at half their
width and length), and the SN reset was not drawn. Fix: the script takes the schematic's sizes, draws M1 as two
series stacks of two units, one on each side of the centre of the M2 row, and draws MSR1 to MSR5 with the
start-up. LVS then matched 154 devices and 8 ports.

**The planted layout fault no longer applied.** The faults check of `signoff run signoff/sense.toml -j 3` gave
"patch exited with 1: 1 out of 1 hunk FAILED". Cause: the patch's context held the line that placed the single
M1. Fix: the patch was made again against the new script, with the same slip (15 of the 16 M2 units). LVS
catches it, since XM2_1 then has W=30 against 32 after the parallel units are merged.

**The core bench gave no figure on the extracted core.** `signoff sim signoff/tacora.toml core --corner tt
--samples 0 -j 2 --out build/x_core`, once signoff/tacora.toml took the layout, printed no i_core_na in 6 of 6
runs. The drift check failed at 0.19 to 0.28 % against 0.05 %, in the windows after the supply steps (the nominal
window moved 0.01 %). Cause: with the bench's deck rerun at tt, 27 C, the 1 us step to 1.32 V kicked the core's
current by 8 % on the extracted netlist against 1.4 % on the schematic. 4 us after the step the mirror gate VPG
lagged its final value by 2.5 mV against 0.5 mV. The extracted netlist adds 1.3 pF of wiring capacitance, and
which coupling makes the lag was not isolated. The kick decays with the core loop's slowest time constant, about
9 us in both netlists, so 30 to 50 us after the step was too short. Fix: the bench holds each supply level for
100 us and reads the last 20 us of each. The extracted core then gives 43.4 to 47.0 nA at tt with a drift of at
most 0.012 %.

**The operating point of the compact core failed at slow_cold.** The first `signoff run signoff/sense.toml`
on the compact layout gave no core_current in 3 of 18 runs (slow_cold at 0 C and 1.08 V, at 27 C and both
supplies): gmin and source stepping failed, and ngspice's transient fallback stopped with 'timestep too
small' at node VPTAT. The schematic of the same netlist failed the same way at slow_cold, 0 C, 1.08 V, where
the netlist of 2121e28 converged by gmin stepping in 1 s. Trial decks that took back one change at a time
(M2C's gate at VGD, branch 3 and M3 as before, the divider as before) each converged, so no single device is
the cause: Newton's method on this self-biased core with its start-up has little margin. Fix: core_drawn
no longer asks for the running core's operating point. As in the core bench, it starts powered down, EN
rises at 1 us, and it reads the current over 140 to 150 us, settled to 0.05 %. 18 of 18 runs then gave
38.1 to 47.9 nA, and `signoff run signoff/sense.toml` passed.

**Two planted faults were caught only because the sense bench's headroom measure failed.** The local run
R10 (README) caught divider_length_typo and tmux_ptat_gate_inverted, but by runs that gave no value: with the
divider broken, the VDDA sweep at 70 C has no knee, its meas found nothing, and signoff voids a run's other
figures when a meas fails. Fix: the sense bench finds the knee with a loop over the sweep and prints the
headroom figures only where there is one. On a patched copy of the schematic at tt the bench then read
4.1 C of PTAT nonlinearity and VPTAT down to 0.29 V, and the linearity and levels rows refused it.

**The planted layout fault no longer applied to the compact script.** The compact script reads each size
and count from the schematic, so the patch's line was gone. Fix: core_unit_missed now leaves one slot of
the pair array empty, so that 15 of the 16 M2 units are drawn, and divider_length_typo patches the
schematic alone, which the script then draws.

## Simulation

**ngspice stopped with 'timestep too small' at the comparator's trip and the ramp's reset.** Whole-top
decks with the default largest step (tstop/50), deterministic at one event (66.6 us at tt, 0 C); no
single cell, tolerance, solver (KLU or sparse), integration method or gmin made it go. With the largest
step at 100, 35 or 25 ns it still stopped at a later event; at 20 ns a 600 us run finished (trial decks).
Cause not found. Fix: every transient bench of the whole circuit limits the step to 20 ns (the startup
bench and the decks of convert and shift). The testmux bench, whose ramp is held, runs with a 1 us limit
(below).

**The same stop at random events of long runs, after the 20 ns limit.** The CI-clone run of 7e358ef: the
testmux bench (2.3 ms of the free-running top) stopped at 258 us at slow_cold; the CI-clone run of 285ae10:
the startup bench, with the ramp cell held in reset as its VRAMP load, stopped at 2 ns at fast_hot, 70 C.
Fix, for now: the testmux bench holds the ramp in reset (no reset events in its 2.3 ms), the startup bench
keeps 2 pF on VRAMP (it passed every corner in three full runs), and convert and shift repeat a run that
stopped this way once with a 10 ns limit and print step_retries. The cause stays open.

**The testmux bench stopped with 'timestep too small' at its TEN or TSEL edge.** At a30ad42 it stopped at the
TEN edge at tt (`signoff sim signoff/tacora.toml testmux --corner tt --samples 0 -j 2`), after 57 s and 0.3 ms
of its 2.3 ms. With shorter windows it stopped at the TSEL0 edge instead. The step
fell to about 1e-18 s while the edge was still rising, and the test mux alone between ideal sources stopped
the same way (fast_hot, 100 ns TEN edge). abstol, reltol, vntol, itl4, KLU, gmin and trtol did not move the
stop, while trap and rshunt=1e12 each failed at other corners or edge times. The cause is not found. Fix:
chgtol=1e-16, which lowers the floor of the charge truncation error. The test mux alone then passed at the
three corners and five crossings with 10 ns, 100 ns and 1 us edges, and the bench passed at the same eight
corners with a 1 us step limit. A 100 ns limit changed err_mv by 0.2 uV or less (slow_cold, fast_hot).

**The run of both sensors in turn stopped at sensor 2's SEL edge.** convert at tt with sensors = 11 (`signoff
sim signoff/tacora.toml convert --corner tt --samples 0`, the working tree on commit 2af7442): the 27 C run
stopped with 'timestep too small' at 1.00838 ms, the rise of SEL that ends sensor 2's PTAT phase, the step at
2.5e-20 s. Three runs of the same deck by hand stopped at the same point. The coupling run, with two kit buffers
toggling onto the remote wires, stopped the same way at sensor 1's SEL edge (0.41588 ms). The 0 and 70 C runs
went through. Fix: a run of both sensors starts with chgtol=1e-16, as the startup and testmux decks do, and is
repeated once with the default. In the next run of the same command the 27 C, 70 C and coupling runs went
through with chgtol=1e-16, and the 0 C run stopped with it at sensor 1's SEL edge (0.45213 ms, trouble with
node vptat2_h, the powered-down head's PTAT wire, which only leakage ties down) and went through when
repeated with the default. The cause stays open, as for the stops above.

**A whole-circuit run stopped twice and failed CI run R20.** `bash .ci/run` on commit 7f06ab7: 6 of the 19
convert runs stopped once with 'timestep too small' and went through when repeated; tt sample 1 at 27 C stopped
twice, without chgtol at 0.73188 ms and with it at 0.41988 ms, and main_mismatch had no figure. Four of the six
first stops fell on the rise of valid, where SEL falls at the end of the conversion, and the others on SEL's
rise. Rerun by hand in copies of the run folders: the deck of commit 2af7442, whose devices come in another
order, stopped in three of the four runs that had stopped in CI; SEL and the enables with 10 ns edges instead
of 2 ns still stopped at SEL's rise in tt sample 1 (two others went through); in tt sample 1 a 10 ns step
limit without chgtol went through in 8.7 min, and the deck of 2af7442 with chgtol in 6.7 min, side by side. Fix: a run that stops twice is run a third time with a 10 ns step limit; convert's time-out
is 90 minutes. The cause stays open.

**The shift bench ran out of time in CI run R23.** `bash .ci/run` on commit 8d9b1e5, the circuit of the
green run R21: the 1.08 V run at slow_cold stopped with 'timestep too small' at 0.87588 ms after 15 min, and its
repeat with chgtol had not ended when signoff's default 30 minutes ran out, so supply_shift had no figure at
slow_cold. Every run took two to three times as long as in R21 on this machine (the coupling run 89 min against
31). Fix: the shift bench's time-out is 60 minutes and convert's 150 minutes. The stop itself stays open, as
above.

**CI did not finish within its 7200 s on commit 5d434f8.** The CI host stopped it inside signoff/tacora.toml's
spec check; the same CI on commit 20067a6, with the same circuit and benches, took 119 min here (R24). Cause:
on this machine every run took about twice as long as in R21, and the spec check was bound by the machine's
eight cores, most of their time in the whole-circuit runs of convert and shift. Nearly a quarter of those
runs' time went on runs that stopped with 'timestep too small' and were repeated, and four of R24's nine stops
fell on the edge of valid that ends the run, where the conversion was already whole, as in R20. Fix: a run
that stops at its last result (valid, or the sensor tag with both sensors) is read and kept, and convert and
shift print end_stops. Runs of sensor 1 alone use KLU, 13 % faster, and a 40 ns step limit, where trial runs
at fast_hot, 0 C and slow_cold, 70 C stopped only at that edge and read the same counts and the same spans
within 0.4 ns as at 20 ns. Runs of both sensors keep R24's 20 ns and solver: at 40 ns with KLU the one at tt,
27 C stopped at sensor 2's SEL edge with chgtol and without it. The coupling run's aggressors start at
350.1 us, before core 2 wakes, on their former grid of edges (doc/ci_time.md). The stop itself stays open.
CI run R27 on these changes still took 6,377 s in its spec check, set by the runs of both sensors at 20 ns,
so CI's time stays on the pending list.

**CI did not finish within its 7200 s on commit d7ea0dc either.** The CI host stopped it after
signoff/tacora.toml's spec check had printed its rows; R27, the same circuit and benches here, took 122.5 min.
Cause: the spec check's end was set by convert's command at tt, which signoff starts behind the model's 120
runs, about 22 min in: its coupling run of both sensors at 20 ns took 84 min beside every other run, and its
0 C run stopped with chgtol at sensor 1's SEL edge and took its repeat's time on top. Fix: the coupling run
and a quiet run of both sensors at the same conditions moved to the shift bench at tt, which signoff starts
about 3 min in, and coupling2_c is read there on the model's trim (0.0892 C in R29 against 0.0891 C on
sensor 2's own trim in R27); the runs of sensor 1 alone run at niceness 10, so that the runs of both
sensors, the longest, keep a core each; the runs of both sensors at 0 and 70 C start without chgtol. CI
runs R29 on commit 772c4d2 and R30 on commit 0d66356 took 100.4 and 105.7 min (doc/ci_time.md).

**A conversion took about 40 minutes a run with the clock as an analog pulse through a kit buffer.** The
4 MHz clock's 2 ns edges forced small steps on the whole top: 2 s of simulation per microsecond, against
0.28 s per microsecond without it (trial decks). The clock enters the logic only, so it is now an XSPICE
d_osc with 2 ns edges in the logic domain; a conversion at tt takes about 3 minutes a temperature. This
stays on the pending list (clock_analog) as a departure from an analog clock.

**The sequencer's tick was the analog TICK node.** SPICE names ignore case, so the digital node 'tick' was
the analog 'TICK' and no tick reached the logic. Fix: every digital node carries a d_ prefix.

**The sequencer image was not found and the cosim ran with no ports, only warning.** ngspice lower-cases
the quoted sim_args path. Fix: the path is given relative to the deck, and the log is checked for it.

**A tick could toggle the sequencer twice.** An adc_bridge with in_low < in_high passes 'x' between its
thresholds, and 0 -> x -> 1 is two rising edges to the logic. Fix: one threshold, vddd/2.

**The run hung at the sequencer's first output change.** ngspice 45's Icarus shim passes one 32-bit word
a port, and the single 36-bit output vector made it loop. Fix: the cosim wrapper has one 6-bit input and
three output ports of 4, 16 and 16 bits.

**ngspice's Icarus shim printed 'time reversal' and the first convert run failed on it.** It is printed
when the analog solver rejects a step after the logic has run ahead (the logic is not rolled back). The
benches now count these (shim_reversals) instead of failing on them; what they could spoil, the
sequencer's counts, is held within one clock of the TICK edge intervals in every run, or the run fails.

**The startup bench stopped with 'timestep too small' at slow_cold under mismatch (3 of 8 samples).**
Sample 2 of the ramp run at b7144ac, rerun alone with the same header: the core starts, turning on at
5.3 us as VDDA passes 0.57 V, and ngspice stopped at 5.40 us on node xs1.a1 while the current grew e-fold
in about 12 ns. Every step up to the stop was the 20 ns limit. With trtol=1, or a 10 ns limit, the same run
goes on and settles at 47 nA by 15 us. Fix: the startup bench sets trtol=1.

**The same stop at 2 ns at the release of a dead copy.** Startup bench, fast_hot sample 1, at 8271a0a. The
first step, a tenth of the 0.2 us print step, was 20 ns. Fix: a 10 ns print step, so the first step is 1 ns.

**Sweep ends against plain operating points.** Sense bench at 820e94d, every corner and its samples: in 36 of
64 sweeps the ends agree with a plain operating point within 3.3 uV, in 25 they differ by 108 to 372 uV, and
in 3 by 3.2 to 12.8 mV (slow_cold samples 6 and 9 among them, first sweep). The two sweeps of those runs agree
with each other to 0.4 uV, so the plain operating point is the one that moved. The deck prints sweep_op_uv
and does not fail on it. The cause is open. A sweep from -5 C found no operating point at slow_cold sample 7
(transient fallback failed); from -3 C and -1 C it converged, and the sweeps start at -3 C.

Cause found at 1b9b3a4: the plain operating point is the one that is off. A sweep up from -1 C and a sweep down
from 71 C at the same settings agree within 2.1 uV at every temperature (trial deck on the tt run of the
sense bench), while a fresh operating point at 0, 35 or 70 C sits 130 to 170 uV below both, and 0.56 mV at
fast_hot with the core's four-unit mirror branches. ngspice finds this core's operating point by its
transient (optran), which stops short of the settled state. A sweep that starts at its first point carried that
error into the line through its ends (0.367 C at fast_hot against 0.223 C). Fix: each sweep starts one degree
outside 0 to 70 C and reads only its continuation points; the second sweep runs down. The two sweeps differ
by 318 uV on VPTAT at tt, which is SEL, not the sweep: the PTAT switch's on gate in tacora_mux tunnels into
VPTAT while SEL is low (trial deck, SEL alone moved VPTAT by 318 uV and the pin alone by 1 uV).

**The sense bench's operating point failed under mismatch.** `signoff sim ... sense --corner slow_cold,fast_hot
--samples 10` at 1b9b3a4: slow_cold samples 9 and one more, and fast_hot sample 7, stopped with 'Transient op
failed, timestep too small' after gmin and source stepping failed. trtol=1 alone did not help sample 9, and nodesets near the running state
fixed those two but not slow_cold sample 7 (trouble at node xs.p1a, the middle of a core mirror branch). Fix:
the sense deck runs ngspice's transient operating point with steps of at most 10 ns instead of 100 ns, with
trtol=1. All three samples then converge (rerun by hand in their run folders).

**The SN reset leaks 3.4 nA into the divider gate at fast_hot.** make residual at 8234459. Cause: MSU9's
gate VCP sits 0.22 V above its source VGD while running at fast_hot. Two to four stacked devices cut it only
to 1.45 to 0.69 nA. A dead-core detector (three long PMOS diodes fed I/5 from G1, gating an MSU9 that returns
to VSS) held the leak at 1.7 nA into VSS and started every dead state, but the plain operating points of the
core and sense benches at slow_cold then failed (the CI clone of 2dbf837). It was taken out. With MSU9
into VGD the CI clone of 377d5a0 gave supply_shift 3.77 C at fast_hot, so MSU9 was taken out as well: a dead
core with SN high is open.

**ngspice's operating point returned a state that was still moving.** Core bench at slow_cold, sample 3, on the
netlist of d73589a without its SN reset: gmin and source stepping failed and ngspice's transient operating
point, which runs 10 us by default, returned 47.8 nA. A transient started from that point settled at 37.5 nA
within 100 us, and the next operating point of the same deck, after `alter` of the supply to the same value,
found 37.5 nA. An `alter` followed by `op` starts from the previous solution, and in other samples it failed
to converge at all. Fix: signoff/tacora.toml sets the transient operating point to 300 us with a 20 us supply
ramp, and the core bench reads its levels from the core's own start-up and two supply steps in one transient,
with a drift check (`signoff sim ... core --corner slow_cold --samples 10` converges in 10 of 10).

**Larger mirror units were first set aside for a bench fault.** With mirror units W=4 L=8 (a working netlist,
not committed) the core current's sigma fell to about 7 %, but the core bench's operating points failed in 3
of 10 samples at slow_cold, as did L=4 and L=6. Those were the bench's operating points of the entry above,
not the circuit. The committed mirror units are W=8 L=2, and the core's three branches take four each
(doc/matching.md).

**A dead core with SN high: the third SN reset.** The first two are above. The third (MSR1 to MSR5, d73589a)
reaches VGD only through two gates: a dead core holds VGD at 0 V, so the PMOS MSR3 passes SN, less two diode
drops, to the gate of MSR5, which empties CSN. Startup bench at slow_cold with 4 samples: the dead copy with SN
high starts in 16.6 to 23.2 us. supply_shift at fast_hot is 0.042 C (`signoff sim ... shift --corner fast_hot`).

**The supply-dip copy had not settled by 70 us.** Startup bench at slow_cold on d73589a's netlist: the dip copy
was still 1.3 % off its end current over 60 to 70 us, so its t95 was not printed. Fix: the dip comes at 30 us
and every copy is read over 90 to 100 us.

**Every bench but convert ran at 1.2 V at every corner.** Each deck began with `.param vdd=1.2`, which came
after the `.param vdd` line that signoff writes for the corner, and ngspice keeps the last definition. So the
sense, startup, loop, residual and testmux benches never saw 1.08 V at slow_cold or 1.32 V at fast_hot (the
sense deck at fast_hot printed VDDA = 1.2 V). The core bench set its own supply steps and convert writes its
own header. Fix: no deck defines vdd.

**The startup and testmux benches stopped on the drawn core.** `signoff sim signoff/tacora.toml startup core
--corner slow_cold,fast_hot --samples 4` and the crossings (`signoff sim mk/crossings.toml ...`,
build/crossings/all) on the netlists and benches of f7b9e8a: the dead copy of the startup bench stopped with
'timestep too small' within its first microsecond at slow_cold sample 2 (node: the middle of M1's series pair)
and at fast_hot_low, 0 C (node x6_2 of M6's stack), and testmux's operating point failed at slow_cold_high
(gmin and source stepping, then the transient operating point). The extracted inner nodes of the series stacks
hold a fraction of a femtofarad. Fix: chgtol=1e-16 in the startup deck (a 10 ns step limit worked too, at a
longer run); the testmux deck runs the transient operating point in 10 ns steps, as the sense deck does. Each
failing run then passed, rerun by hand in its run folder: t95 at most 33.0 us (sample 2) and 33.1 us
(fast_hot_low, 0 C), err_mv 0.18 mV (slow_cold_high).

**ngspice found no operating point of the powered-down core.** Core bench on the drawn core at slow_cold, 27 C,
1.32 V, starting powered down: gmin and source stepping failed and the transient fallback stopped at its first
step ('timestep too small', trouble with node en). A start from a supply ramp with EN low under uic stopped
at 3.4 us the same way (500 ns limit), and the startup bench's powered-down copy sent the whole deck into the
transient fallback, which ran for minutes. Fix: both decks hold the powered-down copy's held nodes and its two
enables by .ic through the operating point; source stepping then completes.

**The wake stopped with 'timestep too small' about 0.5 us after EN's rise (trouble with node en).** Core bench
on the drawn core at slow_cold with trtol=1 alone: 1 of 18 runs with a 500 ns step limit (0 C, 1.32 V), and
sample 8 of 30 mismatch runs with 200 ns. The start-up pulls VPG to VSS at the full supply, so every mirror
leg turns fully on and then off within a microsecond, as in the startup bench's dead copies. Fix: chgtol=1e-16,
as in the startup bench. Both runs then went through (wake_settle_us 69.7 and 68.9 us); a 100 ns limit
alone did too.

**The startup bench took 7.9 minutes a run with the powered-down copy as a fifth copy.** `signoff sim
signoff/tacora.toml startup --corner slow_cold --at temp=0 --samples 0` on the drawn core: 474 s and 10,875
steps with the 20 ns limit, 356 s and 6,933 steps with a 500 ns limit, against about 220 s for the four copies
before. Cause: the steps at the start-up's edges are set by the truncation error with chgtol=1e-16, and each
copy's edges come at other times. Without chgtol the same run took 113 s and 1,981 steps, but 4 of 15 runs
stopped with 'timestep too small' (trouble with node xs1.tenb or xs3.tenb, the middle of a stacked pull-down
in the TEN inverter that was then taken out), and after that 1 of 18 still stopped (fast_hot sample 3, trouble
with node xc1.x at 42 us). Fix: the powered-down copy takes the place of the dead copy with SN low, since the
holds make that dead state; the limit is 500 ns and chgtol 1e-15 C.

**The drawn core's operating point read 60.8 nA at slow_cold, 0 C.** `signoff run signoff/sense.toml` with
the power-down devices: gmin and source stepping failed at slow_cold, 0 C, and ngspice's transient fallback,
10 us by default, returned a state that was still moving (the other 16 points read 43.4 to 48.2 nA). Fix:
sense.toml runs the transient operating point for 300 us with a 20 us supply ramp, as tacora.toml does.

**The residual deck found no operating point at slow_cold.** `make residual` on the power-down netlist: gmin
and source stepping failed and the transient operating point stopped at its 100 ns steps (trouble with node
xs.p1a). Fix: the deck runs the transient operating point in 10 ns steps, as the sense and testmux decks do.

**The startup bench stopped at the dead copy's release, or in its operating point.** The bench of 2121e28,
whose dead copy is held by .ic, on the compact core's netlist (commit 933b20a). `signoff sim ... startup --corner slow_cold
--samples 20 -j 3 --schematic`: 11 of the 20 samples and the 0 C run stopped with 'timestep too small' at 80
to 102 ns (trouble with node xs3.p1a1), after source stepping had found the operating point. At fast_hot no
run failed. On the drawn core of 2121e28, whose layout script still had the earlier sizes, sample 16 stopped in its
operating point.
Gmin and source stepping failed, and ngspice's transient operating point stopped ('Transient op failed,
timestep too small') with every node of the dead copy at NaN. The causes, found by hand in the run folders:

- The dead copy's SN reset runs from t = 0 and takes SN through SUE's threshold at about 0.1 us, while nothing
  else in the deck moves. In sample 3 the steps had doubled from 0.1 ns to 51.2 ns, and the next one spanned
  SUE's switch and did not converge. No retry converged either, down to 6e-19 s, and neither itl4 = 100, KLU,
  trap nor the default trtol changed that. A 40 ns step limit carried the 11 samples past 1 us, while 50 ns
  still stopped 3 of them.
- ngspice's transient operating point does not apply .ic, because cktload.c loads .ic in the DC modes only
  and the transient operating point runs in transient mode. The dead copy then starts up inside it. Run in
  10 ns steps on sample 16, it finished with the dead copy running at t = 0 (VPG 0.74 V, VGD 0.73 V). In the
  100 ns steps of signoff/tacora.toml it stopped as above, with the holds below as without them. Source
  stepping failed in that sample without any .ic too.

The holds of 7fcd9ff alone (sources in place of .ic, let go within 1 ns) only moved the step sequence. The 11
samples then passed their first 2 us, but sample 7 and the 0 C run stopped at 132 and 103 ns. Fix: the bench
keeps those holds, a pulse source with corners every 20 ns over the first microsecond keeps the steps there
short, and the deck runs the transient operating point in 10 ns steps. With the holds, source stepping
completed in sample 16. Forced into the transient operating point by hand, the same sample kept its dead copy
dead through it and gave t95 = 28.2 us for that copy. The first microsecond adds 180 accepted steps to 4,175
(the earlier drawn core, slow_cold sample 1, rerun by hand). The t95 figures of the runs that passed
before moved by at most 0.02 us, except in three schematic runs whose operating point now came from gmin stepping instead of
source stepping. There every copy ended 0.14 to 0.19 nA lower and t95 moved by up to 0.16 us. Why the way to
the operating point still shows 100 us later is open. Runs of `signoff sim signoff/tacora.toml startup` with
the fixed bench, the last on the compact drawn core (commit 1a4f5b0):

| Options | Failed runs | startup, worst | startup_mismatch, worst |
|---|---|---|---|
| `--corner slow_cold --samples 20 -j 3 --schematic` | 0 of 22 | 32.9 us | 38.4 us |
| `--corner fast_hot --samples 20 -j 3 --schematic` | 0 of 22 | 27.9 us | 29.1 us |
| `--corner slow_cold,fast_hot,tt --samples 0 -j 2 --schematic` | 0 of 6 | 32.9 us (tt 30.7 us) | |
| `--corner slow_cold,fast_hot --samples 20 -j 8` | 0 of 42 | 44.1 us | 44.2 us (fast_hot sample 14; 36.8 us at slow_cold) |

**The sense bench's slow_cold runs spent minutes in ngspice's transient operating point.** CI run R11 (commit
ba76e2a): 10 of the 11 slow_cold sense runs took 104 to 477 s, against 4 to 20 s for the other corners;
the log of sample 10 shows the transient fallback twice (the sweep from -1 C and the supply ends at 27 C). Cause, found by hand
in the run folder of slow_cold sample 10: at 0 C and below and 1.08 V, Newton's iterations from the initial
guess reach NaN on every node, on the schematic as on the drawn core; they fail with nodesets at the running
state too. Gmin and source stepping fail and the 300 us transient takes 85 s alone. At 71 C and 1.08 V source
stepping finds the operating point in 4 s. Fix (commit afcd28a): every sweep of the deck starts at 70 or
71 C and runs down, each point continued from the one before; the levels and the supply ends come from one
nested sweep (VDDA at 1.08, 1.20 and 1.32 V at each temperature), so a run needs three operating points, all
hot. `signoff sim signoff/tacora.toml sense --corner tt,slow_cold,fast_hot --samples 10 -j 7` at afcd28a took 40 s for
its 33 runs; against R11 every level moved by less than 10 uV, and the gate's figures did not move.

The same runs show that the loaded core has two operating points at 0 C (review row M21). In slow_cold
sample 10, a sweep up from -1 C after the transient operating point and the nested sweep down from 71 C both
read VPTAT = 0.54487 V at 0 C, while one step from 71 C straight to 0 C, the sweep with the pin at VDDA and
SEL high, and the transient operating point without gmin and source stepping read 0.54425 V. The comparator's
bias current ICMP is then 36.706 and 36.571 nA. Without the comparator, the mux or the test mux on the core
(trial decks), each path reads one value. The sense bench's vptat_pin_shift_uv compares the two sweeps: with
both now coming down from 71 C it reads 3.8, 5.9 and 2.8 uV at tt, slow_cold and fast_hot (0.77 mV at tt
in R11), and up to 0.89 mV in some mismatch samples, where the two sweeps still land on different points.

**The loop bench read a loop gain of 49.9 at slow_cold.** CI runs R10 to R12: Blackman's |L| at the mirror gate
was 49.9 at ss, 1.08 V, 0 C (and at the crossing slow_passives_best) against 0.73 to 0.75 elsewhere, and the
run took 507 s in R12. Cause: both AC runs took their operating point from ngspice's transient fallback, whose
state at slow, 0 C was not the circuit's DC solution; the Newton iterations fail there as in the sense bench
above. Fix: the loop bench is a command (benches/loop.py). It sweeps the deck's circuit down from 71 C to the
corner's temperature, writes the last point's node voltages (ngspice's wrnodev), and runs the AC deck with a
.nodeset on every node, so that its operating point converges in the first Newton iterations. `signoff sim
signoff/tacora.toml loop --corner tt,slow_cold,fast_hot -j 3` at 0339c0d: |L| = 0.748, 0.746 and 0.728, all three runs
in 6 s; tt and fast_hot read as in R12 to five digits.

**The whole circuit at tt, 27 C stopped as valid rose.** `signoff sim signoff/tacora.toml convert shift
model --corner tt --samples 0` on the four-input mux and the two-sensor test mux (commit 3a2bfe5): the run at
27 C stopped with 'timestep too small' at 718.626 us, 1 ns after the sequencer raised valid and returned SEL to
PTAT on the same clock, at the 20 ns step limit. The bench then repeats a run at 10 ns, which passed, so the
row was met, but the convert run took 14.5 min against 4.8 min in R12. A slower valid edge (10 ns) and trtol=1
stopped the same way; chgtol=1e-16, as in the startup and testmux decks, ran through at 20 ns (run folder,
by hand). Set in whole.sp for every run, chgtol made the shift runs 2.5 times longer (CI run R13, stopped
unfinished). Fix: the bench's one retry after a stop on 'timestep too small' keeps the 20 ns limit and adds
chgtol=1e-16, in place of halving the limit.

**Model block runs stalled at slow_cold with the second sensor's muxes.** CI run R14 (commit c35211a): 3 of
the 120 model runs at slow_cold, sample 3 among them, had not finished after signoff's 30 minutes. In sample 3
the sense block run had finished and the loop block run (benches/model_loop.sp, now with the four-input mux)
had written its initial transient solution and nothing after it. The trim_error, s2_dt_err and both stretch
rows were therefore not judged. `signoff sim signoff/tacora.toml model --corner slow_cold --samples 40` at
e675eca ran sample 3 on without end again. Its deck, cut short by hand, runs through 2.6 us of the first
period at 0 C and does not reach 2.9 us: the comparator's trip. There ngspice neither advances nor stops with
'timestep too small'; chgtol, trtol, abstol, gmin, itl4, trap and maxord=2 did not change it, and reltol=3e-4
or vntol=1e-7 let it through. The cause inside ngspice is not found. With vntol=1e-7 in the deck, sample 22
stopped instead, with 'timestep too small' on the bench's node vramp_f at its own first trip. Fix: the loop
deck loads VTH with the mux's four paths alone, their gates at the PTAT state (spice/tacora_mux_paths.spice),
since the run never switches the mux, and keeps vntol=1e-7. Without the decode's 64 devices sample 22 ran
through, sample 26 still ran on at its trip with the default vntol and ran through with vntol=1e-7, and a run
takes about 9 s instead of 20 s.

**The pd_current bench found no operating point at slow_cold with the ramp fault planted.** CI run R14: the
fault ramp_pullup_ungated went unjudged, because its run at slow_cold stopped with 'Transient op failed,
timestep too small' after gmin and source stepping failed. The deck took the configuration's transient
operating point in 100 ns steps, which the sense and startup decks had replaced by 10 ns steps for the same
corner. Fix: pd_current runs its transient operating point in 10 ns steps too; the patched run at slow_cold
then finds it, and the product's run at slow_cold reads 0.161 nA (CI run R16).

**A largest step of 60 ns with trtol=1 did not hold in the whole circuit.** To halve the convert and shift runs'
time (the whole circuit at tt, 70 C took 150 s against 297 s at 20 ns, with the same counts and spans within
2.3 ns in 251 us), the deck ran with trtol=1 and a 60 ns limit. At slow_cold the run at 70 C stopped with
'timestep too small' at 888.6 us, and so did its retry at 20 ns with chgtol=1e-16 and trtol=1; at fast_hot one
run needed its retry. Left as it was: 20 ns with the default trtol, and the retry with chgtol=1e-16.

## tacora_mux and tacora_tmux

The first five entries and the last were seen in trial decks.

**Threshold-mux overlap margin of 20 ps.** With one feedback inverter a gate started to turn on 20 ps
after the other was off. Fix: three inverters, the first with a high switching threshold.

**Test-mux paths overlapped by 0.2 to 0.3 ns (tt, 01 -> 10 and 00 -> 10).** The minimum driver took 1.5 ns
to swing 25 fF of switch gates, and the feedback sensed it at mid-rail. Fix: a larger driver and the
same high-threshold sensing: gaps of 1.1 to 4.4 ns over five corners.

**The pin charged too slowly: PTAT 7 mV low after 1 ms (slow_cold).** 0.3 um wide PMOS switches pass about
7 nA into a pin starting at 0 V. Fix: 4 um wide, L = 0.3 um: 1.3 mV in that trial deck.

**Gate leakage of the mux's NMOS (40 pA at fast_hot, L = 0.5 um) into the selected level.** Fix: L = 0.13 um.

**The test mux's hold device leaked 0.1 to 0.2 nA from the selected level.** A hold NMOS to VSS, even two
stacked, sits at V_GS = 0. Fix: the hold returns to the path's enable line, so it is off at V_GS = -V(level).

**The testmux bench's operating point came only from ngspice's transient fallback.** At a30ad42 it failed
altogether at slow_cold (`signoff sim signoff/tacora.toml testmux --corner slow_cold,fast_hot --samples 0 -j 2`):
dynamic gmin, true gmin and source stepping failed, and the transient operating point stopped on 'timestep
too small'. Cause: gmin stepping lost the threshold mux's
break-before-make state on its way to the solution. No latch holds a state there, because SEL sets the
threshold mux and TEN low holds every request of the test mux high, which holds its enables low. Fix: the
bench sets a .nodeset of both decoders' states, PTAT on in the threshold mux and every test path off. Dynamic
gmin stepping then completes at the three corners and the five crossings. A hint on the threshold mux alone
failed at slow_cold_high. Letting TEN reset the test mux's break-before-make gates gave the same operating
point and still needed the transient fallback at slow_cold without the hint, so the cell is unchanged.

## tacora_mux with four inputs (trial decks)

The four-input threshold mux takes a second sensing head's VPTAT2 and VNTC2 on T-switches. Each level was a
DC source behind 10 Mohm (PTAT) or 1 Mohm (NTC), with 30 fF on VTH and 2 pF on the second head's levels.

**The first decode drew 6.9 nA at fast_hot.** It had a NOR4 enable, an inverter driver and the old
three-stage confirmation for each path. A NOR4 whose output is high leaks through four off NMOS (1.24 nA),
and the confirmations of the three off paths drew 0.79 nA each. Fix: each switch gate is a NAND5 of the
selection and the other paths' confirmations, so that the off gates are held high against stacked
pull-downs, and the confirmation is one raised-threshold inverter and one inverter. The mux draws 2.4 to
2.9 nA at fast_hot, depending on the selection.

**Break-before-make gaps of 0.4 to 0.8 ns.** Measured from the old gate rising past the higher of its path's
two ends to the new gate falling past its own, over the twelve changes of selection at three corners. The
raised-threshold stage switches at 0.55 V, below the highest levels. Fix: the confirmation's PMOS is 2 um
long, which gives 1.1 to 2.1 ns.

**ngspice stopped with 'timestep too small' on node xm.mp at tt.** It happened at the change from sensor 1's
PTAT to sensor 2's NTC, with SEL and SSEL rising together, on the NAND5 decode with a 0.5 um confirmation
PMOS, with chgtol=1e-16 alone and a 200 ns step limit. With trtol=1 as well, with a 1 us or 20 ns limit, or
without chgtol, the same deck ran. The final cell ran at the three corners with chgtol alone and with trtol
and chgtol, and at tt and fast_hot with neither. The cause is not found.

**VTH takes up to 123 us, not 20 us, to settle onto VPTAT2 (open).** After a change onto VPTAT2, VTH is 0.20
to 1.07 mV from the source 20 us later at each corner, and within 10 uV after 79 to 123 us. No passive mux can
meet 10 uV at 20 us there, because VTH's 30 fF shares its charge with the 2 pF on VPTAT2, which recovers
through 10 Mohm with a 20 us time constant. With no load on VTH the mux's own charge leaves 49 to 76 uV at 20
us (slow_cold). Changes onto the other levels settle within 10 uV in 0.3 to 12 us.

**With six paths for two sensors the test mux drew 11.5 nA at fast_hot with TEN low, against 5.8 nA with
three.** This was seen in a trial deck of the test mux alone with its inputs at VSS. In R10 pd_current was
15.5 nA at fast_hot against its 20 nA, and 5.75 nA of it was the test mux's. The idle state leaked through
single off devices with the full supply across them. These were each switch-gate driver's NMOS (0.30 nA),
the short PMOS of each confirmation's first stage (0.40 nA) and the NMOS of the inverters (0.29 nA). The
gate of each driver's on 1/0.5 um PMOS added 0.22 nA. Fix: those devices stacked in pairs, with four NMOS
against the two short PMOS to keep the first stage's threshold, and the driver PMOS 1/0.25 um. The trial
deck then read 6.2 nA, and pd_current was 15.9 nA at fast_hot (`signoff sim signoff/tacora.toml pd_current
--corner tt,slow_cold,fast_hot -j 2`). A second trial deck stepped TSEL2:0 through 13 changes, some with all
three bits at once. The least gap between one gate rising above VDDA - 0.1 V and the next falling below it
was 1.56 ns at fast_hot, 1.95 ns at tt and 3.04 ns at slow_cold (1.56, 2.19 and 3.39 ns before the fix).

## tacora_cmp and tacora_ramp (trial decks)

**Threshold disturbed by 5 mV at each crossing.** With INN on the mirror's output side the tail followed
the ramp and pulled INN (a 10 Mohm source) through M2's gate capacitance. Fix: INN on the diode side, one
more inverter for polarity: 0.2 mV.

**Comparator over its 400 nA share (440 nA at tt, VTH 0.75 V).** The long NMOS copies have low output
resistance (a W=2 L=2 copy went from 50 to 89 nA over its V_DS range). Fix: unit L = 4u, tail 2I, second
stage I.

**Crowbar in the ramp's pulse stretcher (3 to 6 uA, 82 nA average at fast_hot).** The inverter after the
slow node had L = 1u. Fix: weak long-L inverters; 38 nA average at fast_hot.

## Power-down of tacora_cmp and tacora_ramp

Figures of the pd_current bench are from `signoff sim signoff/tacora.toml pd_current --corner C --schematic`;
tacora_sense was still running there, so only the comparator's and the ramp's shares are quoted.

**The comparator drew 8.3 nA in power-down at fast_hot.** Trial deck, an operating point of the blocks with EN
low, on the first cut (X pulled to VDDA, Y held at VSS). Cause: with ICMP gone the long tail copies (W=2 L=4)
sit at V_GS = 0, and a long sg13_lv NMOS has a low threshold: they drew 3.4 nA each from VDDA through M3,
M4 and the input pair. Fix: a short tail switch on EN between the pair and the copies. The share is 1.58 nA
at fast_hot on fb9603e, and the switch drops 1 to 2 mV while running.

**The ramp drew 5.8 nA in power-down at fast_hot.** pd_current on the first cut (I1 a NOR of C2 and ENB, no
other change). Cause: with RST high the long NMOS of I2 (0.15/4 um) leaked 2.0 nA, and I0B's short PMOS
(0.3/0.13 um) 1.0 nA; the NMOS that are on at full gate voltage add their gate tunneling, about 4 nA/um2
at fast, 1.32 V, 70 C (I3's NMOS and the reset switch). Fix: a short switch on EN below the off pull-downs
of I0, I2 and I4, and I0B's PMOS 0.3 um long: 2.5 nA at fast_hot on fb9603e.

**A short NMOS in series with I2's pull-down lengthened the reset pulse.** Trial deck, one CMPO pulse into
the cell. With its gate on PB, as a plain stack, it cut the leakage as well, but its high threshold raised
I2's: the pulse grew by 4 % at tt, and at slow_cold by 6 to 10 % even with XMN2 shortened to make up for
it. Fix: its gate on EN, fully on while running.
With that and MP1E 0.3/0.3 um the pulse is 0.7 % longer at tt, slow_cold and fast_hot, and the model run
at tt (`signoff sim signoff/tacora.toml model --corner tt --samples 0 --schematic`) gives a dead time 9 ns
longer (0.664 against 0.655 us).

**Cutting M6's source instead of holding X moved the offset more.** Model run at tt with a PMOS switch on
ENB in series with M6 and no hold on X: the offset on the ramp fell by 0.025 to 0.04 mV and the dead time
grew by another 6 ns. The hold on X raises it by 0.01 to 0.02 mV, through its drain's capacitance on X,
and stays.

**Stacked pull-downs in the test mux stopped the testmux bench.** The test mux is the largest share in
power-down (5.7 nA at fast_hot on fb9603e). With two NMOS in series in its inverters and switch-gate drivers
its share fell to 4.1 nA in a trial deck (an operating point at fast, 1.32 V, 70 C), and the
break-before-make gaps grew by 0.1 to 0.5 ns at tt, slow_cold and fast_hot. But the testmux bench at
fast_hot (`signoff sim signoff/tacora.toml testmux --corner tt,slow_cold,fast_hot --schematic` on
e921765 with the change) stopped with 'timestep too small' at the TEN edge (node xs.p1a). The test mux is
unchanged; pd_current is met without it.

**The pd_current bench sat on the comparator's balance.** First runs of the bench at fast_hot and slow_cold.
Cause: the operating point put the ramp node on the threshold with the first stage balanced, the ramp cell
drawing 29 uA, and the transient stayed there for the 20 us before EN fell (fast_hot); at slow_cold the
operating point failed altogether. Fix: `.ic v(vramp)=0`, so the ramp starts from 0 V; both corners then run.

**The core's share of the power-down current had not settled at slow_cold.** `signoff sim
signoff/tacora.toml pd_current` on the compact core gave no pd_current_na at slow_cold: the sense share
fell from 31.6 to 26.1 pA between the windows at 300 to 400 and 400 to 500 us, more than 1 % and 5 pA.
Cause: the enlarged core's held nodes take longer to settle at slow_cold, 0 C. Fix: the run is 700 us
long and the windows are 500 to 600 and 600 to 700 us. The share is then 20.4 pA and the total 0.120 nA
at slow_cold, 15.48 nA at fast_hot and 0.829 nA at tt.

## tacora_seq

**A valid pair could hold a PTAT span measured long before its NTC span.** An abort in the NTC phase (a test
pin change, a period outside the window, a stall) restarted the NTC phase and kept the held PTAT span. After
test mode was held for seconds, valid could rise on a PTAT span from before it. Fix: every abort returns to
the PTAT phase. The rtl bench now checks at each conversion that the NTC phase's settle tick directly follows
the PTAT span's last tick, and the sequencer before the fix fails 12 of its checks.

**The release of rst_n reached every flop unsynchronized, and was not timed.** The flow took rst_n as a
false path, so recovery and removal at the reset pins were not checked, and a release near a clock edge
could leave part of the counters in reset for one more clock. Fix: a two-flop reset synchronizer on clk
resets the clk-domain flops, and only rst_n itself is a false path. The flow now times the internal reset
(the asynchronous path group).

**The rtl bench passed a sequencer whose en reached en_a through one flop.** The bench of commit 6f42a20 on a
copy of its sequencer with en_a taken straight from en (Icarus, seed 1) gave 506 checks and 0 failures.
Cause: the bench only checked that en_a had followed en within three clocks, which one flop meets too. Fix:
en_a must not have followed en 0.9 clocks after it changed. The same copy then failed 24 of 530 checks on
the bench of commit 434cb70.

## tacora_seq through the OpenROAD flow

**The clock tree's root buffer drove 16 leaf buffers against the Liberty's fanout limit of 8.** First flow
run (flow/run.sh, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um, 35 % utilization): the final report listed
clkbuf_0_clk/X with fanout 16 among its max fanout violators. Cause: the cluster size bounds the leaves
only, and on a die about 200 um across a 100 um buffer distance added no level above them. Fix:
CTS_BUF_DISTANCE 50 um, which puts a buffer level under the root (21 clock buffers, fanout at most 8). The
flow bench now counts the final report's max slew, capacitance and fanout violators.

## Error model block runs

**The sense run's operating point failed at slow_cold.** `signoff sim ... model --corner slow_cold --samples 40`:
39 of 40 samples stopped at the first point of the sweep from -5 C ('timestep too small' in ngspice's
transient operating point, node vptat). Cause: from zero the self-biased core found no operating point at
the cold end of the slow corner. Fix: the sweep runs from 74 down to -1 C. The operating point at 74 C
converged in every sample of the same run, and the cold points follow by continuation.

**The balanced comparator closed the reset switch.** Same run, after the fix above: 18 of 40 samples read a
leakage of 12 to 30 uA at 70 C. Cause: the DC runs then held the comparator's first stage at its balance,
where its output can sit anywhere, and the ramp cell turned it into a reset. Fix: in the DC runs the ramp
cell's input is held low through a bench resistor, as between trips.

**The servo that held the first stage at balance failed to converge.** Same run: the loop run's DC sweep
stopped at 0 C in one sample (node xc.z), and the servo left the later stages at their trip points, where
the solution is ill-conditioned. Fix: the offset is read where the first stage balances on the ramp in the
whole-period transient, and the DC runs hold the comparator's input 50 mV low. One DC sweep's operating
point still failed at 0 C in that sample while a transient's did not, so the leakage is read from a
staircase transient.

**The model missed the transistor readings by 1 C at slow_cold.** The model from the first loop run against
convert's spans of CI run R3 (commit c3c3e2e): model_err_c 0.99 C at slow_cold, 0.07 C at tt. Cause: the ramp
node's capacitance was taken from the slope just below the trip, where the comparator's input adds its
Miller capacitance, 2.6 % above the value over the rest of the ramp, and more at one level than the other.
Fix: the loop run simulates one whole period at each level and takes the effective capacitance from its
charging time. The same comparison then gave 0.10 C at slow_cold, 0.06 C at tt and 0.17 C at fast_hot.

**The model's loop run stopped at a trip at fast_hot.** `make datasheet` on the compact core: the model's loop
run of fast_hot sample 35 stopped with 'timestep too small' at node vptat as the ramp reached the PTAT level
at 27 C. The core's new levels and currents moved the trip to a point where the step control failed, as at
slow_cold before chgtol was set. Fix: the loop deck runs with trtol=1, as the startup, core and sense decks
do. The sample's deck then finished by hand, and so it did with a 100 ns step limit instead.
