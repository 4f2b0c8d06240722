# CI time

CI aims at 30 minutes on 8 cores. The table has three runs of `bash .ci/run` with an empty HOME in a fresh
clone beside the shared folder, on the 8-core development machine: R8 on commit 3b017b1 (33.0 min) and R9 on
commit 4aae372 (27.4 min), whose circuits and benches are the same, R11 on commit ba76e2a (35.6 min), on
the compact core with its larger mirror branches and pair, the levels_spread row and the mended startup,
core_drawn, pd_current, loop and model_loop decks, and R12 on commit afcd28a (30.4 min), whose sense deck starts
every sweep at 70 or 71 C.

Each figure is the sum of the runs' wall times, taken from the run folders under build/signoff/ (the time
from a run's command file to the last write of its log). A run is one ngspice thread, except convert and
shift, which start their temperatures or supplies and the model's block runs as parallel processes. signoff
keeps 8 runs going, so with those extra processes the machine is oversubscribed for most of the run, and a
run's wall time is longer than its own CPU time.

| Part | Runs | R8, min | R9, min | R11, min | R12, min | Notes |
|---|---|---|---|---|---|---|
| pytest, layout, sense.toml (drc, lvs, pex, core, layout fault) | | 2.8 | 1.6 | 1.5 | 1.5 | core_drawn now wakes the core in a 150 us transient |
| startup | 18 | 56.1 | 44.6 | 50.7 | 58.0 | the transient operating point in 10 ns steps, and steps under 20 ns over the dead copy's first microsecond |
| sense | 33, 43 from R11 | 35.9 | 32.5 | 49.6 | 5.6 | levels_spread adds 10 fast_hot samples of about 5 s; the slow_cold runs take the transient fallback twice |
| model | 120 | 36.0 | 28.2 | 37.1 | 39.0 | 40 samples at each corner; the loop deck with trtol=1 |
| convert | 6 | 34.3 | 37.2 | 42.1 | 49.8 | three temperatures and the model's block runs in parallel |
| core | 48 | 32.4 | 25.5 | 28.4 | 29.3 | six supply and temperature points a corner and 10 samples a corner, each with two wake-ups |
| shift | 3 | 20.9 | 10.4 | 12.2 | 14.2 | two supplies and the model's block runs in parallel |
| testmux | 3 | 6.0 | 3.0 | 0.7 | 0.8 | |
| flow | 1 | 3.4 | 3.7 | 4.6 | 5.3 | |
| loop, pd_current, rtl | 7 | 2.9 | 3.2 | 8.1 | 10.4 | loop's transient operating point in 10 ns steps (6.5 min) |
| faults of tacora.toml | 25, 9 in R12 | 7.3 | 7.3 | 24.0 | 1.2 | divider_length_typo and tmux_ptat_gate_inverted rerun sense at every corner, with the transient fallback at slow_cold |
| Total | | 238 | 197 | 259 | 215 | 33.0, 27.4, 35.6 and 30.4 min of wall time |

In R11 signoff's spec check took 1,815 s and its faults 213 s, in R12 1,668 s and 40 s. The compact core has about 40 more devices
than the core of R9, and its operating point at slow, 0 C takes ngspice's transient fallback in the sense,
loop and startup decks. CI's time stays on the pending list.

## What was done, and what was tried

- The startup bench runs with a step limit of 500 ns and chgtol 1e-15 in place of 20 ns and 1e-16. At
  slow_cold, 0 C it went from 223 s to 105 s a run with five copies in place of four (doc/failures.md).
- The core bench runs with a 200 ns limit in place of 20 ns. It now simulates 431 us with two wake-ups and
  takes about 22 s a run alone, against 36 to 40 s before.
- convert and shift run their conversions as parallel processes. That halves their wall time (380 to 181 s
  for convert at tt) but adds the wake-up wait: their CPU time grew by about 40 % with WAKE = 800 clocks,
  and WAKE is now 560.
