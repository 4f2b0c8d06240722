# Matching of tacora_sense

The core current and the two levels spread under the kit's mismatch models. This note gives what sets
that spread, device group by device group, the mends made at the cause, and where the Matching budget of
"Tacora: architecture and budgets" (section Budgets) stands.

## Method

`make matching` runs tools/matching.py. For each device group of tacora_sense, the kit's mismatch is left
on for that group alone (the other devices get `mm_ok=0`), and the same 20 fixed seeds that signoff uses for
its samples are run as operating points at three points:

- tt, 1.2 V, 27 C
- ff, 1.32 V, 0 C, where VPTAT is lowest
- ss, 1.08 V, 70 C, where the divider gate VGD leaves the least headroom

The bench is the core bench's: tacora_sense loaded by the comparator's bias diode and both muxes. A last
run has every device's mismatch on. The groups' variances add up to within 15 % of that run's, so the
groups are close to independent. The tool writes build/matching/matching.txt.

## What sets the spread

With one PMOS unit in each of the core's three mirror branches (`make matching` at a30ad42):

| Group | sigma I, tt | share | sigma VPTAT, tt | sigma VPTAT, ff 0 C | sigma VGD, ss 70 C |
|---|---|---|---|---|---|
| core mirror MP1..3, MC1..3 | 8.55 % | 85 % | 20.8 mV | 15.7 mV | 19.5 mV |
| triode M4 | 2.01 % | 5 % | 4.4 mV | 3.8 mV | 6.1 mV |
| pair M1, M2, M2C | 1.76 % | 4 % | 3.8 mV | 3.8 mV | 4.7 mV |
| auxiliary M3 | 1.65 % | 3 % | 3.6 mV | 3.3 mV | 4.9 mV |
| divider mirror MP5, MC5 | 0.13 % | 0 % | 3.0 mV | 2.9 mV | 3.6 mV |
| divider units M5, M6 | 0.28 % | 0 % | 1.3 mV | 1.1 mV | 1.2 mV |
| every device | 8.52 % | | 17.9 mV | 17.3 mV | 22.6 mV |

The core mirror dominates. Its copies run in weak inversion, where a threshold offset moves the current
by dVT/(n UT), and the ratio of the M1 and M2 branches sets the pair's voltage VX and so the current.
VPTAT follows the core current at about 0.21 V per unit ln I, since the divider's bottom unit M6 is in
strong inversion: 8.5 % of current spread gives 18 mV. The divider's own devices add little. VNTC's
spread (7.8 mV) is about half the core's share and half the NTC stack's.

## Mends

Made at the cause, in the order of their share:

- The core's three mirror branches take four units each, two in series twice in parallel. The ratio S is
  the same, with four times the area.
- Every mirror unit is W=8 L=2 instead of the first cut's W=4 L=2.
- M1 is four units of M2's size (two in series, twice in parallel), so the pair is built of one unit.
- The triode and auxiliary units M4 and M3 are W=0.3 L=20 instead of W=0.15 L=10 (same S, four times the
  area).
- The divider's bottom units M6 are W=0.4 L=20 instead of W=0.2 L=10.

With all of them (`make matching` at 1b9b3a4):

| Point | mean I | sigma I | mean VPTAT | sigma VPTAT | mean VGD | sigma VGD |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 44.9 nA | 5.0 % | 0.6026 V | 10.4 mV | 0.723 V | 13.0 mV |
| ff, 1.32 V, 0 C | 44.1 nA | 5.2 % | 0.5356 V | 9.8 mV | 0.643 V | 12.2 mV |
| ss, 1.08 V, 70 C | 45.1 nA | 4.7 % | 0.6982 V | 11.4 mV | 0.818 V | 14.1 mV |

The core mirror is now about half of the variance, and M4, the pair and M3 the rest.

