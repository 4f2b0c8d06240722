# Sequencer

tacora_seq (rtl/tacora_seq.sv) selects the phase of the analog top and counts 4 MHz clocks over PERIODS
tick periods of each phase. TICK is asynchronous to the clock. It toggles a flop, the toggle passes a two-flop
synchronizer, and an edge detector gives one clock-wide event a tick. A free-running 16-bit counter is sampled
at the first and the last counted tick of a phase, and the difference is the span. The PTAT span is held
through the NTC phase that follows it, and then both are published together with valid. The host's en
powers the analog blocks down and up through en_a, and the sequencer takes no tick until the core has
settled after a wake-up.

A second tacora_sense, the remote head at the laser driver, has its own enable en2_a. The ramp, the
comparator and the sequencer are shared, and ssel selects the sensor whose levels reach the threshold mux.
Core 1 runs whenever the sequencer converts, because it charges the ramp and biases the comparator. Core 2
runs only for its own conversions, after a wake-up of its own.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 4 MHz clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on clk through a synchronizer |
| en | in | 1 | power enable from the host, high = on, asynchronous |
| tick | in | 1 | one pulse at the end of each ramp, asynchronous |
| ten | in | 1 | test enable pin, asynchronous |
| tsel | in | 2 | test select pins, asynchronous |
| tsel2 | in | 1 | test mux's sensor select, asynchronous |
| sensors | in | 2 | the host's choice of sensors, asynchronous: 01 sensor 1, 10 sensor 2, 11 the two in turn, 00 as 01 |
| en_a | out | 1 | power enable to the analog top's EN pin (core 1, ramp and comparator), the synchronized en, low in reset |
| en2_a | out | 1 | power enable to core 2, low in reset and while en_a is low |
| sel_ntc | out | 1 | phase select to the analog top: 0 PTAT, 1 NTC |
| ssel | out | 1 | sensor select to the analog mux: 0 sensor 1, 1 sensor 2 |
| sensor | out | 1 | the sensor whose counts n_ptat and n_ntc hold, updated with them |
| n_ptat | out | 16 | clocks over PERIODS PTAT periods |
| n_ntc | out | 16 | clocks over PERIODS NTC periods |
| valid | out | 1 | n_ptat and n_ntc hold one clean conversion |
| stall | out | 1 | no tick for 2^STALL_LOG2 clocks or more |
| ovf | out | 1 | a span saturated since reset (sticky) |

## Parameters

