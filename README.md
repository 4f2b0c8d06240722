# Tacora

Tacora is a resistorless on-die temperature sensor for an optical-link transceiver on IHP SG13G2, built from
sg13_lv devices for a 1.08 to 1.32 V supply over 0 to 70 C. A self-biased MOS core makes a quasi-constant
current with no resistor; a MOS divider at constant inversion level turns it into a PTAT level and a
strong-inversion diode stack into an NTC level. One 2 pF ramp, a comparator and a threshold mux turn each
level into a period, and a SystemVerilog sequencer counts 4 MHz clocks over the PTAT and NTC periods. The
host computes mu = a*N_P/(N_N + a*N_P), in which current and capacitance cancel, and trims it at two points.
Its analog blocks are meant to draw at most 1.2 uA while converting.

This is the first cut (issue: whole circuit, first cut): every block is transistors at schematic level, the
sequencer runs inside ngspice through d_cosim, and CI judges it with `signoff`. Nothing is drawn yet.

## Block diagram

```
            +--------------------------- tacora_sense ---------------------------------+
 VDDA ----->| Oguey core: M1/M2 pair (K=16), M4 triode resistor, M3 auxiliary diode,    |
            | start-up (injects, pulls mirror gate and cascode bias low, timed release) |
            | cascoded PMOS mirror bank --> PTAT divider (M5 / 10 x M6)  --> VPTAT      |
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

RESULTS_TABLE

## Tools and sign-off

`signoff` is a tool this project needs: it is the project's sign-off and runs every bench of
signoff/tacora.toml at the three corners of the locked limits (signoff/tacora.limits.toml, a copy of the
lock). The last line of `signoff run` is its verdict; only **SIGNOFF PASS** is signed off. Until then the
verdict is SIGNOFF OPEN, and signoff/pending lists every row that is not met yet, and every part not built
yet, each with its reason and best figure.

Also used: ngspice 45 with XSPICE d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT, Python 3
with numpy, scipy and pytest (installed by .ci/run).

## Two commands

    make          # the main job: the whole circuit and sequencer at the typical corner, 0, 27 and 70 C,
                  # printing periods, counts and the reading after trim
    make test     # the tests: pytest (tests/), then `signoff run` on every configuration in signoff/

`bash .ci/run` is what CI runs: it installs what the tests need and calls `make test`, then prints
signoff/pending. `make bench B=sense C=slow_cold` runs one bench at one corner; `make gmid` writes the
gm/ID tables that the sizing comments cite.

## Layout of the repository

| Folder | What |
|---|---|
| spice/ | one hand-written subcircuit a block: tacora_sense, tacora_cmp, tacora_ramp, tacora_mux, tacora_tmux, and tacora_top (the analog top, included by the decks) |
| rtl/ | tacora_seq.sv, the sequencer, and tacora_seq_cosim.sv, its one-vector wrapper for d_cosim |
| benches/ | plain ngspice decks (core, startup, sense, loop, testmux) and the command benches convert and shift (Python) |
| tools/ | gmid.py, the gm/ID sweeps |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the benches' Python and of the sequencer; tests/cases/ for inputs written here |
| docs/ | failures.md (each design failure, its cause and fix) and review.md (the review's findings and what shows each) |
