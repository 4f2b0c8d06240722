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

Run on the drawn core (tacora_sense extracted, the other cells schematics) with the netlists and benches of
commit f7b9e8a, all benches in one run:
`signoff sim mk/crossings.toml core sense loop startup testmux --corner fast_hot_low,slow_hot_low,slow_cold_high,slow_passives_best,fast_passives_worst --samples 0 -j 3 --out build/crossings/all`.
`make crossings` runs the same benches one at a time.

| Bench | Row | Worst | Where | Status |
|---|---|---|---|---|
| core | core_current | 41.58 nA (41.58 to 48.19) | the three ss crossings, 0 C, 1.08 V | met |
| loop | core_loop | 180 deg (loop gain 0.73 to 0.76) | every crossing | met |
| sense | ptat_linearity | 0.244 C (0.044 to 0.244) | fast_passives_worst | met |
| sense | levels | 0.537 V (0.537 to 0.727) | fast_hot_low, VPTAT at 0 C | met |
| startup | startup | 45.4 us (24.7 to 45.4) | fast_hot_low, 70 C, supply ramp | met in 9 of 10 runs in that run |
| testmux | test_mux | 0.47 mV (0.07 to 0.47) | fast_hot_low, PTAT | met in 4 of 5 runs in that run |

Two runs stopped in the simulator, not in the circuit (doc/failures.md): startup at fast_hot_low, 0 C (the dead
copy, 'timestep too small' at 0.4 us) and testmux at slow_cold_high (operating point). With the decks' fixes
that followed, both were rerun by hand in their run folders: startup there gave t95 of 24.7 to 33.1 us, and
testmux err_mv 0.18 mV.

Note that the resistorless core does not see the passives: the ss crossings give the same core current at
the same temperature and supply, as do the two ff crossings.

Every row that these benches carry is met at the five crossings, so no crossing corner is added to
signoff/tacora.toml.