- The sense bench's transient operating point at slow_cold was tried shorter (120 us in 10 ns steps) and
  coarser (100 ns steps with chgtol 1e-16). Both stopped runs: 7 and 4 of the 11 slow_cold runs gave no
  figure. A .nodeset of the start-up's and the enables' logic nodes left 9 of 11 runs in the transient
  fallback, and so did 50 gmin and source steps, or itl1 = 1000 with 20 steps, in the first runs that
  finished. The deck keeps 300 us in 10 ns steps.

- The sense deck's slow_cold runs took ngspice's transient operating point because Newton's iterations reach
  NaN at 0 C and 1.08 V, while at 70 C and above source stepping converges in seconds. Every sweep now
  starts at 70 or 71 C and runs down (doc/failures.md): the 43 sense runs took 5.6 run-minutes in R12 against
  49.6 in R11, and the faults that rerun sense 1.2 against 24.0.
- The loop bench's slow_cold run still took the transient fallback twice in R12 (507 s, the longest run but
  one). It is now a command that reaches the operating point by the same sweep and hands it to the AC runs as
  nodesets (6 s for its three runs alone); no CI run has timed it yet.

## The second sensor

The four-input threshold mux, the six-path test mux, the remote head in the sense and testmux decks and the
route model went in after R12. R13 (commit fd89df1) also set chgtol=1e-16 on every whole-circuit run and was
stopped unfinished after 37 min, in the spec check. R14 (commit c35211a) ended in SIGNOFF FAIL after 71.4 min:
3 of the 120 model runs at slow_cold did not finish in 30 minutes (doc/failures.md). R16 is `bash .ci/run` in a
clean clone with an empty HOME on commit 6ce45bc, after the changes listed below: SIGNOFF PASS on both
configurations, EXIT 0, in 47.8 min. Its spec check took 2,440 s and its faults 296 s. In run-minutes:

| Part | Runs | R12 | R13 | R16 | Notes |
|---|---|---|---|---|---|
| convert | 6 | 49.8 | | 125.8 | three temperatures and the model's block runs in parallel; five of the six start last, after every other row |
| model | 120 | 39.0 | 66.5 | 43.2 | the loop run with the mux's paths alone, about 9 s a run alone |
| startup | 18 | 58.0 | 67.9 | 41.4 | four decks in turn, whole muxes |
| shift | 3 | 14.2 | 35.8 | 36.3 | two supplies in parallel |
| core | 48 | 29.3 | 50.9 | 21.4 | the muxes' paths alone as loads |
| testmux | 3 | 0.8 | 4.7 | 6.0 | the remote head's levels at the pin, 1.26 ms instead of 0.67 ms |
| flow | 1 | 5.3 | | 5.7 | |
| sense, core2 | 43, 3 | 5.6 | | 3.7, 0.8 | core 2 in its own three-run bench |
| loop, pd_current, wake2, rtl | 10 | 10.4 | | 5.7 | |
| Total | | 215 | | 290 | 30.4 and 47.8 min of wall time |

The whole-circuit runs of convert and shift are 162 of R16's 290 run-minutes, each of their runs being two or
three ngspice processes. One such run at tt, 70 C took 297 s alone at the 20 ns step limit (41,563 steps,
trial run on 6ce45bc). The test mux's decode, 207 of its 233 devices, and the four-input mux's 64 decode
devices are evaluated at every step although test mode stays off and SEL changes four times a run; the
whole-circuit benches keep them, as the top is the product. Fewer devices at each of those steps needs a
smaller decode in the product, for example the path enables made by the sequencer, which already synchronizes
TEN, TSEL and TSEL2; that is not built. Convert's runs
start late because signoff takes the rows in the limits file's order. CI's time stays on the pending list.

### What was done for R16

