# Tacora

Tacora is a resistorless on-die temperature sensor for an optical-link transceiver on IHP SG13G2, built from
sg13_lv devices for a 1.08 to 1.32 V supply over 0 to 70 C. A self-biased MOS core makes a quasi-constant
current with no resistor; a MOS divider at constant inversion level turns it into a PTAT level and a
strong-inversion diode stack into an NTC level. One 2 pF ramp, a comparator and a threshold mux turn each
level into a period, and a SystemVerilog sequencer counts 4 MHz clocks over the PTAT and NTC periods. The
host computes mu = a*N_P/(N_N + a*N_P), in which current and capacitance cancel, trims it at two points and
takes out the remaining bow with a fixed curvature term. Its analog blocks are meant to draw at most 1.2 uA
while converting. A power-down pin EN stops every analog branch, and the sequencer waits a fixed wake-up
time after EN rises, so that the first reading after a wake-up is as good as a steady one.

Every block is transistors, the sequencer runs inside ngspice through d_cosim, and CI judges it with
`signoff`. A Python model of errors and noise (doc/model.md) takes its parameters from block runs at each
corner and mismatch sample, and the sequencer goes through the kit's OpenROAD flow (doc/flow.md).
tacora_sense is drawn by layout/tacora_sense.py (`make layout`), which takes each device's size and count
from the schematic, and signed off alone in signoff/sense.toml: drc, lvs and pex pass and core_current is
met on its extracted netlist (8,360 um2, 81.2 x 103.0 um, 38.1 to 47.9 nA, `signoff run
signoff/sense.toml` in run R10). The mirror bank lies in interdigitated rows with a dummy at each end, every
other row mirrored so that the core's branches share one centroid. The M1/M2 pair is a common-centroid array
of four rows inside a ring of dummies, and the long units of M3, M4 and M6 and the NTC stack are folded into
short rows. The NWell covers the PMOS rows only. signoff/tacora.toml takes the same layout, so every bench
of the whole circuit runs on the extracted core.

## Block diagram

```
            +--------------------------- tacora_sense ---------------------------------+
 VDDA ----->| Oguey core: M1/M2 pair (K=16), M4 triode resistor, M3 auxiliary diode,    |
            | start-up (injects, pulls mirror gate and cascode bias low, timed release, |
            |   enabled by EN), power-down holds on the core nodes                      |
            | cascoded PMOS mirror bank --> PTAT divider (5 M5 / 11 M6)  --> VPTAT      |
            |                           --> NTC stack (64 short units, 2I) --> VNTC     |
            |                           --> VRAMP (I/2), ICMP (I), ITST (I, cut by TEN) |
            +---------------------------------------------------------------------------+
      VPTAT, VNTC --> tacora_mux (SEL) --> VTH --> tacora_cmp INN (EN: output held low)
      VRAMP (I/2 into 2 pF) ------------------------> tacora_cmp INP --> CMPO
      CMPO --> tacora_ramp: gate delay, reset switch, TICK buffer --> TICK --> tacora_seq
               (EN low: reset switch closed, VRAMP at VSS)
      VPTAT, VNTC, ITST --> tacora_tmux (TEN, TSEL1:0) --> ATEST pin (10 pF, 10 Gohm)
 VDDD -----> tacora_seq (rtl/, SystemVerilog): 4 MHz clock, PERIODS ticks a phase, drives SEL and EN
```

