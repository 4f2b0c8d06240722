# Tacora

Tacora is a resistorless on-die temperature sensor for an optical-link transceiver on IHP SG13G2, built from
sg13_lv devices for a 1.08 to 1.32 V supply over 0 to 70 C. A self-biased MOS core makes a quasi-constant
current with no resistor; a MOS divider at constant inversion level turns it into a PTAT level and a
strong-inversion diode stack into an NTC level. One 2 pF ramp, a comparator and a threshold mux turn each
level into a period, and a SystemVerilog sequencer counts 4 MHz clocks over the PTAT and NTC periods. The
host computes mu = a*N_P/(N_N + a*N_P), in which current and capacitance cancel, and trims it at two points.
Its analog blocks are meant to draw at most 1.2 uA while converting.

Every block is transistors, the sequencer runs inside ngspice through d_cosim, and CI judges it with
`signoff`. A Python model of errors and noise (doc/model.md) takes its parameters from block runs at each
corner and mismatch sample, and the sequencer goes through the kit's OpenROAD flow (doc/flow.md).
tacora_sense is drawn by layout/tacora_sense.py (`make layout`) and signed off alone in signoff/sense.toml: drc, lvs and pex pass and core_current is met on its extracted netlist (35,138 um2,
41.6 to 48.2 nA, `signoff run signoff/sense.toml`). signoff/tacora.toml takes the same layout, so every bench
of the whole circuit runs on the extracted core.

## Block diagram

```
            +--------------------------- tacora_sense ---------------------------------+
 VDDA ----->| Oguey core: M1/M2 pair (K=16), M4 triode resistor, M3 auxiliary diode,    |
            | start-up (injects, pulls mirror gate and cascode bias low, timed release) |
            | cascoded PMOS mirror bank --> PTAT divider (3 M5 / 11 M6)  --> VPTAT      |
            |                           --> NTC stack (64 short units, 2I) --> VNTC     |
            |                           --> VRAMP (I/2), ICMP (I), ITST (I, cut by TEN) |
            +---------------------------------------------------------------------------+
      VPTAT, VNTC --> tacora_mux (SEL) --> VTH --> tacora_cmp INN
      VRAMP (I/2 into 2 pF) ------------------------> tacora_cmp INP --> CMPO
      CMPO --> tacora_ramp: gate delay, reset switch, TICK buffer --> TICK --> tacora_seq
      VPTAT, VNTC, ITST --> tacora_tmux (TEN, TSEL1:0) --> ATEST pin (10 pF, 10 Gohm)
 VDDD -----> tacora_seq (rtl/, SystemVerilog): 4 MHz clock, PERIODS ticks a phase, drives SEL
```

## Signal interface (tacora_top)

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | 1.08..1.32 V | analog supply |
| VDDD | supply | = VDDA | supply of the two interface cells (kit sg13g2_buf_1) |
| VSS | ground | | |
| SEL | in | VDDD | phase select from the sequencer: 0 PTAT, 1 NTC |
| TICK | out | VDDD | one pulse (0.4..0.9 us) at the end of each ramp |
| TEN | in | VDDA | test enable pin: puts a source on ATEST |
| TSEL1:0 | in | VDDA | 00 PTAT, 01 NTC, 10 test current ITST, 11 none |
| ATEST | analog out | | test pin, for a 10 pF, 10 Gohm tester load |

The sequencer `tacora_seq` (rtl/) has clk, rst_n, tick, ten, tsel[1:0] in and sel_ntc, n_ptat[15:0],
n_ntc[15:0], valid, stall, ovf out.

## Results