- Start-up: one deck held the four cases (ramp, wake, dead, dip) as four copies of the core; they now are four
  decks that benches/startup.py runs in turn. At tt, 70 C the four alone took 45 s together against 203 s for
  the one deck, with t95 within 0.17 us.
- The core, sense, core2 and loop decks load the core with the muxes' switch paths (tacora_mux_paths,
  tacora_tmux_paths), their gates and hold lines at the decode's levels, since their decode does not move
  there (benches/loads.inc): the core bench took 24 s a run instead of 44 s. The whole cells stay in the
  startup, testmux, en2wait, pd_current and whole-circuit benches.
- VPTAT1 with core 2 awake and asleep moved from the sense deck into the core2 deck, so the 43 sense runs no
  longer hold a second core.
- The model's loop run loads VTH with the mux's paths alone, with vntol=1e-7 (doc/failures.md).

After R16 the en2wait bench went in (row en2_test_settle, review DR19): three runs of the testmux circuit
with the remote head woken, 1.6 ms each. At slow_cold its operating point takes ngspice's transient fallback.
R17, the same CI run on commit 31227b3 with it, gave SIGNOFF PASS on both configurations in 48.8 min (spec check
2,476 s, faults 320 s): 307 run-minutes, of which en2wait 12.4, convert 126.3, shift 39.3, model 44.8 and startup
42.6.

### Tried and left

- A largest step of 60 ns with trtol=1 halved a whole-circuit run (150 s against 297 s at tt, 70 C, the same
  counts) but stopped at slow_cold, 70 C, and its retry did too (doc/failures.md).
- A largest step of 30 ns with the default trtol: 4 of the 9 whole-circuit runs of convert at the three
  corners stopped with 'timestep too small' and needed the retry (`signoff sim signoff/tacora.toml convert
  --corner tt,slow_cold,fast_hot --samples 0` on 6ce45bc), so the step limit stays 20 ns.

### Both sensors in convert's runs

After R17, convert's three runs at the typical corner with no mismatch convert both sensors in turn (sensors =
11, the remote head over the route), and a fourth run at 27 C adds the coupling run's aggressors (rows
main_typ_s2, supply_current_s2, coupling_s2). Each such run simulates about 1.35 ms against about 0.75 ms for
sensor 1 alone. Every other corner and sample converts sensor 1 alone as before. `signoff sim
signoff/tacora.toml convert --corner tt --samples 0 -j 8` on this change before its commit (the working tree
on 2af7442), beside a three-process shift run and nothing else, took 31 min: the 27 and 70 C runs 17 min
each, the 0 C run 6.5 min to a stop at sensor 1's SEL edge and 14 min when repeated (doc/failures.md), and
the coupling run 31 min.

R20, `bash .ci/run` with an empty HOME in a clean clone of commit 7f06ab7, failed after 66 min: one run of
main_mismatch stopped twice (doc/failures.md). R21, the same on commit 6a3c895, where a run that stops twice
is tried a third time with a 10 ns step limit, gave SIGNOFF PASS on both configurations, EXIT 0, in 66.8 min
(spec check 3,574 s, faults 316 s). convert's command at tt started 13 min into the run and took 48 min, most
of it the coupling run; every other run had ended before it, so it set the run's end. 6 of the 19 convert
runs and 2 of the 6 shift runs were repeated after a stop, and one convert run (tt sample 1, 27 C) needed its
third try. The bench's time-out is 90 minutes.

R23, the same on commit 8d9b1e5 (the circuit of R21), failed after 126 min (spec check 6,585 s, faults 659 s):
signoff/sense.toml gave SIGNOFF PASS, and signoff/tacora.toml met 34 of 35 items and caught its five faults,
but supply_shift had no figure at slow_cold. Its 1.08 V run stopped after 15 min and the repeat did not end
inside shift's 30 minutes (doc/failures.md). Each run took two to three times as long as in R21: a shift
run 13 to 15 min, convert's 27 and 70 C runs at tt 60 min against 17 in the trial above, and the coupling run
89 min, one minute inside convert's time-out. The time-outs are now 60 minutes for shift and 150 for convert.
R24, the same on commit 20067a6 with those time-outs, gave SIGNOFF PASS on both configurations, 35 of 35 rows,
the five faults caught, EXIT 0, in 119 min (spec check 6,271 s, faults 607 s). The same shift run stopped and
its repeat ended 42 min into the bench; the coupling run took 80 min.