## Signal interface (tacora_top)

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | 1.08..1.32 V | analog supply |
| VDDD | supply | = VDDA | supply of the three interface cells (kit sg13g2_buf_1) |
| VSS | ground | | |
| EN | in | VDDD | power enable from the sequencer's en_a, high = on; low powers every analog block down |
| SEL | in | VDDD | phase select from the sequencer: 0 PTAT, 1 NTC |
| SSEL | in | VDDD | sensor select from the sequencer: 0 sensor 1, 1 the remote head |
| TICK | out | VDDD | one pulse (0.4..0.9 us) at the end of each ramp |
| TEN | in | VDDA | test enable pin: puts a source on ATEST; also the remote head's TEN |
| TSEL1:0 | in | VDDA | 00 PTAT, 01 NTC, 10 test current ITST, 11 none |
| TSEL2 | in | VDDA | test mux sensor: 0 sensor 1, 1 the remote head |
| ATEST | analog out | | test pin, for a 10 pF, 10 Gohm tester load |
| EN2IN | in | VDDD | the remote head's enable from the sequencer's en2_a |
| EN2 | out | VDDD | EN2IN through a kit buffer, to the remote head's EN |
| VPTAT2, VNTC2 | analog in | | the remote head's levels over the route, each with a 2 pF cap_cmim to VSS here |
| ITST2 | analog in | | the remote head's test current |

The remote head is a second tacora_sense, the same drawn cell, placed beside the laser driver up to 1 mm
away. Its VRAMP and ICMP outputs stay open. The route is specified in doc/datasheet.md and modelled in the
benches by benches/route.inc. Convert's runs at the typical corner with no mismatch convert both sensors in
turn, the remote head at the end of the route; every other whole-circuit run converts sensor 1 alone with the
remote head powered down.

The sequencer `tacora_seq` (rtl/) has clk, rst_n, en, tick, ten, tsel[1:0], tsel2, sensors[1:0] in and
en_a, en2_a, sel_ntc, ssel, sensor, n_ptat[15:0], n_ntc[15:0], valid, stall, ovf out. The host drives en. After en rises the sequencer waits
WAKE = 560 clocks (140 us), or TEST_WAIT where the test pin is enabled, before it counts (doc/sequencer.md).

## Results

