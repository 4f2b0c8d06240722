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

## Budget

The budget's two conditions, with the figures above:

| Condition | Figure | Met |
|---|---|---|
| VPTAT(0 C, fast) - 3 sigma >= 0.5 V | 0.5356 - 0.0293 = 0.506 V | yes |
| VG(slow, 1.08 V, 70 C) + 3 sigma(VG) + V_SD,min <= 1.05 V | 0.818 + 0.042 + 0.215 = 1.075 V | no, by 25 mV |

V_SD,min is measured here rather than taken as 8 UT. A trial deck outside the project, a DC sweep of VDDA at
ss, 70 C on the sense bench's loads and the nominal netlist of 1b9b3a4, shows VPTAT following the supply at
5.7 mV/V down to 1.08 V. It falls 0.1 mV below that line at 1.035 V, where VDDA - VGD is 0.215 V, and 0.3 mV
below at 1.01 V (0.19 V). A sample 3 sigma high in VGD at 1.08 V and 70 C therefore loses about 0.1 mV of
VPTAT at the hot end, about 0.05 C of linearity. The sense bench's rows under mismatch are the test of that
(below). This figure is not printed by a project bench.

## Rows under mismatch

`signoff sim signoff/tacora.toml sense --samples 10 --corner tt,slow_cold,fast_hot` at 76e33f3
(the sense deck's operating point in 10 ns steps), 10 fixed-seed samples a corner, each at its
corner's supply, sweeping 0 to 70 C (build/sense_mm5):

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| ptat_linearity_mismatch (at most 0.5 C) | 0.226 to 0.346 C | 0.034 to 0.078 C | 0.206 to 0.314 C |
| levels_mismatch (0.5 to 0.8 V) | 0.528 to 0.715 V | 0.532 to 0.744 V | 0.516 to 0.692 V |
| sigma of VPTAT at 27 C, 1.08 V | 12.3 mV | 12.9 mV | 11.6 mV |

The slow_cold samples sweep to 70 C at 1.08 V, the gate's worst case, and stay under 0.08 C: the 25 mV
missed in the budget above does not show in the linearity row. The lowest level, 0.516 V, is VPTAT at 0 C in
fast_hot sample 7.