The aggressors were first two sg13g2_buf_1 driven by pulse sources. Over the run's first 0.25 ms (trial decks
in the coupling run's folder, run side by side) the two buffers took 11.4 min, with 100 fF on each net 12.9
min, and two pulse sources with 2 ns edges in their place 4.2 min. Each aggressor is now a pulse source: the
charge that an edge puts through 1 fF, 1 fF x VDDD, is the same.

## The whole-circuit runs after R24

The CI host stopped the CI of commit 5d434f8 (R24's circuit and benches) at its 7200 s, inside
signoff/tacora.toml's spec check. R24's spec check had been bound by the eight cores: its whole-circuit runs
hold 1.44 million time points in the runs kept, and about 0.2 million more in runs that stopped with
'timestep too small' and were repeated, at 20 to 27 ms a point for one process alone. Nine runs stopped;
four of them at the edge of valid that ends the run.

Trial runs, each a copy of an R24 run folder with one change, two to six side by side on this machine (the
wall time of each, to its end or its stop):

| Run (R24 folder) | Deck | Time | Time points | Result |
|---|---|---|---|---|
| tt, 27 C, both sensors, to 300 us | as R24: sparse solver, 20 ns | 612 s | 22,290 | |
| | KLU | 530 s | 22,287 | |
| | KLU, 30 ns | 484 s | 17,409 | |
| | KLU, 40 ns | 436 s | 15,030 | |
| | KLU, 60 ns | 388 s | 12,638 | |
| fast_hot, 0 C, first try | as R24 | 434 s | 22,904 | stop at SEL's rise, 385.126 us, as in R24 |
| | KLU | 614 s | 37,217 | spans 188.9134 and 196.5313 us, counts 756 and 786, as R24 |
| | KLU, 40 ns | 386 s | 21,666 | stop at valid, 630.876 us; spans within 0.4 ns, mu to seven digits |
| | KLU, 60 ns | 315 s | 16,537 | spans within 0.2 ns |
| slow_cold, 70 C, first try | KLU, 40 ns | 441 s | 27,259 (R24: 49,280) | stop at valid, 888.626 us; spans within 0.3 ns, counts as R24 |
| | KLU, 60 ns | 221 s | 11,893 | stop at SEL's rise, 525.126 us |

KLU at 20 ns on the first tries of six other R24 runs that had stopped: two went through, fast_hot 70 C stopped
at valid as in R24 (643.126 us), slow_cold 27 C and tt sample 3 at 27 C stopped at an earlier SEL edge (483.876
and 404.376 us), and tt 0 C was left unfinished. Tried and left, each on the fast_hot or slow_cold runs above:
the sequencer's outputs 100 ns after its clock (d_cosim's delay, 1 ns by default), which stopped at the same
SEL edges 100 ns later; the bridges driving SEL and the enables without their 100 ohm, which stopped at the
same edge; 1 fF on each node of the ramp's PMOS stack (P1 to P3, which swing to 2.2 V and -7.6 V at each trip,
where the run takes hundreds of steps under a nanosecond), which gave the same number of points and a stop at
SEL's rise at 40 ns. Two counted periods a phase instead of four were ruled out on R24's data: sensor 2's
reading in the coupling run moves 0.162 C from the quiet run's over the first two periods and 0.016 C over the
last two, against 0.089 C over four, because it depends on where the aggressors' edges fall against the trips.