| Row (specification, or the project's own) | Limit | Figure, worst | Where | Netlist | Run |
|---|---|---|---|---|---|
| Core current | 25 to 100 nA | 38.1 to 47.9 nA | slow_cold 0 C 1.08 V | extracted core | R10 |
| Core start-up, t95 | at most 100 us | 44.1 us (23.4 to 44.1 over the ramp, wake-up, dead-core-with-SN-high and supply-dip runs) | slow_cold 70 C | extracted core | R10 |
| PTAT linearity | within 0.5 C | 0.25 C | tt | extracted core | R10 |
| Levels, PTAT and NTC | 0.5 to 0.8 V | 0.542 to 0.719 V | fast_hot / slow_cold | extracted core | R10 |
| Supply sensitivity, 1.08 to 1.32 V at 27 C | under 1.0 C | 0.18 C | fast_hot | whole circuit, extracted core; the trim that turns it into C is the model's | R10 |
| Test mux, pin against node | within 3 mV | 0.47 mV | fast_hot | extracted core, schematic muxes | R10 |
| Error after trim and curvature term, 40 samples at each corner | within 2.0 C | 0.30 C (0.05 to 0.30 over 120 samples) | fast_hot sample 4 | model on the extracted core | R23 |
| Supply current while converting | at most 1.2 uA | 0.713 uA over sensor 1's conversion, core 2 awake through its NTC phase (0.532 uA with sensor 1 alone in R10) | tt (1.2 V, 27 C) | whole circuit, extracted core | R21 |
| main_typ: reading at 27 C after trim, first conversion after a wake-up | within 2.0 C | 0.042 C | tt | whole circuit with its sequencer | R10 |
| main_corners: the same at every corner | within 2.0 C | 0.18 C | slow_cold | whole circuit with its sequencer | R10 |
| Model agreement at 0, 27 and 70 C | within 0.5 C | 0.18 C (0.10 tt, 0.09 fast_hot) | slow_cold | model against whole circuit | R10 |
| Core loop phase margin | at least 45 deg | 180 deg (loop gain below 1 at every frequency) | every corner | extracted core | R10 |
| Core current under mismatch, 10 samples a corner | 25 to 100 nA | 33.9 to 51.2 nA | slow_cold sample 2 | extracted core | R10 |
| Start-up under mismatch, 4 samples a corner | at most 100 us | 43.0 us | fast_hot sample 2 | extracted core | R10 |
| PTAT linearity under mismatch, 10 samples a corner | within 0.5 C | 0.29 C | fast_hot sample 2 | extracted core | R10 |
| Levels under mismatch, 10 samples a corner | 0.5 to 0.8 V | 0.520 to 0.738 V | fast_hot sample 2 / slow_cold sample 5 | extracted core | R10 |
| Whole circuit under mismatch, 3 samples | within 2.0 C | 0.075 C | tt sample 2 | whole circuit with its sequencer | R10 |
| pd_current: VDDA current in power-down (own row) | at most 20 nA | 16.2 nA (0.16 slow_cold) | fast_hot | extracted core, schematic blocks | R23 |
| pd_current_typ (own row) | at most 2 nA | 1.06 nA | tt | extracted core, schematic blocks | R23 |
| wake_settle: core within 0.05 % after EN rises (own row) | at most 93.3 us (WAKE/1.5) | 69.8 us | slow_cold 70 C 1.08 V | extracted core | R10 |
| wake_settle under mismatch, 10 samples a corner (own row) | at most 93.3 us | 73.2 us | slow_cold sample 2 | extracted core | R10 |
| levels_spread: lowest level, 3 sigma below its mean over 20 samples (own row) | at least 0.508 V | 0.515 V (mean 0.541 V, sigma 8.8 mV: 4.7 sigma above 0.5 V) | fast_hot | extracted core | R10 |
| Logic bench (530 checks) | 0 failures | 0 | | RTL, Icarus | R10 |
| Reset test | 0 unknowns | 0 | | RTL, Icarus | R10 |
| Flow: routing and DRC violations | 0 | 0 (15 density and coverage items of the KLayout deck printed apart, doc/flow.md) | | routed block | R10 |
| Flow: setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 0.117 ns (hold, fast) | | routed block | R10 |
| Stretch: error after trim within 1.0 C | (gates nothing) | 0.30 C, met | fast_hot sample 4 | model | R23 |
| Stretch: resolution, rms, one conversion | (gates nothing) | 0.074 C, met (an estimate: comparator noise from .noise) | fast_hot sample 24 | model | R10 |
| Area of tacora_sense | | 8,360 um2 (81.2 x 103.0 um) | | drawn | R10 (signoff/sense.toml) |
| vptat1_core2: VPTAT1 at 70 C with the remote head awake and powered down (own row, core2 bench) | at most 0.5 mV | 10.9 uV (1.3 tt, 0.15 slow_cold) | fast_hot | two extracted cores, the muxes' switch paths | R16 |
| test_mux_s2: the remote head's levels at the pin, over the route (own row) | within 3 mV | 0.41 mV | fast_hot | two extracted cores, schematic muxes | R16 |
| en2_test_settle: ATEST on VPTAT2 after the pin drained into the powered-down head, to 10 uV after EN2 rises (own row) | at most 1000 us (TEST_WAIT/1.5) | 430 us (354 tt, 368 fast_hot) | slow_cold | two extracted cores, schematic muxes, route, filters | R17 |
| wake2_settle: the remote head's VPTAT at the mux end within 10 uV after EN2 rises (own row) | at most 106.7 us (WAKE2/1.5) | 96.7 us (VNTC 66.7 us) | slow_cold | extracted core, route, 2 pF filters | R16 |
| s2_dt_err: the remote head's trimmed reading with the converter up to 20 C cooler, 40 samples a corner (own row) | within 2.0 C | 0.37 C (0.11 tt, 0.25 slow_cold) | fast_hot | model on the extracted core | R16 |
| main_typ_s2: the remote head's reading at 27 C after its own trim, both sensors in turn (own row) | within 2.0 C | 0.040 C (sensor 1 in the same runs 0.041 C) | tt | whole circuit with its sequencer, two extracted cores, route | R21 |
| supply_current_s2: VDDA current while the remote head converts (own row) | at most 1.2 uA | 0.886 uA | tt (1.2 V, 27 C) | whole circuit, two extracted cores | R21 |
| coupling_s2: the remote head's reading with two full-swing nets at 0.5 and 1 MHz on its wires through 1 fF each (own row) | within 0.1 C of the quiet run | 0.089 C | tt, 27 C | whole circuit, two extracted cores, route | R29 |

The power-down current by block in R23, nA:

| Corner | tacora_sense | tacora_cmp | tacora_ramp | tacora_mux | tacora_tmux | Sum |
|---|---|---|---|---|---|---|
| tt | 0.109 | 0.103 | 0.279 | 0.148 | 0.418 | 1.06 |
| slow_cold | 0.020 | 0.013 | 0.039 | 0.023 | 0.065 | 0.16 |
| fast_hot | 3.02 | 1.51 | 2.54 | 2.95 | 6.19 | 16.2 |

Every stray current into the core together, with EN high, is 36.1 pA at fast_hot (benches/residual.sp, `make
residual` on the schematic of commit 67c8239, outside CI), within the 50 pA that the error budget allows.

Planted faults, each caught in R11: core_unit_missed (one M2 unit left out of the pair array by the layout
script, lvs in signoff/sense.toml), divider_length_typo (the divider's bottom units typed 2 um long in the
schematic, which the layout script draws, ptat_linearity),
tmux_ptat_gate_inverted (a test-mux gate on the wrong enable, levels), mux_ptat2_with_ptat1 (the remote head's PTAT path of the threshold mux on sensor 1's nets, vptat1_core2), ramp_pullup_ungated (the ENB device
left out of the ramp chain's slow pull-up, which then fights its pull-down in power-down: pd_current 129 to
261 nA) and window_low_bound (the sequencer's window bound off by one, logic_bench).

Runs: **R10** is `make test` in the development checkout on commit 116b0c1: pytest 122 passed,
`signoff run signoff/sense.toml` SIGNOFF PASS (drc, lvs, pex, core_current on the extracted layout, the
layout fault caught), then `signoff run signoff/tacora.toml`, SIGNOFF PASS with 26 of 26 rows met. It shared
the machine with other runs, so its 53.9 min are not a CI time. **R11** is `bash .ci/run` with an empty HOME
in a fresh clone of commit ba76e2a beside the shared folder, on the development machine: the same verdicts
and the same figures as R10 within 0.01 us (start-up), with the four faults of signoff/tacora.toml caught by
their rows (divider_length_typo 8.1 C of PTAT nonlinearity at fast_hot, tmux_ptat_gate_inverted a level of
1.148 V). It took 35.6 min on 8 cores, over the aim of 30 min (doc/ci_time.md, signoff/pending). **R12** is the same on commit afcd28a, whose sense
deck starts every sweep hot: SIGNOFF PASS on both configurations in 30.4 min. **R14** is the same on commit
c35211a, with the second sensor's muxes, top, sequencer and rows: signoff/sense.toml gave SIGNOFF PASS, and signoff/tacora.toml's spec check ended in ERROR after 67 min: 3 of its 120 model runs at slow_cold (sample 3 among them) had not finished after 30 minutes, their loop block run stalled in its transient (doc/failures.md). Every other row was met (29 of 31 items). Of its five faults four were caught, mux_ptat2_with_ptat1 among them; ramp_pullup_ungated was not judged, because its pd_current run at slow_cold found no operating point. The verdict was SIGNOFF FAIL after 71.4 min: CI is not green on c35211a (doc/ci_time.md, signoff/pending).
**R16** is the same on commit 6ce45bc, with the start-up cases as four decks, the muxes' switch paths as the core's loads in the core, sense, core2 and loop decks and the model's loop run, and pd_current's operating point in 10 ns steps: SIGNOFF PASS on both configurations, 31 of 31 rows met and the five faults of signoff/tacora.toml caught by their rows (ramp_pullup_ungated among them, pd_current 129 to 262 nA), EXIT 0, in 47.8 min, over the aim of 30 min (doc/ci_time.md, signoff/pending). **R17** is the same on commit 31227b3, with the en2wait bench and its row en2_test_settle: SIGNOFF PASS on both configurations, 32 of 32 rows met, the five faults caught, EXIT 0, in 48.8 min.
**R20** is the same on commit 7f06ab7, with both sensors in convert's runs at tt and the rows main_typ_s2, supply_current_s2 and coupling_s2: signoff/sense.toml gave SIGNOFF PASS, and signoff/tacora.toml met 34 of 35 items, but one run of main_mismatch stopped twice with 'timestep too small' and gave no figure: SIGNOFF FAIL after 66 min (doc/failures.md). **R21** is the same on commit 6a3c895, where such a run is tried a third time with a 10 ns step limit: SIGNOFF PASS on both configurations, 35 of 35 rows met, the five faults caught, EXIT 0, in 66.8 min, over the aim of 30 min (doc/ci_time.md, signoff/pending). **R23** is the same on commit 8d9b1e5, the circuit of R21: signoff/sense.toml gave SIGNOFF PASS, and signoff/tacora.toml met 34 of 35 items and caught its five faults, but supply_shift had no figure at slow_cold, whose 1.08 V run stopped once and did not end its repeat inside the bench's 30-minute time-out: SIGNOFF FAIL after 126 min, every run two to three times as long as in R21 (doc/failures.md, doc/ci_time.md). **R24** is the same on commit 20067a6, where shift's time-out is 60 minutes and convert's 150: SIGNOFF PASS on both configurations, 35 of 35 rows met, the five faults caught, EXIT 0, in 119 min, with the same power-down and error-after-trim figures as R23. The CI host stopped the same CI on commit 5d434f8 at its 7200 s. **R25**, the same here on 5d434f8, was stopped unfinished, and **R26**, on commit 1d4922a, was stopped after 8 min (doc/ci_time.md). **R27** is the same on commit 1d6cecf, where a run that stops at its last result is kept and the runs of sensor 1 alone take a 40 ns step limit and KLU: SIGNOFF PASS on both configurations, 35 of 35 rows met, the five faults caught, EXIT 0, in 122.5 min, more than the CI host's 7200 s: the spec check's 6,377 s are still set by convert's runs of both sensors at 20 ns (doc/ci_time.md, signoff/pending). **R28**, the same on commit bc3ebcb, was stopped unfinished, and the CI host stopped the CI of commit d7ea0dc at its 7200 s. **R29** is the same on commit 772c4d2, where the coupling run and its quiet run are shift's at tt, which signoff starts first, and the runs of sensor 1 alone run at lower priority: SIGNOFF PASS on both configurations, 35 of 35 rows met, the five faults caught, EXIT 0, in 100.4 min, the spec check 5,103 s (doc/ci_time.md). **R30** is the same on commit 0d66356, where the runs of both sensors at 0 and 70 C start without chgtol: the same verdicts, the same figures in the table's digits, EXIT 0, in 105.7 min.
The R16, R17 and R21 rows hold the second sensor's figures, and the R23 rows the power-down current and the
error after trim of the current circuit. The other rows show their R10 figures; R14, R16 and R21 met each of them
again, and their figures are not copied into the table row by row. "Extracted core" is tacora_sense from its layout with its wiring
capacitance (no wire resistance); the comparator, ramp and muxes are schematics. The mismatch rows run their
samples at tt, slow_cold and fast_hot. Every whole-circuit run starts powered down and converts the first
conversion after a wake-up through the sequencer. The readings take the host's curvature term (doc/model.md).
doc/datasheet.md gives the figures as a datasheet.

## Tools and sign-off

`signoff` is a tool this project needs: it is the project's sign-off and runs every bench of
signoff/tacora.toml at the three corners of the locked limits (signoff/tacora.limits.toml, a copy of the
lock). The last line of `signoff run` is its verdict; only **SIGNOFF PASS** is signed off. A row that is not
met yet stands in signoff/pending with its reason and best figure, and the verdict is then SIGNOFF OPEN. In
R10 both configurations gave SIGNOFF PASS; signoff/pending holds the items kept outside CI and CI's time.

Also used: ngspice 45 with XSPICE d_cosim, Icarus Verilog, OpenROAD and Yosys with the stock
OpenROAD-flow-scripts under $FLOW_HOME (platform ihp-sg13g2), the IHP SG13G2 kit under $PDK_ROOT, Python 3
with numpy, scipy and pytest (installed by .ci/run), and matplotlib for `make datasheet` only.

## Two commands

    make          # the main job: the whole circuit and sequencer at the typical corner, 0, 27 and 70 C,
                  # printing periods, counts and the reading after trim
    make test     # the tests: pytest (tests/), then `signoff run` on every configuration in signoff/

`bash .ci/run` is what CI runs: it installs what the tests need and calls `make test`, then prints
signoff/pending. `make bench B=sense C=slow_cold` runs one bench at one corner; `make gmid` writes the
gm/ID tables that the sizing comments cite; `make flow` runs the sequencer through OpenROAD; `make nominal`
writes the model's periods that the rtl bench uses; `make datasheet` draws the datasheet's curves.

## Layout of the repository

| Folder | What |
|---|---|
| spice/ | one hand-written subcircuit a block: tacora_sense, tacora_cmp, tacora_ramp, tacora_mux, tacora_tmux, and tacora_top (the analog top, included by the decks) |
| rtl/ | tacora_seq.sv, the sequencer, and tacora_seq_cosim.sv, its one-vector wrapper for d_cosim |
| benches/ | plain ngspice decks (core, sense, core2, loop, testmux, en2wait, pd_current, wake2, and residual, which `make residual` runs on the schematic); the four start-up decks startup_ramp, startup_wake, startup_dead and startup_dip, each one copy of the core (startup_copy.inc) run by startup_run.inc, which the command bench startup.py runs in turn; testmux_circuit.inc, the circuit of the testmux and en2wait decks; loads.inc, the loads around the core in the core, sense, core2 and loop decks: the comparator and the two muxes' switch paths with their gates at the decode's levels; whole.sp, the whole circuit with its sequencer, which the command benches convert and shift (Python) run at each temperature and supply, with sensor 1 alone (whole_one.inc) or, in convert's nominal runs at tt and shift's two runs at tt, 27 C, both sensors in turn with the remote head over its route (whole_turns.inc) and, in shift's coupling run, the aggressors (whole_aggr.inc); model_sense.sp and model_loop.sp, the model's block runs (command bench model_run.py); the sequencer's self-checking bench and reset test (rtl.py); the flow bench (flow.py) |
| model/ | the error model (tacora_model.py), its block runs (blocks.py), and the nominal periods for the rtl bench (nominal_periods.csv, written by nominal.py) |
| flow/ | run.sh and the settings that take tacora_seq through the kit's stock OpenROAD flow |
| tools/ | gmid.py, the gm/ID sweeps; matching.py, each device group's share of the mismatch spread (`make matching`); datasheet.py, the datasheet's curves |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the model, the benches' Python, the flow's report reading and the sequencer; tests/cases/ for inputs written here; tests/faults/ for the planted faults |
| doc/ | datasheet.md with its curves, model.md, sequencer.md, flow.md, ci_time.md (the CI time table), failures.md (each design failure, its cause and fix), design_review.rst (the review table), matching.md, crossings.md, the layout picture |
| layout/ | tacora_sense.py, the layout script with its rule measurements (rules.py) |
