# Tacora datasheet

Tacora is a resistorless on-die temperature sensor for IHP SG13G2, built from sg13_lv devices for a 1.08 to
1.32 V supply over 0 to 70 C. A self-biased MOS core makes a quasi-constant current with no resistor. A MOS
divider at constant inversion level turns it into a PTAT level, and a strong-inversion diode stack into an
NTC level. One 2 pF ramp, a comparator and a threshold mux turn each level into a period, and the sequencer
counts 4 MHz clocks over 64 periods of each level. The host forms a ratio in which the current and the
capacitance cancel, and trims it at two temperatures.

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
 VDDD -----> tacora_seq: 4 MHz clock, 64 ticks a phase, SEL, counts N_P and N_N
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply |
| VDDD | supply | = VDDA | the sequencer and the two interface cells |
| VSS | ground | | |
| clk | in | VDDD | 4 MHz conversion clock |
| rst_n | in | VDDD | reset, active low, asynchronous assertion, released on clk |
| TEN | in | VDDA and VDDD | test enable: puts a source on ATEST |
| TSEL1:0 | in | VDDA and VDDD | 00 PTAT, 01 NTC, 10 test current ITST, 11 none |
| ATEST | analog out | | test pin, for a 10 pF, 10 Gohm tester load |
| n_ptat[15:0] | out | VDDD | clocks over 64 PTAT periods |
| n_ntc[15:0] | out | VDDD | clocks over 64 NTC periods |
| valid | out | VDDD | n_ptat and n_ntc hold one PTAT span and the NTC span directly after it |
| stall | out | VDDD | no tick for 4,096 clocks |
| ovf | out | VDDD | a span saturated since reset (sticky) |

SEL and TICK run between the analog top and the sequencer inside the macro. The sequencer's behaviour on a
test-pin change, a period outside its window, a stall and a saturated span is in doc/sequencer.md.

## Reading and trim

The host reads n_ptat and n_ntc when valid is high and forms

    mu = a n_ptat / (n_ntc + a n_ptat),    a = 0.13

a is a fixed constant of the product, chosen at the typical corner so that VNTC + a VPTAT is flattest over
0 to 70 C. The host trims each part at two temperatures, nominally 0 and 70 C:

1. At T_1, read mu_1. At T_2, read mu_2.
2. Store A = (T_2 - T_1) / (mu_2 - mu_1) and B = T_1 - A mu_1.
3. Each later reading is T = A mu + B.

The test pin lets a tester read VPTAT and VNTC directly, in the same insertion, for screening.

## Electrical characteristics

VDDA = 1.08 to 1.32 V, 0 to 70 C, over the corners tt, slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V,
70 C) unless noted. Netlist: *extracted* is tacora_sense from its layout with the other blocks as schematics,
*whole circuit* adds the sequencer in ngspice through d_cosim, and *model* is the error model (doc/model.md)
on block runs of the extracted core. The runs are listed below the table.

| Parameter | Condition | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Supply current, analog | converting, tt, 1.2 V, 27 C | | 0.519 | | uA | whole circuit | R4 |
| Core current | every corner, 0 to 70 C, both supply ends | 41.6 | | 48.2 | nA | extracted | R4 |
| Core start-up, t95 | after a 10 us supply ramp, dead core, supply dip | | | 43.6 | us | extracted | R4 |
| VPTAT | 0 to 70 C | 0.538 | 0.605 | 0.700 | V | extracted | D1 |
| VNTC | 0 to 70 C | 0.545 | 0.641 | 0.727 | V | extracted | D1 |
| Levels, both | 0 to 70 C, every corner | 0.538 | | 0.727 | V | extracted | R4 |
| PTAT linearity | 0 to 70 C, from the line through 0 and 70 C | | | 0.27 | C | extracted | R4 |
| Reading shift, 1.08 to 1.32 V | 27 C | | | 0.18 | C | whole circuit, the model's slope | R6 |
| Error after two-point trim | 0 to 70 C, 40 mismatch samples a corner | | | 0.52 | C | model | R4 |
| Error after two-point trim | 27 C, trimmed at 0 and 70 C | | 0.36 | 0.45 | C | whole circuit | R4 |
| Model against transistors | 0, 27 and 70 C | | 0.06 | 0.17 | C | model, whole circuit | R4 |
| Resolution, one conversion, rms | 40 mismatch samples a corner (estimate) | | 0.07 | 0.076 | C | model | R4 |
| Test pin against the internal node | TEN high, 10 pF and 10 Gohm | | | 0.44 | mV | extracted | R4 |
| Period | 27 C, PTAT and NTC | 47.2, 44.9 | 54.7, 57.9 | 63.0, 74.1 | us | model | D1 |
| Conversion time | 2 x 65 periods, tt, 27 C | | 7.3 | 9.0 | ms | model | D1 |
| Energy a conversion, analog | tt, 1.2 V, 27 C | | 4.6 | | nJ | whole circuit and model | R4, D1 |

- The resolution is an estimate: ngspice's transient is noiseless, and the comparator's noise comes from
  .noise at 27 C (doc/model.md). The threshold's own noise is not included.
- Typical figures are at tt and 27 C, minimum and maximum over the three corners unless a condition
  says otherwise. The periods' minimum is fast_hot and their maximum slow_cold; the conversion time's
  maximum is slow_cold at 0 C.
- The energy is the analog supply current times the supply and the conversion time. The sequencer's
  energy is not estimated.

## Area

| Block | Area | Source |
|---|---|---|
| tacora_sense | 35,138 um2 (313.6 x 112.1 um) | drawn, `signoff run signoff/sense.toml` (R4) |
| tacora_cmp, tacora_ramp, tacora_mux, tacora_tmux | about 4,000 um2 | estimated: the two MIM capacitors take 1,432 um2 and about 100 small devices the rest; not drawn |
| tacora_seq | 36,418 um2 block (190.8 x 190.8 um), 14,307 um2 of cells | the kit's OpenROAD flow, run F2 (doc/flow.md) |
| Total | about 76,000 um2 | estimated |

## Curves

VPTAT and VNTC against temperature at the three corners (model's sense run, extracted core, run D1). The
grey band is the comparator's input range.

![levels](datasheet_levels.png)

Error after two-point trim against temperature, 40 mismatch samples at each corner (model, run D1).

![error after trim](datasheet_trim_error.png)

Analog supply current over one conversion of the whole circuit, tt, 1.2 V, 27 C, with PERIODS = 4 (run D1).
The spikes are the ramp's resets.

![supply current](datasheet_supply_current.png)

Layout of tacora_sense (`make layout`).

![tacora_sense layout](tacora_sense_layout.png)

## Runs

- **R4**, **R6**: `bash .ci/run` with an empty HOME in a fresh clone of commits 99c4d03 and 2ddc959 (README, Results).
- **D1**: the steps of `make datasheet`: the model at the three corners with no mismatch and the convert
  bench at tt, on commit 40231ed, and the model's 40 samples a corner on commit 968c24b, whose model and
  block decks are the same. `python3 tools/datasheet.py build/datasheet doc` drew the curves.
- **F2**: the flow bench on commit 251dfe8 (doc/flow.md).