`signoff sim signoff/tacora.toml convert --corner slow_cold --samples 0` and `--corner fast_hot` with
these runs at 40 ns with KLU (the working tree on 5d434f8), beside the typical corner's run below: slow_cold
took 8.7 min, one run kept at its stop on valid, trim_err_c 0.177 C, idda_ua 0.492 and model_err_c 0.030 C
(R24: 0.177, 0.492, 0.030); at fast_hot one run was repeated after a stop at 116 us and one kept at valid,
trim_err_c 0.162 C and model_err_c 0.171 C (R24: 0.162, 0.171), count_err_clk 0.88. At the typical corner,
with both sensors at 40 ns with KLU and chgtol, the runs at 0 and 70 C ended in 27 and 29 min with 64,361 and
60,187 points (R24: 78,647 and 92,598 at 20 ns), while the 27 C run stopped at sensor 2's SEL edge (1.00838 ms)
after 22 min, and again without chgtol; that run was stopped unfinished in its third try, with the coupling
run.

What changed: a run that stops at its last result is kept (the counts change on the clock of that edge, and
the spans end a tick before it), in every run. Runs of sensor 1 alone, 21 of the 25, take a 40 ns step limit
(20 ns in the third try) and KLU. Runs of both sensors keep R24's 20 ns limit and solver, which took the run
at 27 C past sensor 2's SEL edge in R21 and R24. The coupling run's aggressors start at 350.1 us, before core
2 wakes at 416 us, on the grid of edges they had from 0.1 us: in R24 the run held 60,283 points before
350.1 us against the quiet run's 24,796.

R26 was `bash .ci/run` with an empty HOME in a clean clone of commit 1d4922a, where the runs of both sensors
took 40 ns and KLU too; it was stopped after 8 min, when the trial above showed that setting's stops at sensor
2's SEL edge. R27 is the same on commit 1d6cecf: SIGNOFF PASS on both configurations, 35 of 35 rows, the
five faults caught, EXIT 0, in 122.5 min; its spec check took 6,377 s against R24's 6,271 s, and its faults
696 s against 607. The runs of sensor 1 alone were cheaper: the five convert commands at tt's
samples, slow_cold and fast_hot took 22 to 29 min each against 25 to 50 min in R24, shift's three 10 to 18 min
against 15 to 38, convert 216 run-minutes against 272 and shift 42 against 79; start-up took 106 against 79,
its slow_cold sample 4 29.2 min against the bench's 30-minute time-out, now 60. In all, 570 run-minutes against
620. Three runs were kept at a stop on their last result, among them the coupling run, and six were
repeated.
But the spec check's end was set, as in R24, by convert's command at tt, which signoff starts behind the 120
model runs, 21.9 min into the check: its coupling run, 149,174 points against R24's 184,594, took 84 min beside
the other commands' runs, which now ran at the same time as it, and its 0 C run stopped at sensor 1's SEL edge
(452.126 us, as in R24) after 33 min and took 37 min more when repeated. Sensor 2's reading moved 0.0891 C
from the quiet run's (R24: 0.0891). The runs of both sensors are now CI's critical path: about 65 CPU-minutes
for the coupling run, started a quarter of the way in. Shorter ones need the coupling run, or the runs of
both sensors, made shorter: for example a coupling run of sensor 2 alone (sensors = 10, about 0.8 ms against
1.3 ms) against a quiet run of sensor 2 alone, whose figure would first have to be compared with this one.

## The coupling run in shift, and the runs of sensor 1 alone at lower priority (R29, R30)