| Row (specification) | Limit | Figure, worst | Where | Netlist | Run |
|---|---|---|---|---|---|
| Core current | 25 to 100 nA | 41.6 to 48.2 nA | slow_cold 0 C 1.08 V | extracted core | R4 |
| Core start-up, t95 | at most 100 us | 43.6 us (24.8 to 43.6 over the ramp, dead-core, dead-core-with-SN-high and supply-dip runs) | slow_cold 70 C | extracted core | R4 |
| PTAT linearity | within 0.5 C | 0.27 C | tt | extracted core | R4 |
| Levels, PTAT and NTC | 0.5 to 0.8 V | 0.538 to 0.727 V | fast_hot / slow_cold | extracted core | R4 |
| Supply sensitivity, 1.08 to 1.32 V at 27 C | under 1.0 C | 0.18 C | tt | whole circuit, extracted core; the slope that turns it into C is the model's | R6 |
| Test mux, pin against node | within 3 mV | 0.44 mV | fast_hot | extracted core, schematic muxes | R4 |
| Error after trim, 40 samples at each corner | within 2.0 C | 0.52 C (0.22 to 0.52 over 120 samples) | slow_cold sample 24 | model on the extracted core | R4 |
| Supply current while converting | at most 1.2 uA | 0.519 uA | tt (1.2 V, 27 C) | whole circuit, extracted core | R4 |
| main_typ: reading at 27 C after two-point trim | within 2.0 C | 0.36 C | tt | whole circuit with its sequencer | R4 |
| main_corners: the same at every corner | within 2.0 C | 0.45 C | slow_cold | whole circuit with its sequencer | R4 |
| Model agreement at 0, 27 and 70 C | within 0.5 C | 0.17 C (0.06 tt, 0.10 slow_cold) | fast_hot | model against whole circuit | R4 |
| Core loop phase margin | at least 45 deg | 180 deg (loop gain below 1 at every frequency) | every corner | extracted core | R4 |
| Core current under mismatch, 10 samples | 25 to 100 nA | 42.4 to 50.4 nA | tt | extracted core | R4 |
| Start-up under mismatch, 4 samples | at most 100 us | 35.1 us | tt | extracted core | R4 |
| PTAT linearity under mismatch, 10 samples | within 0.5 C | 0.31 C | tt | extracted core | R4 |
| Levels under mismatch, 10 samples | 0.5 to 0.8 V | 0.540 to 0.725 V | tt | extracted core | R4 |
| PTAT linearity under mismatch, 10 samples (own row) | within 0.5 C | 0.34 C | slow_cold, fast_hot | extracted core | R4 |
| Levels under mismatch, 10 samples (own row) | 0.5 to 0.8 V | 0.529 to 0.745 V | fast_hot / slow_cold | extracted core | R4 |
| Whole circuit under mismatch, 3 samples | within 2.0 C | 0.37 C | tt | whole circuit with its sequencer | R4 |
| Logic bench (217 checks) | 0 failures | 0 | | RTL, Icarus | R4 |
| Reset test | 0 unknowns | 0 | | RTL, Icarus | R4 |
| Flow: routing and DRC violations | 0 | 0 (15 density and coverage items of the KLayout deck printed apart, doc/flow.md) | | routed block | R4 |
| Flow: setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 0.114 ns (hold, fast) | | routed block | R4 |
| Stretch: error after trim within 1.0 C | (gates nothing) | 0.52 C, met | slow_cold sample 24 | model | R4 |
| Stretch: resolution, rms, one conversion | (gates nothing) | 0.076 C, met (an estimate: comparator noise from .noise) | fast_hot sample 26 | model | R4 |
| Area of tacora_sense | | 35,138 um2 (313.6 x 112.1 um) | | drawn | R4 (signoff/sense.toml) |

Planted faults, each caught in R4: core_unit_missed (layout script, lvs in signoff/sense.toml),
divider_length_typo (the divider's bottom units typed 2 um long in schematic and layout, ptat_linearity),
tmux_ptat_gate_inverted (a test-mux gate on the wrong enable, levels) and window_low_bound (the sequencer's
window bound off by one, logic_bench).

Runs: **R4** is `bash .ci/run` with an empty HOME in a fresh clone of commit 99c4d03 beside the shared
folder, on the development machine (27.8 min on 8 cores): pytest 106 passed, `signoff run signoff/sense.toml`
SIGNOFF PASS (drc, lvs, pex, core_current on the extracted layout, the layout fault caught), then `signoff run
signoff/tacora.toml`, SIGNOFF PASS with every row met and the three faults caught. R5, the same on commit
16be11b, gave the same verdicts and figures but took 30.7 min. The shift bench then took the model's dmu/dT
at its corner in place of two more whole-circuit conversions (they had agreed within 0.21 %), and **R6**, the
same on commit 2ddc959, took 25.6 min with the same verdicts and figures (shift 0.18 C). "Extracted core" is
tacora_sense from its layout with its wiring capacitance (no wire resistance); the comparator, ramp and muxes
are schematics. The locked mismatch rows run their samples at the typical corner; the two own rows hold the
sense rows under mismatch at slow_cold and fast_hot. doc/datasheet.md gives the figures as a datasheet.

## Tools and sign-off

`signoff` is a tool this project needs: it is the project's sign-off and runs every bench of
signoff/tacora.toml at the three corners of the locked limits (signoff/tacora.limits.toml, a copy of the
lock). The last line of `signoff run` is its verdict; only **SIGNOFF PASS** is signed off. A row that is not
met yet stands in signoff/pending with its reason and best figure, and the verdict is then SIGNOFF OPEN. In
R4 and R6 both configurations gave SIGNOFF PASS; signoff/pending holds only items kept outside CI.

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
| benches/ | plain ngspice decks (core, startup, sense, loop, testmux); whole.sp, the whole circuit with its sequencer, which the command benches convert and shift (Python) run at each temperature and supply; model_sense.sp and model_loop.sp, the model's block runs (command bench model_run.py); the sequencer's self-checking bench and reset test (rtl.py); the flow bench (flow.py) |
| model/ | the error model (tacora_model.py), its block runs (blocks.py), and the nominal periods for the rtl bench (nominal_periods.csv, written by nominal.py) |
| flow/ | run.sh and the settings that take tacora_seq through the kit's stock OpenROAD flow |
| tools/ | gmid.py, the gm/ID sweeps; matching.py, each device group's share of the mismatch spread (`make matching`); datasheet.py, the datasheet's curves |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the model, the benches' Python, the flow's report reading and the sequencer; tests/cases/ for inputs written here; tests/faults/ for the planted faults |
| doc/ | datasheet.md with its curves, model.md, sequencer.md, flow.md, failures.md (each design failure, its cause and fix), design_review.rst (the review table), matching.md, crossings.md, the layout picture |
| layout/ | tacora_sense.py, the layout script with its rule measurements (rules.py) |
