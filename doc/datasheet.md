# Tacora datasheet

Tacora is a resistorless on-die temperature sensor for IHP SG13G2, built from sg13_lv devices for a 1.08 to
1.32 V supply over 0 to 70 C. A self-biased MOS core makes a quasi-constant current with no resistor. A MOS
divider at constant inversion level turns it into a PTAT level, and a strong-inversion diode stack into an
NTC level. One 2 pF ramp, a comparator and a threshold mux turn each level into a period, and the sequencer
counts 4 MHz clocks over 64 periods of each level. The host forms a ratio in which the current and the
capacitance cancel, trims it at two temperatures and takes out the remaining bow with a fixed curvature
term. Between readings the host can power the analog blocks down through the sequencer's en input.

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
 VDDD -----> tacora_seq: 4 MHz clock, 64 ticks a phase, SEL and EN, counts N_P and N_N
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply |
| VDDD | supply | = VDDA | the sequencer and the two interface cells |
| VSS | ground | | |
| clk | in | VDDD | 4 MHz conversion clock |
| rst_n | in | VDDD | reset, active low, asynchronous assertion, released on clk |
| en | in | VDDD | power enable, high = on, asynchronous; low powers every analog block down |
| TEN | in | VDDA and VDDD | test enable: puts a source on ATEST |
| TSEL1:0 | in | VDDA and VDDD | 00 PTAT, 01 NTC, 10 test current ITST, 11 none |
| ATEST | analog out | | test pin, for a 10 pF, 10 Gohm tester load |
| n_ptat[15:0] | out | VDDD | clocks over 64 PTAT periods |
| n_ntc[15:0] | out | VDDD | clocks over 64 NTC periods |
| valid | out | VDDD | n_ptat and n_ntc hold one PTAT span and the NTC span directly after it |
| stall | out | VDDD | no tick for 4,096 clocks |
| ovf | out | VDDD | a span saturated since reset (sticky) |
| sensors[1:0] | in | VDDD | the host's choice: 01 sensor 1, 10 the remote head, 11 the two in turn (00 as 01) |
| sensor | out | VDDD | the sensor whose counts n_ptat and n_ntc hold: 0 sensor 1, 1 the remote head |
| TSEL2 | in | VDDA and VDDD | test mux sensor: 0 sensor 1, 1 the remote head |
| EN2 | out | VDDA | enable of the remote head |
| VPTAT2, VNTC2, ITST2 | analog in | | the remote head's levels and test current, over the route below |

SEL, EN and TICK run between the analog top and the sequencer inside the macro. The sequencer's behaviour on a
test-pin change, a period outside its window, a stall and a saturated span is in doc/sequencer.md.

## Reading and trim

The host reads n_ptat and n_ntc when valid is high and forms

    mu = a n_ptat / (n_ntc + a n_ptat),    a = 0.13

a is a fixed constant of the product, chosen at the typical corner so that VNTC + a VPTAT is flattest over
0 to 70 C. The host trims each part at two temperatures, T_1 = 0 C and T_2 = 70 C:

1. At T_1, read mu_1. At T_2, read mu_2.
2. Store A = (T_2 - T_1) / (mu_2 - mu_1) and B = T_1 - A mu_1.
3. Each later reading is T1 = A mu + B, then T = T1 + k (T1 - T_1) (T1 - T_2), with k = -1.8e-4 /C.

The two-point line alone leaves a bow of a few tenths of a degree at mid-range, with the same sign at every
corner. The curvature term takes it out and leaves the trim points where they are. k is a fixed constant of
the product like a, fitted once at the typical corner for trim points at 0 and 70 C (doc/model.md).

The test pin lets a tester read VPTAT and VNTC directly, in the same insertion, for screening.

## Second sensor at the laser driver

A second tacora_sense, the same drawn cell, can sit beside the laser driver as its own hard macro. It has its
own core and enable; the ramp, comparator and sequencer are shared. Its EN takes Tacora's EN2, its TEN the same
TEN, and its VPTAT, VNTC and ITST go to VPTAT2, VNTC2 and ITST2. Its VRAMP and ICMP stay open.

Both phases of the remote head's conversion run on the ramp that core 1 charges, so its ratio still cancels
the ramp's current and capacitance. Each sensor has its own two-point trim (A, B) and the same a and k, and
both are trimmed in one insertion at the same temperatures.

With sensors = 11 the sequencer converts sensor 1 and the remote head in turn and tags each result on sensor.
Core 2 is woken at the start of the NTC phase of the sensor-1 conversion before its own, and is powered down
after its conversion. Its first tick is taken WAKE2 = 640 clocks (160 us) after EN2 rises. With TEN high and
TSEL2 on the remote head, core 2 stays awake, so the 10 pF pin never discharges into it; a change of TSEL2
aborts the phase and waits TEST_WAIT, as a change of TSEL does (doc/sequencer.md).

Every path of the threshold mux and of the test mux is a T-switch: two PMOS in series with the middle node held
while off, so a powered-down head, whose levels sit near VSS, leaks nothing out of sensor 1's selected level.

