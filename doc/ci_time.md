# CI time

CI aims at 30 minutes on 8 cores. The table has two runs of `bash .ci/run` with an empty HOME in a fresh clone
beside the shared folder, on the 8-core development machine: R8 on commit 3b017b1, which took 33.0 min, over
the aim, and R9 on commit 4aae372, whose circuits, benches and settings are the same (the commits between them
change documents only), which took 27.4 min. Both gave the same verdicts and figures.

Each figure is the sum of the runs' wall times, taken from the run folders under build/signoff/ (the time
from a run's command file to the last write of its log). A run is one ngspice thread, except convert and
shift, which start their temperatures or supplies and the model's block runs as parallel processes. signoff
keeps 8 runs going, so with those extra processes the machine is oversubscribed for most of the run, and a
run's wall time is longer than its own CPU time. Alone, a startup run at slow_cold takes about 105 s, a
core run about 22 s and a convert temperature about 170 s.

| Part | Runs | R8, min | R9, min | Notes |
|---|---|---|---|---|
| pytest, layout, sense.toml (drc, lvs, pex, core, layout fault) | | 2.8 | 1.6 | about 1.5 and 1 min of wall time |
| startup | 18 | 56.1 | 44.6 | 4 samples a corner now at three corners; a powered-down copy woken by EN replaced the dead copy with SN low |
| sense | 33 | 35.9 | 32.5 | at slow_cold the operating point needs ngspice's transient fallback twice a run, 100 to 350 s a run |
| model | 120 | 36.0 | 28.2 | 40 samples at each corner |
| convert | 6 | 34.3 | 37.2 | three temperatures and the model's block runs in parallel; each conversion waits WAKE after the wake-up |
| core | 48 | 32.4 | 25.5 | six supply and temperature points a corner and 10 samples a corner, each with two wake-ups |
| shift | 3 | 20.9 | 10.4 | two supplies and the model's block runs in parallel |
| testmux | 3 | 6.0 | 3.0 | |
| flow | 1 | 3.4 | 3.7 | |
| loop, pd_current, rtl | 7 | 2.9 | 3.2 | |
| faults of tacora.toml | 25 | 7.3 | 7.3 | divider_length_typo and tmux_ptat_gate_inverted rerun sense at every corner |
| Total | | 238 | 197 | 33.0 and 27.4 min of wall time |

The same work took 41 run-minutes less in R9. A run's wall time depends on how many processes share the
cores with it, which the order of signoff's runs and the extra processes of convert and shift decide; shift
alone took 10.5 run-minutes less. CI's time on this machine therefore lies near the aim, on either side of
it.

In R8 signoff's spec check took 1,794 s and its faults 101 s (1,490 s and 100 s in R9). From about 1,500 s
on in R8, only convert, the flow and the short loop, rtl and pd_current runs were left.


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

The cause of the failed operating points of the drawn core at slow_cold, since the power-down devices were
added, is not found. It is the largest share that could still be cut: the 11 slow_cold sense runs take
about 28 min of run time, where a converging operating point would take seconds.