The CI host stopped the CI of commit d7ea0dc (R27's circuit and benches) at its 7200 s as well. A coupling
run of sensor 2 alone was not taken up: the present run's first 350 us, before the aggressors start, are its
cheap part (R24's quiet run held 24,796 time points up to 350.1 us, against the coupling run's 149,174 in all
in R27), so it would save less than a fifth of the run, and its figure would move with the phase of the
aggressors' edges against the trips. What changed:

- The coupling run, and a quiet run of both sensors at the same conditions as its reference, are shift's at
  the typical corner's nominal point (tt, 27 C), which signoff starts about 3 min into the spec check, and no
  longer convert's at tt, which it starts behind the model's 120 runs, about 22 min in. coupling2_c is read on
  the model's trim there: sensor 2's slope from convert's runs of both sensors was 0.05 % from the model's in
  R24. The quiet run is the same deck as convert's 27 C run at tt.
- Runs of sensor 1 alone (benches/tacora_run.py, NICE_ONE) run at niceness 10, so that on the busy machine
  the five runs of both sensors, the longest, keep about a core each. The figures do not depend on it.

**R29** is `bash .ci/run` with an empty HOME in a clean clone of commit 772c4d2: SIGNOFF PASS on both
configurations, 35 of 35 rows, the five faults caught, EXIT 0, in 100.4 min; the spec check took 5,103 s
against R27's 6,377, and the faults 644 s. coupling2_c was 0.0892 C (R27: 0.0891 C on sensor 2's own trim),
sensor 2's readings in the quiet and coupling runs 0.110558 and 0.110524 as in R24. The coupling run held the
same 149,174 points as in R27 and ended 70 min into the spec check; the runs of both sensors took 80 to 98 % of
a core and those of sensor 1 alone 10 to 33 % (ps, a few times during the check) until the former ended. Convert's command at tt ended at 72.6 min,
set by its 0 C run, which stopped with chgtol at sensor 1's SEL edge (452.126 us) as in R24 and R27 and was
repeated without it. Six runs were repeated in all. The spec check's last 11 min were en2wait at slow_cold
(ngspice's transient operating point), which signoff started at 74 min, once a thread was free.

Trial runs after R29, each a copy of an R29 run folder of convert or shift at tt with one change, side by side
on this machine at niceness 19 beside R29's faults, then alone:

| Run | Change | Result |
|---|---|---|
| 0 C, both sensors | 30 ns, without chgtol | stop at 35.75 us (EN's rise) after 60 s of CPU |
| 0 C, both sensors | 30 ns, KLU, without chgtol | stop at 452.126 us after 357 s |
| 27 C, both sensors | 20 ns, without chgtol | stop at sensor 2's SEL edge, 1008.38 us, after 1,312 s |
| 70 C, both sensors | 20 ns, without chgtol | through in 1,833 s, 75,582 points (R29 with chgtol: 92,598); readings 0.127132 and 0.127116 as in R29 |

The runs at 30 ns of 27 C, 70 C and the coupling run, with chgtol, with and without KLU, were stopped
unfinished to free the machine for these. So a run of both sensors at 0 and 70 C now starts without chgtol
(TURNS_PLAIN_FIRST) and is repeated with it after a stop; at 27 C, the quiet run and the coupling run, it
starts with chgtol as before.

**R30** is the same on commit 0d66356, with that change: SIGNOFF PASS on both configurations, 35 of 35 rows, the
five faults caught, EXIT 0, in 105.7 min; the spec check took 5,371 s and the faults 672 s. The runs of both
sensors at 0 and 70 C went through at their first try, and five runs of sensor 1 alone were repeated.
coupling2_c was 0.0892 C as in R29 (the coupling run's 149,174 points again), and sensor 2's readings were
R29's to six digits; trim_err2_c was 0.0400 C against R29's 0.0397. It was not shorter than R29:
signoff started convert's command at tt 24.3 min in (R29: 21.9), its 27 C run, with chgtol, ended at 73 min
and the coupling run at 75, and the spec check's last 13 min were again en2wait at slow_cold, started at 76.2
min. The next cuts: en2wait's slow_cold run, whose transient operating point is its time, or its start, which
its row's place among the project's rows sets; and the runs of both sensors at 27 C, which need chgtol.