### The route

| Item | Specification |
|---|---|
| Length | 1 mm at most, between the remote head's pins and Tacora's VPTAT2, VNTC2 and ITST2 |
| Layer | Metal3, 0.4 um wide, one wire a net |
| Shield | VSS on Metal3 on both sides at minimum space, and VSS on Metal2 under and Metal4 over the whole run |
| Load | at most 0.25 pF to VSS and 0.5 kohm a wire (benches/route.inc models the bound as a pi) |
| Coupling | no switching net inside the shield; at most 1 fF from any full-swing net onto each wire. With 2 fF a wire (nets at 0.5 and 1 MHz) the remote head's reading moved 0.089 C (run R21) |
| Filters | 2 pF cap_cmim from VPTAT2 and from VNTC2 to VSS at Tacora's end, inside tacora_top |

## Power-down and wake-up

With en low the sequencer holds en_a, and so the analog top's EN, low. Every analog block is then off: the
core's mirror gate is held at VDDA and its gates and the start-up's sense node at VSS, the comparator's output
is held low, and the ramp's reset switch holds VRAMP at VSS. The sequencer stops counting, clears valid and
ignores TICK. n_ptat and n_ntc keep the last reading.

When en rises, en_a follows within two clocks and the core starts as from a supply ramp. The sequencer
waits WAKE = 560 clocks (140 us), or TEST_WAIT = 6,000 clocks where the test pin is enabled, and then runs a
whole conversion. The wait is 1.5 times the row's bound on the core's settling to 0.05 % of its current,
which keeps the first reading after a wake-up as good as a steady one. The first valid reading comes 7.77
to 7.83 ms after en_a rises at 27 C (rtl bench with the model's periods, R10).

The energy of one reading with power-down between readings, at tt, 1.2 V, 27 C, is the converting current
over the wait and the conversion, 0.532 uA x 1.2 V x 7.83 ms = 5.0 nJ, and the power-down current the rest
of the time (1.06 nA, 1.27 nW, run R23). This counts the core's start-up at the converting current, and leaves out the
sequencer's energy.

| Readings a second | Analog power, average | Duty |
|---|---|---|
| 1 | 6.3 nW | 0.78 % |
| 10 | 51 nW | 7.8 % |
| 100 | 0.50 uW | 78 % |
| continuous, about 130 | 0.64 uW | 100 % |

## Electrical characteristics

VDDA = 1.08 to 1.32 V, 0 to 70 C, over the corners tt, slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V,
70 C) unless noted. Netlist: *extracted* is tacora_sense from its layout with the other blocks as schematics,
*whole circuit* adds the sequencer in ngspice through d_cosim, and *model* is the error model (doc/model.md)
on block runs of the extracted core. The runs are listed below the table.

| Parameter | Condition | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Supply current, analog | converting, sensor 1 alone, tt, 1.2 V, 27 C | | 0.532 | | uA | whole circuit | R10 |
| Supply current, analog, power-down | en low | | 1.06 | 16.2 | nA | extracted core, schematic blocks | R23 |
| Core current | every corner, 0 to 70 C, both supply ends | 38.1 | | 47.9 | nA | extracted | R10 |
| Core start-up, t95 | after a 10 us supply ramp, a wake-up, a dead core, a supply dip | | | 44.1 | us | extracted | R10 |
| Core settling after a wake-up, to 0.05 % | every corner, 0 to 70 C, both supply ends | | 65 | 69.8 | us | extracted | R10 |
| Wake-up wait | en rising to the first counted tick | | 140 | | us | sequencer | |
| VPTAT | 0 to 70 C | 0.542 | 0.607 | 0.705 | V | extracted | D3 |
| VNTC | 0 to 70 C | 0.545 | 0.636 | 0.719 | V | extracted | D3 |
| Levels, both | 0 to 70 C, every corner | 0.542 | | 0.719 | V | extracted | R10 |
| Low end of the levels | VPTAT at fast, 0 C, 20 mismatch samples: mean, sigma, distance to 0.5 V | 4.7 sigma | 0.541, 8.8 mV | | V | extracted | R10 |
| PTAT linearity | 0 to 70 C, from the line through 0 and 70 C | | | 0.25 | C | extracted | R10 |
| Reading shift, 1.08 to 1.32 V | 27 C | | 0.17 | 0.18 | C | whole circuit, the model's trim | R10 |
| Error after trim and curvature term | 0 to 70 C, 40 mismatch samples a corner | | | 0.30 | C | model | R23 |
| Error after trim and curvature term | 27 C, trimmed at 0 and 70 C | | 0.042 | 0.18 | C | whole circuit | R10 |
| Model against transistors | 0, 27 and 70 C | | 0.10 | 0.18 | C | model, whole circuit | R10 |
| Resolution, one conversion, rms | 40 mismatch samples a corner (estimate) | | 0.07 | 0.074 | C | model | R10 |
| Test pin against the internal node | TEN high, 10 pF and 10 Gohm | | | 0.47 | mV | extracted | R10 |
| Period | 27 C, PTAT and NTC | 49.4, 46.1 | 57.8, 60.4 | 66.8, 78.0 | us | model | D3 |
| Conversion time | 2 x 65 periods, 27 C | 6.2 | 7.7 | 9.4 | ms | model | D3 |
| Energy a conversion, analog | tt, 1.2 V, 27 C, with the wake-up wait | | 5.0 | | nJ | whole circuit and model | R10, D3 |
| VPTAT1 shift, remote head awake to powered down | 70 C, every corner | | 1.3 | 10.9 | uV | two extracted cores | R16 |
| Remote head at the test pin against its level | TSEL2 high, over the route | | | 0.41 | mV | two extracted cores | R16 |
| Remote head's pin settling after a wake with the pin drained into it | TEN high, TSEL2:0 = 100, to 10 uV after EN2 rises | | 354 | 430 | us | two extracted cores, route, filters | R17 |
| Remote head's levels at the mux end, to 10 uV after EN2 rises | every corner | | 95.6 | 96.7 | us | extracted core, route, filters | R16 |
| Remote head's error after its trim, converter up to 20 C cooler | 40 mismatch samples a corner | | 0.11 | 0.37 | C | model | R16 |
| Remote head's error after its trim | 27 C, trimmed at 0 and 70 C, both sensors in turn | | 0.040 | | C | whole circuit | R21 |
| Supply current, analog, while the remote head converts | tt, 1.2 V, 27 C | | 0.886 | | uA | whole circuit | R21 |
| Supply current, analog, sensor 1's conversion with the remote head next | tt, 1.2 V, 27 C, core 2 awake in the NTC phase | | 0.713 | | uA | whole circuit | R21 |
| Remote head's reading, aggressors against quiet | 27 C, nets at 0.5 and 1 MHz from 350.1 us, 1 fF each onto both wires | | 0.089 | | C | whole circuit | R29 |