| Parameter | Default | Reason |
|---|---|---|
| PERIODS | 64 | periods counted a phase (the transistor benches build the cosim wrapper with 4, and keep the product's WAKE) |
| SETTLE | 1 | periods discarded at the start of a phase, which covers the ramp running when SEL changes |
| PERIOD_MIN | 120 clocks (30 us) | about 30 % below the fastest measured period, 168 clocks (42.0 us at fast_hot) |
| PERIOD_MAX | 480 clocks (120 us) | about 50 % above the slowest measured period, 313 clocks (78.3 us at slow_cold), and 64 periods stay inside 16 bits |
| TEST_WAIT | 6,000 clocks (1.5 ms) | a level's recovery through its 10 Mohm source into the test pin's 10 pF |
| WAKE | 560 clocks (140 us) | the core's settling after EN rises: 1.5 times 93 us. The core bench's worst time for the core current to come within 0.05 % of its final value was 78.2 us (slow_cold, 70 C, 1.08 V) over six points a corner, and 71.9 us over 10 samples a corner (CI run R8, README). The rows wake_settle and wake_settle_mismatch hold it at WAKE/1.5 = 93.3 us, which leaves about 19 % for samples not run |
| WAKE2 | 640 clocks (160 us) | core 2's wake-up and the charging of its 2 pF level filters: the wake2 bench reads its levels at the mux end within 10 uV of their end value at most 96.7 us after EN2 rises (tt, slow_cold, fast_hot; CI run R14, README), and WAKE2 holds 1.5 times that |
| STALL_LOG2 | 12 | stall after 4,096 clocks, well above PERIOD_MAX |

The measured periods are those of the convert bench (whole circuit, PERIODS = 4) at the three corners, in
the CI runs R4 and R6 (README), which give the same spans.
Mismatch moves them by a few percent. With PERIODS = 64 the slowest span is about 20,000 clocks, and the
longest one the window lets through is 30,720.

## Normal operation

After reset and the wake-up's wait the sequencer starts in the PTAT phase. The first tick of a phase lands at a random time, so the
period ending there is not counted. The counter is sampled at that tick, and again PERIODS ticks later. The
second sample ends the phase and toggles sel_ntc. At the end of each NTC phase n_ptat and n_ntc are updated on
the same clock as the falling sel_ntc, and valid rises if neither span saturated. A conversion takes about
7.3 ms at 27 C (model at tt, run D1 of the datasheet).

## Two sensors

A conversion is a PTAT phase and then an NTC phase of one sensor, and ssel holds that sensor through both.
sensors passes a two-flop synchronizer of its own, and its synchronized value chooses the sensor of each
conversion.

| sensors | Conversions |
|---|---|
| 01, or 00 | sensor 1 only |
| 10 | sensor 2 only |
| 11 | sensor 1, then sensor 2, and so on in turn |

At the end of a conversion n_ptat, n_ntc and sensor are updated on the same clock, and ssel moves to the
next sensor on that clock too. The first period of the next PTAT phase is its settle period, which covers
the mux's switch from one sensor to the other as it covers a change of sel_ntc. After reset and after each
wake-up the first conversion is sensor 1's, or sensor 2's where sensors is 10. A pair stays in n_ptat and
n_ntc until the next conversion ends, so in turn the host must read each pair with its sensor within one
conversion.

A change of sensors takes effect at the next conversion boundary and never aborts a conversion, because an
abort would throw away the part of the conversion already counted. ssel changes only where no span runs:

- at the end of a conversion, to the next sensor
- at an abort, which restarts the PTAT phase of the same sensor, or of the other one where sensors no longer
  includes it
- during a wake-up or test-mode wait, and while powered down, where it follows sensors

In turn, a sensor whose conversions keep aborting holds the sequencer on itself. The host then sees valid
stay low, and can leave that sensor out through sensors, which takes effect at the next abort.

### Core 2's wake-up and power-down

en2_a is a flop like en_a, so that the enable of core 2 cannot glitch when ssel and sel_ntc change together.

- en2_a rises one clock after the NTC phase of a sensor-1 conversion begins where the next conversion is
  sensor 2's (sensors 11, or 10 after a change).
- No tick of sensor 2 is taken until WAKE2 clocks after en2_a rose. A second wait counter is loaded while
  en2_a is low and counts down while it is high, two clocks longer for the tick synchronizer, like the
  wake-up wait. A tick of sensor 2 is then taken only if it rose WAKE2 clocks or more after en2_a.
- en2_a falls one clock after a conversion of sensor 2 ends, unless the next conversion is sensor 2's again.
  With sensors 10 core 2 stays up.
- en2_a falls with en_a. It rises with en_a only where the first conversion after the wake-up is sensor
  2's, or where test mode keeps core 2 up.

In turn, the NTC phase of sensor 1 lasts 65 periods, at least 2.7 ms with the shortest measured period
of 42 us, and the wait has run out long before sensor 2's conversion begins. It holds the first ticks of
sensor 2 back where en2_a rises late, after a change of sensors late in an NTC phase of sensor 1, or at a
wake-up with sensor 2 alone.

## Period window

Each whole period inside a counted span is held to PERIOD_MIN to PERIOD_MAX clocks. The window does not judge
the period that ends at the first tick of a phase.

| Event | Response |
|---|---|
| a counted period shorter than PERIOD_MIN | valid clears, and the conversion restarts in the PTAT phase at the next tick |
| no tick within PERIOD_MAX clocks | valid clears at once, and the late tick starts the PTAT phase again |
| no tick for 2^STALL_LOG2 clocks | stall rises, and falls with the next tick |
| a span of 2^16 clocks or more | the span reads 0xFFFF, ovf rises and stays, valid stays low for that pair |

Every abort returns to the PTAT phase, and sel_ntc falls if the NTC phase was running. A held PTAT span is
dropped with it. A valid pair is therefore one PTAT span and the NTC span that follows it directly, with the
NTC phase's settle tick right after the PTAT span's last tick. The sequencer used to restart the NTC phase
and keep the PTAT span, which could pair that span with an NTC span measured long after it, for instance
once test mode had been held for seconds.

With the default parameters a span cannot reach 2^16 clocks, because the window ends it first. Saturation
matters for longer phases or a wider window, and the bench checks it on a copy whose PERIOD_MAX is 2,000.

## Test mode

ten, tsel and tsel2 pass a two-flop synchronizer of their own. Any change of the synchronized value clears
valid, aborts the running conversion and starts a wait of TEST_WAIT clocks, during which ticks are not
taken. A further change during the wait starts it again. After the wait the PTAT phase begins with its
settle period. Conversions continue while test mode is held, since the pin's 10 Gohm load moves a level by
less than a millivolt once it has settled.

With ten and tsel2 high the test pin is on core 2's levels, and en2_a stays high whatever converts, so that
the pin's 10 pF does not discharge into a powered-down core 2. en2_a follows the two pins within three
clocks, through the synchronizer and its own flop. A power-down still takes en2_a low, and the wake-up then
waits the larger of WAKE and TEST_WAIT, as it does for core 1.

The synchronizer resets to ten, tsel and tsel2 low. If test mode is held through reset, its release shows as
a change, and the first conversion waits TEST_WAIT clocks longer.

## Power-down and wake-up

en passes a two-flop synchronizer of its own, whose output en_a follows en within one to two clocks.
en_a drives the analog top's EN pin, which reaches the three blocks through a kit buffer on VDDD.

While en_a is low:

- every tick is ignored, and no phase runs (sel_ntc low, the PTAT phase)
- en2_a is low, and ssel selects the sensor that converts first after the wake-up
- valid clears on the clock after en_a falls, and n_ptat, n_ntc and sensor keep their last values
- the 16-bit counter stops, and stall stays low, because a powered-down circuit is not stalled
- ovf keeps its value
- the wake-up wait is loaded, so that it starts when en_a rises

An abort by power-down returns to the PTAT phase like any other, and a held PTAT span is dropped. The ramp
raises TICK as it powers down, and TICK falls again when it wakes up. Neither edge, nor any tick while
powered down, is taken.

When en_a rises the analog blocks start as from a supply ramp, and the sequencer waits before it takes a
tick. The wait is WAKE clocks, or the larger of WAKE and TEST_WAIT where the synchronized ten is high when
en_a rises. A powered-down core holds the levels at VSS and the test pin's 10 pF discharges into the
selected level, which then needs the test-mode wait to recover (review DR16). A tick reaches the phase
logic two clocks after its edge, through its synchronizer, so the wait is loaded two clocks longer. A tick
is then taken only if it rose WAKE clocks or more after en_a. The first tick taken starts the PTAT span.

| Step | Time |
|---|---|
| en rises, en_a follows | 1 to 2 clocks |
| wait | WAKE clocks, or the larger of WAKE and TEST_WAIT with ten high |
| rest of the ramp then running, the PTAT phase's settle period | under one PTAT period |
| PTAT span | PERIODS PTAT periods |
| NTC phase's settle period and span | SETTLE + PERIODS NTC periods |
| valid rises | two to three clocks after the last NTC tick |

The first valid reading therefore comes WAKE clocks, at most one PTAT period, PERIODS PTAT periods and
SETTLE + PERIODS NTC periods after en_a rises. With the model's nominal periods at 27 C that is 7.40 to
7.46 ms, and 8.76 to 8.82 ms with ten high. The rtl bench's wake-ups gave 7.402 to 7.456 ms and 8.778 ms
(`signoff sim signoff/tacora.toml rtl --corner tt` on the sequencer with WAKE = 560).

A change of ten or tsel while powered down starts no test-mode wait of its own, because the wake-up's
wait covers it: a level rebuilt from VSS has nothing left of the change. A power-down inside the wake-up
wait loads the wait again, so the wait always runs whole after the last rise of en_a.

## Reset

rst_n clears every flop at once when it falls. Its release passes a two-flop synchronizer on clk, whose
output resets every clk-domain flop, so that they all leave reset on one clock edge, the second after rst_n
rises. The flow times that internal reset for recovery and removal against clk (doc/flow.md).

en_a and en2_a are low in reset, and ssel and sensor are 0. The circuit is powered down while the host holds
the sequencer in reset, and the wake-up after reset is like any other. ssel follows sensors through the
wake-up wait, so that the first conversion takes the sensors that the host set before reset ended. With en
held high through reset, en_a rises two clocks after the internal reset is released and the wake-up wait
begins.

The tick toggle flop keeps the raw rst_n. Its clock is tick, which has no relation to clk, and a release
synchronized to clk would be no safer for it. A tick close to the release either toggles the flop or not,
and the tick synchronizer takes the result like any other tick edge. A tick in the two clocks before the
internal release still reaches the synchronizer, and is ignored like every tick before the wake-up's wait
has passed.

## Verification

The rtl bench (`python3 benches/rtl.py`, a command bench with no corners) compiles and runs two Icarus
benches and prints checks, failures, reset_samples and unknowns. It reads the nominal periods and jitter at
0, 27 and 70 C from model/nominal_periods.csv, which the model writes, and passes them as plusargs. It exits
non-zero with no figures when Icarus is missing, a bench does not compile, or its output has no summary or a
line it can't parse.

benches/tacora_seq_tb.sv runs PERIODS = 64 on tick pulses 0.5 us wide, with the file's jitter (31 to 34 ns
rms, the model's estimate) on each edge and seed 1. At every conversion it checks valid, both counts against the span of the ticks sent (within one clock), every
counted period against the window, and that no test pin change or its wait falls inside a span. It also checks
that the pair is direct. The NTC phase must end 65 ticks after the PTAT span's last tick, and its settle
period must lie inside the window. A fall of sel_ntc with valid low counts as an abort, and it fails outside
the cases that disturb the ticks, the test pins or en.

The bench's ramp takes the periods of the sensor and phase that ssel and sel_ntc select. Sensor 1 takes the
27 C row of the file unless a case sets another, and sensor 2 the 70 C row. At every conversion the
bench also checks that sensor names the sensor that ssel selected through it, and that ssel does not change
inside a span. Every span of sensor 2 must start after a whole WAKE2 wait from the last rise of en2_a, with
en2_a high through it. en2_a must be low at every clock of a power-down, and equal to en_a at every clock
from the third after ten and tsel2 are both high.

The bench's ramp follows en_a. While en_a is low it holds TICK high, as the powered-down ramp does, or
toggles it where a case asks. After en_a rises the core takes 40 us to start before the first ramp. Every
span is also checked to start after the whole wake-up wait of the last rise of en_a, with en_a high through
it, and every power-down is checked from its second clock on: valid, sel_ntc and stall low and the counts
unchanged. en_a must follow each change of en later than 0.9 clocks, through both synchronizer flops, and
within three clocks.

| Case | Checks |
|---|---|
| conversions at 0, 27, 70 C | counts within one clock (plus jitter) of PERIODS x period x 4 MHz, valid high |
| gap of 1,000 clocks in a PTAT phase | valid low within PERIOD_MAX, no stall, phase ends 65 ticks after the gap |
| three periods of 40 clocks in an NTC phase | valid and sel_ntc low within 4 clocks, the PTAT phase ends 65 ticks after the last short tick |
| periods of 1,100 clocks | no conversion, valid low; the wide-window copy saturates both spans to 0xFFFF with ovf high and valid low, and ovf stays high after |
| ten, tsel and tsel2 changes, each in both phases | valid and sel_ntc low within 4 clocks, the PTAT span starts at the first tick after the wait, the next conversion is clean |
| no tick for 5,000 clocks | valid and sel_ntc low, stall rises between 4,097 and 4,100 clocks after the tick, falls within 4 clocks of the next, the PTAT phase ends 65 ticks after it |
| ticks on the clock grid | periods of exactly PERIOD_MIN and PERIOD_MAX give counts of 64 x 120 and 64 x 480 with valid high; one period of PERIOD_MIN - 1 in a PTAT phase or PERIOD_MAX + 1 in an NTC phase restarts the conversion in the PTAT phase |
| reset with en high | en_a low in reset; the first reading after the wake-up that follows |
| en low for 2 ms in the PTAT phase's settle period, its counting, the NTC phase's settle period and its counting | valid and sel_ntc low within 5 clocks, the power-down checks, and the first reading after en rises |
| en low 300 clocks into the wait, and again 8 clocks before its end | the wait starts again each time, the first reading after the last rise |
| first tick WAKE - 1 clocks after en_a, and in a second wake-up WAKE clocks after it, each 100 ns after a clock edge | the first is not taken and the span starts at the next tick; the second starts the span |
| ten high while running, then a power-down | the wake-up waits TEST_WAIT, and no tick before it is taken |
| ten low while powered down | the wake-up waits WAKE alone |
| TICK toggling every 7 us for 2 ms while powered down | nothing counted, valid, sel_ntc and stall low, the first reading after en rises |
| sensors 11, sensor 1 at 27 C and sensor 2 at 70 C | the tags alternate over four conversions, and each pair of counts lies within one clock (plus jitter) of its sensor's nominal counts |
| the same four conversions | en2_a rises one clock after each NTC phase of sensor 1 begins, falls one clock after each conversion of sensor 2 ends, and has no other edge |
| sensors from 01 to 10 about one tick before an NTC phase of sensor 1 ends | en2_a rises within 4 clocks, sensor 1's conversion ends clean, sensor 2's PTAT span starts at the first tick WAKE2 clocks after en2_a rose with ticks of sensor 2 before it, and three conversions of sensor 2 follow with en2_a high |
| ten and tsel2 high, sensors 01 and then 11 | en2_a equal to en_a from the third clock, through conversions of sensor 1 alone and then in turn |
| en low in an NTC phase of sensor 2 with ten and tsel2 high | en2_a low with en_a, rises with en_a, and the wake-up waits TEST_WAIT |
| ten and tsel2 low in a PTAT phase of sensor 2, sensors 11 | the abort restarts sensor 2's conversion, and sensor 1's follows |
| en low in an NTC phase of sensor 2, sensors 11 | en2_a low within 3 clocks; after the wake-up sensor 1 converts first, and en2_a rises once, one clock after its NTC phase begins |
| first tick WAKE2 - 1 clocks after en_a with sensors 10, and in a second wake-up WAKE2 clocks after it, each 100 ns after a clock edge | en2_a rises with en_a; the first tick is not taken and the span of sensor 2 starts at the next tick; the second starts the span |

The first reading after each wake-up is checked whole. Its PTAT span must start at the first tick after
the wait, and valid must rise within the time of the table in the power-down section, from its shortest
less 12 jitter sigmas to its longest plus four clocks and 12 jitter sigmas. The bench prints that time as a
WAKE line.

benches/tacora_seq_reset_tb.sv holds four copies through reset with the clock running: one with tick, ten
and tsel at X, one with them undriven, one with ticks running and the test pins at X, and one with tick,
ten, tsel and tsel2 at X and en low throughout. en is high for the first two, and rises 0.5 ms after reset
for the third, which takes the two sensors in turn and must reach a conversion of each. It samples every
output bit on each falling clock edge for 20 ms after reset and counts each bit once that is ever X or Z.

en itself is never X there. en_a is the synchronized en, so an unknown en would show on en_a, and the host
must drive en. The same holds for sensors, which ssel follows, so each copy has it at a defined level (01,
10, 11 and 11). en2_a follows ten and tsel2 together, and an unknown pair would show on it. tsel2 is
therefore held low in the first three copies, whose ten is X or undriven, and is X only in the fourth,
whose low en holds en2_a low.

The planted fault tests/faults/window_low_bound.patch moves the window's lower bound by one clock. The window
edge case then fails.

| Run | Result |
|---|---|
| `signoff sim signoff/tacora.toml rtl --corner tt` on commit 251dfe8 | checks 217, failures 0, reset_samples 40,008, unknowns 0; logic_bench and logic_reset met |
| the fault's patch applied to a copy of rtl/, benches/ and model/ of commit 251dfe8, `python3 benches/rtl.py` | checks 195, failures 5, all in the window edge case |
| the bench of commit 251dfe8 on the sequencer before aborts returned to the PTAT phase (Icarus, seed 1) | checks 213, failures 12, in the burst, the two NTC test pin changes and the window edges |
| `signoff sim signoff/tacora.toml convert --corner tt --samples 0` on commit 251dfe8, the sequencer inside ngspice at PERIODS = 4 | count_err_clk 0.423, trim_err_c 0.362 C, model_err_c 0.049 C, one shim reversal; main_typ, model_agreement and supply_current met at tt |
| `signoff sim signoff/tacora.toml rtl --corner tt` on commit 434cb70 (WAKE = 800) | checks 530, failures 0, reset_samples 40,008, unknowns 0; logic_bench and logic_reset met |
| the fault's patch applied to a copy of rtl/, benches/ and model/ of commit 434cb70, `python3 benches/rtl.py` | checks 500, failures 5, all in the window edge case |
| the bench of commit 434cb70 on copies of its sequencer with one change each (Icarus, seed 1): no wake-up wait; the wait loaded as WAKE, without the synchronizer's two clocks; loaded one clock longer; no TEST_WAIT on a wake-up with ten high; stall running while powered down; valid kept at power-down; the phase's tick count kept at power-down; en through one flop | failures 26, 2, 1, 3, 10, 24, 32 and 24 |
| `signoff sim signoff/tacora.toml convert --corner tt --samples 0 --schematic` on commit 5cc7df3, each run woken through the sequencer (EN not yet used inside the blocks) | count_err_clk 0.675, trim_err_c 0.363 C, model_err_c 0.036 C, no shim reversal; main_typ, model_agreement and supply_current met at tt |
| CI run R8 (README) on commit 3b017b1, WAKE = 560, with the analog blocks' power-down and the curvature term | logic_bench 0 failures of 530 checks, logic_reset 0 unknowns, window_low_bound caught; convert count_err_clk 0.60 to 0.80, trim_err_c 0.003 to 0.135 C, model_err_c 0.033 to 0.082 C, no step retries |
| `signoff sim signoff/tacora.toml rtl -j 1 --out build/rtl_run` on commit a9c230a (two sensors, WAKE2 = 1600) | checks 973, failures 0, reset_samples 80,008, unknowns 0; logic_bench and logic_reset met |
| `signoff sim signoff/tacora.toml rtl -j 1` with WAKE2 = 640 and the sensor-2-alone case changing sensors about one tick before sensor 1's NTC phase ends (commit 3a2bfe5) | checks 973, failures 0, reset_samples 80,008, unknowns 0; logic_bench and logic_reset met |
| the fault's patch applied to a copy of rtl/, benches/ and model/ of commit a9c230a, `python3 benches/rtl.py` | checks 939, failures 5, all in the window edge case |
| the bench of commit a9c230a on copies of its sequencer with one change each (Icarus, seed 1): no WAKE2 wait; core 2 not woken before its conversion; no test-mode hold of en2_a; tsel2 left out of the test pin change; sensor not updated; en2_a not gated by en; no turn to the other sensor; an abort passing to the other sensor; core 2's wait loaded one clock shorter; loaded one clock longer | failures 4, 7, 4, 11, 13, 13, 8, 5, 2 and 1 |

In CI run R4 (README, commit 99c4d03) signoff planted the fault and logic_bench failed, so the fault was
caught, while the bench without it gave 217 checks and 0 failures.
