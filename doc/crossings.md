# Crossings

The specification's ranges allow corners that the limits file does not list. We run each block's shortest
bench once at them, outside CI, with `make crossings` (configuration mk/crossings.toml, which includes
signoff/tacora.toml and adds the corners below). Runs are on the schematic with no mismatch samples.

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

Run at commit b8b570c, one bench at a time:
`signoff sim mk/crossings.toml BENCH --corner fast_hot_low,slow_hot_low,slow_cold_high,slow_passives_best,fast_passives_worst --samples 0 -j 2 --out build/crossings/BENCH`.
`make crossings` runs the same lines.

| Bench | Row | Worst | Where | Status |
|---|---|---|---|---|
| core | core_current | 41.76 nA (41.76 to 48.61) | the three ss crossings, 0 C, 1.08 V | met |
| loop | core_loop | 180 deg (loop gain 0.73 to 0.76) | every crossing | met |
| testmux | test_mux | 0.46 mV (0.06 to 0.46) | fast_hot_low, PTAT | met |
| startup | startup | 23.84 us (4.82 to 23.84) | slow_hot_low, 0 C, supply ramp | met |
| sense | ptat_linearity | 0.245 C (0.042 to 0.245) | fast_hot_low | met |
| sense | levels | 0.539 V (0.539 to 0.728) | fast_hot_low, VPTAT at 0 C | met |

Note that the resistorless core does not see the passives: the ss crossings give the same core current at
the same temperature and supply, as do the two ff crossings. The testmux bench's operating point converged
by gmin stepping at every crossing, without the transient fallback.

The sense bench prints sweep_op_uv outside its rows. It reached 124 uV at slow_hot_low and
slow_passives_best, against 1.6 uV or less at the other crossings, which is the open difference between
sweep ends and plain operating points (doc/failures.md).

Every row that these benches carry is met at the five crossings, so no crossing corner is added to
signoff/tacora.toml.
