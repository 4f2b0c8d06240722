# Sequencer through the kit's OpenROAD flow

We take the sequencer tacora_seq (rtl/tacora_seq.sv, PERIODS = 64) through the stock OpenROAD-flow-scripts
of the kit ($FLOW_HOME, platform ihp-sg13g2) from synthesis to the routed, filled block with its final
report and GDS, and then run the kit's KLayout DRC deck (sg13g2_minimal) on that GDS. flow/run.sh calls the
flow's own Makefile with flow/config.mk and flow/constraint.sdc and reads the RTL where it stands, so a
changed sequencer is taken as it is. All output goes to build/flow/ (`make flow`), or to the run folder
when signoff runs the bench `flow`. Nothing of the flow is copied into the repository.

## Settings

| Setting | Value | Why |
|---|---|---|
| Clock | 4 MHz, 250 ns | the sensor's counting clock |
| Synthesis | yosys read_slang | the RTL is SystemVerilog |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the stock flow repairs one corner unless given both |
| Derate | 0.95 early, 1.05 late, in the SDC | it applies at both corners |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some room above zero |
| CORE_UTILIZATION, PLACE_DENSITY | 50 %, 0.70 | a small die that still routes in under a minute |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl) | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 (flow/fastroute.tcl) | global routing spreads wires, so detailed routing mends less |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing (flow/fill.tcl) | decap cells are left out, and fill placed ahead of routing routes clean |
| NUM_CORES, OR_SEED | 2, 1 | CI's share of the machine, and a repeatable route |

The tracks and the layer adjustment matter most to run time. With the platform's own tracks and adjustment
(a trial run through routing, on a more loaded machine) pin access took 61 s against 8 s, and detailed
routing 133 s against 46 to 49 s.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | clock, 250 ns | |
| tick | its own clock, 10 us | it clocks the toggle flop alone; its shortest period is about 12 us |
| tick against clk | asynchronous clock groups | the toggle flop is read through the two-flop synchronizer |
| rst_n | false path | it comes from the host with no relation to clk, and reaches only the reset synchronizer and the tick toggle flop |
| internal reset, the reset synchronizer's output | timed against clk, recovery and removal | it resets every clk-domain flop |
| ten, tsel, tsel2 | false path | static test pins, read through a synchronizer |
| en | false path | the host's power enable, read through a synchronizer of its own |
| sensors | false path | the host's choice of sensors, read through a synchronizer of its own |
| n_ptat, n_ntc, sensor, valid, stall, ovf | output delay 50 ns (max), 0 ns (min) against clk | the host reads them on the same clock |
| sel_ntc, ssel | false path | they switch the analog muxes, which settle within the discarded first tick period of a phase |
| en_a, en2_a | false path | they power the analog blocks and core 2 up and down, and no tick is taken for WAKE or WAKE2 clocks after they rise |

OpenSTA reports recovery and removal in the path group asynchronous, and slack_ns takes that group in with
the others. In the netlists of F2 and F3 rst_n passes its input buffer to the reset pins of the two
synchronizer flops and the tick toggle flop, and to nothing else. In F3's netlist en passes its input
buffer to the first flop of its synchronizer alone.

## What the bench reads

benches/flow.py runs flow/run.sh and prints its figures from the flow's reports. It exits non-zero with no
figures when the flow fails, a report is missing or a line of a report can't be read.

- violations is the sum of the routing DRC violations after detailed routing (5_route_drc.rpt, checked
  against the router's last count in its log), the nets that the final antenna check finds, the max slew,
  capacitance and fanout violators of the final report, and the KLayout DRC items on the final GDS.
- The KLayout deck's global density and 800 um window coverage rules (Activ, GatPoly, Metal1 to Metal5,
  TopMetal1 and TopMetal2) are printed apart as drc_density and not counted. The block alone can't meet
  them, and the chip's fill around it will.
- slack_ns is the worst of setup and hold over both corners. flow/slack.tcl writes the worst slack of each
  path group at each corner into 6_corner_slack.rpt at the end of the final report, where the routed block
  is timed on its extracted parasitics.

tests/test_flow.py checks the reading on report excerpts in tests/cases/flow/.

## Results

Run F3: `python3 benches/flow.py build/flow` (`make flow`) on the files of commit aad8b45 (the sequencer
with its power-down and wake-up), 176 s on the shared development machine with 2 threads.

| Figure | Value |
|---|---|
| Routing DRC violations | 0 (253 after the router's first pass, 0 after its fourth) |
| Antenna nets | 0 |
| Max slew, capacitance and fanout violators | 0 |
| KLayout DRC items, density rules apart | 0 |
| KLayout density and coverage items (not counted) | 15 |
| violations | 0 |
| Worst setup slack | 198.875 ns (slow) |
| Worst hold slack | 0.113 ns (fast) |
| slack_ns | 0.113 ns |

| Corner | Setup, clk | Hold, clk | Recovery | Removal | Setup, tick | Hold, tick |
|---|---|---|---|---|---|---|
| slow | 198.875 ns | 0.272 ns | 247.411 ns | 0.551 ns | 9999.496 ns | 0.338 ns |
| fast | 199.526 ns | 0.113 ns | 248.992 ns | 0.214 ns | 9999.794 ns | 0.142 ns |

| Block | Value |
|---|---|
| Die | 193.8 x 193.8 um (37,543 um2), core 24,549 um2 |
| Cells | 822 (135 flip-flops, 55 clock buffers, 6 clock inverters, 96 repair buffers), 14,466 um2, 59 % of the core |
| Fill cells | 2,889 |

The power-down adds two flip-flops, en's synchronizer. The earlier run F2, `signoff sim
signoff/tacora.toml flow --out build/sim_flow` on commit 251dfe8 (the sequencer before the power-down),
gave the same violations, a worst hold slack of 0.114 ns (fast) and 794 cells with 133 flip-flops on a die
of 190.8 x 190.8 um. F1, on the sequencer before its window and test-mode abort, had 605 cells with 108
flip-flops on a die of 176.3 x 176.3 um. The utilization target sizes the die from the cell area.

Run F4, `signoff sim signoff/tacora.toml flow -j 2 --out build/flow_run` on commit a9c230a (the sequencer
with two sensors), took 111 s with 2 threads. It gave the same violations (0, with 15 density and coverage
items apart), a worst setup slack of 198.867 ns (slow) and a worst hold slack of 0.112 ns (fast). Its final
netlist holds 938 cells without fill, 156 of them flip-flops, on a die of 204.4 x 204.4 um. The second
sensor adds 21 flip-flops: the synchronizer of sensors, the three stages of tsel2 beside ten and tsel, en2_a,
core 2's 11-bit wait counter, ssel and sensor.

## Not covered

- The flow's LVS is not run: it fails as installed on this kit.
- The chip-level density rules are left to the chip's fill, as above.
