# Crossings

The specification's ranges allow corners that the limits file does not list. We run each block's shortest
bench once at them, outside CI, with `make crossings` (configuration mk/crossings.toml, which includes
signoff/tacora.toml and adds the corners below). Runs are on the drawn core with no mismatch samples.

| Corner | Process | Passives | VDDA | Temperature |
|---|---|---|---|---|
| fast_hot_low | ff | bcs | 1.08 V | 70 C |
| slow_hot_low | ss | wcs | 1.08 V | 70 C |
| slow_cold_high | ss | wcs | 1.32 V | 0 C |
| slow_passives_best | ss | bcs | 1.08 V | 0 C |
| fast_passives_worst | ff | wcs | 1.32 V | 70 C |

Note that the core and startup rows carry their own temperatures and supplies (`at`), so at these corners
they change only the process and the passives.

## Results

Run on the drawn core (tacora_sense extracted, the other cells schematics). Core, sense and testmux ran on
commit f18000e, startup and loop on commit 1a4f5b0 (the decks of that commit), each bench as in `make
crossings`: `signoff sim mk/crossings.toml BENCH --corner fast_hot_low,slow_hot_low,slow_cold_high,slow_passives_best,fast_passives_worst --samples 0 -j 4`.

| Bench | Row | Worst | Where | Status |
|---|---|---|---|---|
| core | core_current | 38.11 nA (38.11 to 47.94) | the three ss crossings, 0 C, 1.08 V | met |
| core | wake_settle | 69.9 us (62.3 to 69.9) | slow_passives_best, 70 C, 1.08 V | met |
| loop | core_loop | 179.9 deg (loop gain 0.73 to 0.75, 49.9 at slow_passives_best) | slow_passives_best | met |
| sense | ptat_linearity | 0.178 C (0.077 to 0.178) | fast_passives_worst | met |
| sense | levels | 0.541 V (0.541 to 0.719) | fast_hot_low, VPTAT at 0 C | met |
| startup | startup | 45.7 us (23.5 to 45.7) | slow_passives_best, 70 C, supply ramp | met |
| testmux | test_mux | 0.51 mV (0.07 to 0.51) | fast_hot_low, PTAT | met |

The sense bench's section on the divider gate gives at slow_hot_low, the architecture's binding case, the
same figures as at slow_cold: V_SD,min 0.210 V, 33.0 mV of room for the gate's spread, and 1.5 mV of margin
after 3 sigma of VGD (doc/matching.md). The two ff crossings leave 96 mV of room.

The loop bench's operating point at slow_passives_best failed in ngspice's transient fallback with 100 ns
steps. The deck now takes 10 ns steps, as the sense deck does. There, as at slow_cold in R10 (README), the
figure at the mirror gate is not the core's loop of gain 0.73: |L| is 49.9 at low frequency and crosses 1 at
36 kHz, 179.9 deg from +1. Both points are ss, 1.08 V, 0 C, and the cause is not analysed (doc/design_review.rst,
M19).

Note that the resistorless core does not see the passives: the ss crossings give the same core current at
the same temperature and supply, as do the two ff crossings.

Every row that these benches carry is met at the five crossings, so no crossing corner is added to
signoff/tacora.toml.