A divider of three cells in series, each with its bottom unit near if 10, cut VPTAT's dependence on the
current to about 0.09 V per unit ln I, and VPTAT's sigma to 7.7 to 8.3 mV (make matching at d73589a). It was
dropped: each cell's top unit is a diode whose V_DS equals its V_GS, and at ff, 70 C that fell under 1 UT, so
VPTAT bent by 7.9 C (doc/failures.md).

## The low end at four sigma

The mends above left VPTAT at fast, 0 C about 3 sigma above 0.5 V and the divider gate's condition missed.
A second round cut the core current's spread further and gave the mirror's diode cascode more room. The
netlist of commit 2121e28 is the "before" below, and the current netlist the "after":

- The core's branches 1 and 2 take nine mirror units each, three in series three times in parallel.
- Branch 3 feeds M3 with 2I through eight units and two cascodes, and M3 is three units in series
  (S3 = 1/200). The wake-up needed this (doc/failures.md).
- The pair's units are W=2.8 L=8.4, twice the area at the same S.
- MP5 and MP5N, the divider's two mirror copies, are four units each.
- M5 is five units, which raises VPTAT by about 6 mV at the same VGD.
- The gate of M2's cascode M2C is at VPTAT instead of VGD, so that M2C keeps about 0.12 V more V_DS as
  VDDA falls at ss, 70 C.

Before: `python3 tools/matching.py --points ff,ss --samples 20 --sense` on the netlist of 2121e28. After:
`make matching` (20 samples) on the netlist of commit 2f8346e, which the later commits keep. Sigma of
VPTAT at ff, 1.32 V, 0 C and of VGD at ss, 1.08 V, 70 C, each group's mismatch alone:

| Group | sigma VPTAT ff, before | after | sigma VGD ss, before | after |
|---|---|---|---|---|
| core mirror MP1..3, MC1..3 | 7.86 mV | 6.43 mV | 9.83 mV | 8.23 mV |
| triode M4 | 3.84 mV | 3.76 mV | 6.11 mV | 5.94 mV |
| pair M1, M2, M2C | 3.75 mV | 2.66 mV | 4.62 mV | 3.27 mV |
| auxiliary M3 | 3.23 mV | 3.17 mV | 4.83 mV | 4.72 mV |
| divider mirror MP5, MC5 | 2.87 mV | 1.48 mV | 3.60 mV | 1.90 mV |
| divider units M5, M6 | 0.75 mV | 0.72 mV | 1.17 mV | 1.01 mV |
| every device | 11.98 mV | 8.06 mV | 16.81 mV | 12.54 mV |

With every device's mismatch on:

| Point | | mean I | sigma I | mean VPTAT | sigma VPTAT | mean VGD | sigma VGD |
|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 0 C | before | 44.1 nA | 5.65 % | 0.5356 V | 11.98 mV | 0.643 V | 14.6 mV |
| | after | 41.6 nA | 4.63 % | 0.5384 V | 8.06 mV | 0.631 V | 10.1 mV |
| ss, 1.08 V, 70 C | before | 45.1 nA | 4.82 % | 0.6982 V | 13.86 mV | 0.818 V | 16.8 mV |
| | after | 42.9 nA | 4.24 % | 0.7016 V | 10.15 mV | 0.804 V | 12.5 mV |

The mirror is still the largest group, with M4 and M3 next. Their area is bounded by the wake-up: G34, the
gate of M3 and M4, is the core's slowest node, and more area there or on the mirror's gate slowed the
wake-up past its limit in trial decks (doc/failures.md).

With 40 samples (`python3 tools/matching.py --points ff,ss --samples 40 --all-only`, the same netlist),
sigma of VPTAT at ff, 0 C is 7.29 mV (mean 0.5385 V, 5.3 sigma above 0.5 V) and sigma of VGD at ss, 70 C is
10.50 mV (mean 0.8040 V). The standard error of a sigma from 40 samples is about 11 %, and the first 20
seeds lie at the high side of it.

## Budget

The architecture's two conditions:

| Condition | Figures | Met |
|---|---|---|
| VPTAT(0 C, fast) - 4 sigma >= 0.5 V | 0.5384 - 4 x 0.00806 = 0.506 V (4.8 sigma, 20 samples) | yes |
| VG(slow, 1.08 V, 70 C) + 3 sigma(VG) + V_SD,min <= 1.05 V | 0.8073 + 0.0315 + 0.2097 = 1.0485 V (sigma from 40 samples) | yes, by 1.5 mV |
| the same with the four-input mux (CI run R14) | 0.8064 + 0.0315 + 0.2190 = 1.0569 V | no, by 6.9 mV |
| the same, the muxes' switch paths alone as loads and the remote head powered down (CI run R16) | 0.8064 + 0.0315 + 0.2183 = 1.0562 V | no, by 6.2 mV |

VG and V_SD,min come from the sense bench on the extracted core at slow_cold (`signoff sim
signoff/tacora.toml sense --corner slow_cold,fast_hot,tt --samples 0` at commit 11487c4). Its section on the
divider gate sweeps VDDA down at 70 C and takes V_SD,min as VDDA - VGD where VPTAT's slope over VDDA has
doubled from its value between 1.32 and 1.20 V. It prints the room that the gate leaves (gate_room_mv, 33.0
mV) and the margin after 3 sigma of VGD (gate_margin_mv, 1.5 mV). At fast_hot and tt V_SD,min is 0.234 and
0.229 V, with 96 and 55 mV of room. The crossing slow_hot_low is in doc/crossings.md.

The gate condition is met at the 40-sample estimate and not beyond its uncertainty: with the 20-sample
sigma of 12.54 mV it would be missed by 4.6 mV. Three ways to more room were tried on the schematic with the
sense bench at slow_cold and fast_hot:

- M2C's gate moved from VGD to VPTAT. V_SD,min fell from 0.218 to 0.209 V. This is kept.
- A divider with M6 one unit shorter (10 units) and M5 of 12 units lowered VGD by 28 mV at the same VPTAT,
  but the linearity at fast_hot went from 0.22 to 1.36 C. With more M5 units, V_GS of M5, which is its V_DS,
  falls at ff, 70 C from 38 mV (1.3 UT) to 21 mV.
- A cascode bias MCB of one unit instead of two in series cut V_SD,min by 5 mV only.

With the four-input threshold mux of the second sensor the same bench reads V_SD,min = 0.2190 V and VG =
0.8064 V at slow_cold (CI run R14), and the condition is missed by 6.9 mV. The divider is unchanged. The mux's
on switches are now PMOS with their gates at VSS, where the old NMOS gate at VDDA tunnelled into VPTAT, and
VPTAT's slope over VDDA between 1.20 and 1.32 V at 70 C fell from 5.25 to 4.19 mV/V (the bench's run
folders at slow_cold of R12 and R14, rerun by hand with the slope printed). The bench's knee is where that
slope has doubled, so it now comes at a smaller absolute slope and a higher VDDA. The criterion is kept as it
was; the condition stays on the pending list. In R16 the sense deck loads the core with the muxes' switch
paths alone and holds the remote head powered down (benches/loads.inc, benches/remote_off.inc): V_SD,min =
0.2183 V, missed by 6.2 mV.

A sample whose VGD sits 3 sigma high loses a fraction of a millivolt of VPTAT at the hot end at 1.08 V, which
the sense rows under mismatch at slow_cold include (below).

## Rows under mismatch

The sense bench on the extracted core at fast_hot with 20 samples (`signoff sim signoff/tacora.toml sense
--corner fast_hot --samples 20` at commit 11487c4) gave the lowest level of each sample, VPTAT at 0 C, a
mean of 0.5411 V and a sigma of 8.8 mV: the low end is 4.7 sigma above 0.5 V, and the lowest sample is
0.5197 V. The row levels_spread holds this in CI: the lowest level, 3 sigma below its mean over 20 samples,
must stay above 0.508 V, which is 0.5 V plus one sigma of VPTAT at ff, 0 C. In the same run
ptat_linearity_mismatch was at most 0.287 C.
