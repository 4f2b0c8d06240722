# Design failures met on the way

Each entry: what failed, where it was seen (the run), the cause, and the fix. Runs named `signoff sim`
are `signoff sim signoff/tacora.toml BENCH --corner C` on the files as they stood then; scratch runs were
ngspice decks outside the project, on the same cells.

## tacora_sense

**PTAT nonlinearity of 2.9 C (tt) and 4.7 C (fast), against a 0.5 C row.** Scratch DC temperature sweep of
the first core (M1 W=6 L=3 in deep weak inversion, K = 8, M3/M4 units W=0.375 L=5). Cause: the loop's
solution sat near the weak-inversion asymptote of the M3/M4 pair, where the inversion level alpha = I/I_SQ
is set weakly; alpha rose about 15 % from 0 to 70 C while I_SQ stayed flat, and VPTAT moves about 0.2 V per
unit of ln I (M6 in strong inversion), so VPTAT bowed. Fix: K = 16, M3/M4 deeper in strong inversion
(S3 = 1/400, S4 = 1/200) and M1 in moderate inversion (W=2 L=6): the current's rise over 0..70 C fell to
about 9 %, and the sense bench gives 0.27 C (tt), 0.07 C (slow_cold), 0.23 C (fast_hot).

**NTC level out of the comparator's range.** Scratch sweeps of diode options at 50 nA: one short NMOS diode
sits near 0.39 V (tt); two stacked diodes reach 0.65 V but spread from 0.40 to 0.78 V over the corners, as
two thresholds add. Fix: one diode-connected stack of 64 short units (W=0.15 L=0.13, the short channel's
higher threshold in every unit) fed 2I: strong inversion lifts it to 0.56..0.73 V over corners and
temperature, with one threshold's spread. Its slope is small (-0.2 to -0.26 mV/K, sense bench).

**Core current moved 7 % between 1.08 and 1.32 V.** Core bench, tt (i_supply_pct = 7.7). Cause: M2's drain
was the mirror's diode node, which follows VDDA; M2's DIBL then moved the core's current. Fix: the NMOS
cascode M2C with its gate on the divider gate VGD; i_supply_pct is now 0.43 % (tt).

**Start-up released at picoamps and the core crept up: t95 = 366 us at tt, 0 C, and no start from the dead
state.** Startup bench, tt. Cause: the start-up's sense node SN rode up with VDDA through ~3 fF of coupling
while its leakage sink held it with picoamps, so the injection stopped before the core had any current; from
picoamps the core's own growth takes hundreds of microseconds. Fix: CSN, a 0.1 pF MIM on SN, which holds SN
during the ramp and makes the release a timer (I/5 must lift it): t95 is 25.5 us at tt, 0 C.

**Start-up latched on: 418 nA at tt, 70 C.** Startup bench, an intermediate fix that added a sink on SN
mirrored from G1. Cause: the injection itself drove G1, so that sink kept the start-up on. Fix: removed;
the timer above is enough.

**Start-up fought the core at fast, 70 C (12.8 uA drawn, SN at 0.64 V).** Scratch operating point. Cause:
the leakage sink MSK (W=5 L=5, V_GS = 0) leaked more than the I/5 sense supplies. Fix: W=0.15 L=10.

**Operating point of the sense bench failed at slow_cold with a .nodeset hint near the running state.**
Fix: no hint; the DC sweep converges from ngspice's own start.

## tacora_cmp and tacora_ramp (first cut by a helper, runs in its scratch benches)

**Threshold disturbed by 5 mV at each crossing.** With INN on the mirror's output side the tail followed
the ramp and pulled INN (a 10 Mohm source) through M2's gate capacitance. Fix: INN on the diode side, one
more inverter for polarity: 0.2 mV.

**Comparator over its 400 nA share (440 nA at tt, VTH 0.75 V).** The long NMOS copies have low output
resistance (a W=2 L=2 copy went from 50 to 89 nA over its V_DS range). Fix: unit L = 4u, tail 2I, second
stage I.

**Crowbar in the ramp's pulse stretcher (3 to 6 uA, 82 nA average at fast_hot).** The inverter after the
slow node had L = 1u. Fix: weak long-L inverters; 38 nA average at fast_hot.
