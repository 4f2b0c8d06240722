# Error model

The model (model/tacora_model.py) predicts Tacora's reading against temperature at one corner and mismatch
sample, the error left after two-point trim, and the resolution of one conversion. Its parameters come from
two block runs at the same corner and sample (model/blocks.py), which the command bench `model` makes
(benches/model_run.py, rows trim_error, trim_error_stretch and resolution).

## Equations

Each ramp period at threshold V_th is

    T = C (V_th + V_os - V_0) / I_ramp,eff + t_d

with V_os the comparator's offset, V_0 the ramp node's voltage where it restarts after the reset, t_d the
dead time from the comparator's balance to the restart, C the ramp node's capacitance and I_ramp,eff the
current that charges it over the same swing in the same time. I_ramp,eff is the ramp source's current less
the reset switch's leakage at each voltage of the swing (review DR8). The sequencer counts

    N = floor(PERIODS T f_clk)

clocks over PERIODS = 64 periods of each phase at f_clk = 4 MHz, and the host forms

    mu = a N_P / (N_N + a N_P),    T1 = A mu + B,    T = T1 + k T1 (T1 - 70 C)

with A and B from the readings at 0 and 70 C. The error after trim is T(mu(T)) - T from 0 to 70 C in 1 C
steps. The constant a = 0.13 makes VNTC + a VPTAT flattest at the typical corner (`flattest_a`). It is a
fixed constant of the product.

The two-point line alone leaves a bow of -0.08 to -0.39 C at mid-range, with the same sign at every corner:
the NTC level's curvature seen through mu. The curvature term takes it out. It vanishes at the trim
points, so A and B keep their meaning. k = -1.8e-4 /C is the least-squares fit (`fit_curvature`) of the
typical corner's nominal curve from its periods, and is a fixed constant of the product like a. On that
curve the bow is 0.23 C at 32 C, and the term leaves 0.048 C (the model at tt with no mismatch on the compact
core, run D3 of the datasheet). The core before it had a bow of 0.37 C and k = -3.1e-4 /C.

The resolution is the rms of one trimmed reading. Each count has the clock's quantization (1/12 of a clock
squared) and the jitter of its span. A crossing's jitter is the comparator's input noise divided by the
ramp's slope. Noise above 1/T is taken as independent from period to period and adds in rms over the 64
periods. Noise between 1/(128 T) and 1/T is taken as common to the phase and adds linearly. The input noise is
the first stage's output noise from ngspice's .noise at 27 C, integrated over the comparator's own bandwidth
and referred to the input by its low-frequency gain. ngspice's transient is noiseless, so the resolution is
an estimate. The threshold's own noise is not included.

## Block runs

| Run | Deck | Netlists | What it gives |
|---|---|---|---|
| sense | benches/model_sense.sp | tacora_sense (extracted in signoff/tacora.toml) with the mux, comparator, ramp cell and test mux as loads | VPTAT, VNTC, the ramp current at 0.4 V and the comparator's bias current, 74 down to -1 C in 5 C steps |
| loop | benches/model_loop.sp | the mux's switch paths (held at PTAT), comparator and ramp cell (schematics), fed by bench sources with the sense run's levels and currents | at 0, 27 and 70 C and each level: one whole ramp period, giving V_os, t_d, V_0 and C; the switch's leakage from 0.1 to 0.8 V; the comparator's .noise at 27 C |

- The sense run sweeps from hot to cold. At slow_cold its operating point at -5 C failed in 39 of 40 samples
  and at 74 C in none (`signoff sim signoff/tacora.toml model --corner slow_cold --samples 40`,
  doc/failures.md).
- The loop run instantiates the mux, comparator and ramp cell first, in the order of the sense run, so that a
  mismatch sample draws the same values for them in both runs.
- Levels and the source current are splines of the sense run's points. V_os, t_d, V_0, C and the leakage are
  quadratics through 0, 27 and 70 C.
- C is taken from the whole period, so that it holds the comparator's input capacitance as the ramp sees it.
  Taken from the slope just below the trip, it came out 2.6 % high and the model missed the transistor
  readings by 1 C at slow_cold (doc/failures.md).

## Agreement with the transistors

The convert bench runs both block runs at its own corner and prints the model's reading at 0, 27 and 70 C
beside the whole circuit's (mu_model_tT, mu_tT). model_err_c is the largest difference of the two, both
turned into C by the trim line of the transistor readings. The model's periods come from the periods
themselves here, without the counter's quantization, because convert counts 4 periods a phase (review DR7).
