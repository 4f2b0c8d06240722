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

Run at commit 642198d: `signoff sim mk/crossings.toml BENCH --corner fast_hot_low,slow_hot_low,slow_cold_high,slow_passives_best,fast_passives_worst --samples 0 -j 2`.

| Bench | Row | Worst | Where | Status |
|---|---|---|---|---|
| core | core_current | 37.20 nA (37.20 to 48.43) | slow_hot_low, 0 C, 1.08 V | met |
| loop | core_loop | 180 deg (loop gain 0.73 to 0.77) | every crossing | met |

The sense, startup and testmux benches have not been run at the crossings yet, so no crossing row is added
to signoff/tacora.toml.