- The resolution is an estimate: ngspice's transient is noiseless, and the comparator's noise comes from
  .noise at 27 C (doc/model.md). The threshold's own noise is not included.
- Typical figures are at tt and 27 C, minimum and maximum over the three corners unless a condition
  says otherwise. The periods' and the conversion time's minimum is fast_hot and their maximum slow_cold.
- The energy is the analog supply current times the supply and the conversion time. The sequencer's
  energy is not estimated.

## Area

| Block | Area | Source |
|---|---|---|
| tacora_sense | 8,360 um2 (81.2 x 103.0 um) | drawn, `signoff run signoff/sense.toml` (R10) |
| tacora_cmp, tacora_ramp, tacora_mux, tacora_tmux | about 4,500 um2 | estimated: the two MIM capacitors take 1,432 um2 and about 200 small devices the rest; not drawn |
| the remote levels' filters | about 2,700 um2 | two cap_cmim of 36.5 x 36.5 um; not drawn |
| tacora_seq | 37,543 um2 block (193.8 x 193.8 um), 14,466 um2 of cells | the kit's OpenROAD flow, run F3 (doc/flow.md) |
| Total | about 53,100 um2 | estimated; the remote head is a second tacora_sense macro of 8,360 um2 beside the laser driver |

## Curves

VPTAT and VNTC against temperature at the three corners (model's sense run, extracted core, run D3). The
grey band is the comparator's input range.

![levels](datasheet_levels.png)

Error after two-point trim and the curvature term against temperature, 40 mismatch samples at each corner
(model, run D3).

![error after trim](datasheet_trim_error.png)

Analog supply current over the first conversion after a wake-up of the whole circuit, tt, 1.2 V, 27 C, with
PERIODS = 4 (run D3). en rises at 35 us, and the counted periods start after the 140 us wait. The spikes are
the ramp's resets.

![supply current](datasheet_supply_current.png)

Layout of tacora_sense (`make layout`).

![tacora_sense layout](tacora_sense_layout.png)

## Runs

- **R10**: `make test` in the development checkout on commit 116b0c1 (README, Results).
- **D3**: `make datasheet` on commit 15511b7: the model at the three corners with no mismatch and with 40
  samples a corner, and the convert bench at tt.
- **F3**: the flow bench on commit aad8b45 (doc/flow.md).
- **R14**: `bash .ci/run` in a clean clone with an empty HOME on commit c35211a (README, Results).
- **R16**: the same on commit 6ce45bc (README, Results).
- **R17**: the same on commit 31227b3, with the en2wait bench (README, Results).
- **R21**: the same on commit 6a3c895, with both sensors in convert's runs at tt (README, Results).
- **R23**: the same on commit 8d9b1e5, the circuit of R21 (README, Results).
- **R27**: the same on commit 1d6cecf, the circuit of R21, with the coupling run's nets from 350.1 us (README,
  Results).
- **R29**: the same on commit 772c4d2, the circuit of R21, with the coupling run in the shift bench and read on
  the model's trim (README, Results).
- **R30**: the same on commit 0d66356, the benches of R29 with the runs of both sensors at 0 and 70 C started
  without chgtol: the same figures in the datasheet's digits (README, Results).
