current_design tacora_seq

set clk_period 250.0

# ---- CLOCKS ----
create_clock -name clk -period $clk_period [get_ports clk]

# tick clocks the toggle flop alone. Its shortest period is about 12 us (48 clocks), taken as 10 us.
create_clock -name tick -period 10000.0 [get_ports tick]

# The toggle flop is read through the two-flop synchronizer, so tick and clk are not timed against each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks tick]

# ---- INPUTS ----
# rst_n comes from the host with no relation to clk. It reaches only the reset pins of the two-flop reset
# synchronizer and of the tick toggle flop, and those edges are not timed. The synchronizer's output resets
# every other flop, and its recovery and removal are timed against clk.
set_false_path -from [get_ports rst_n]

# ten, tsel and tsel2 are static test pins, en the host's power enable and sensors its choice of sensors,
# each read through a synchronizer.
set_false_path -from [get_ports {ten tsel[*] tsel2 en sensors[*]}]

# ---- OUTPUTS ----
set host_outputs [get_ports {n_ptat[*] n_ntc[*] sensor valid stall ovf}]
set_output_delay -max [expr 0.2 * $clk_period] -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs

# sel_ntc and ssel switch the analog muxes and have no clocked receiver. The muxes settle within the
# discarded first tick period of each phase, so the paths are not timed.
set_false_path -to [get_ports {sel_ntc ssel}]

# en_a and en2_a power the analog blocks and core 2 up and down and have no clocked receiver. No tick is
# taken for WAKE or WAKE2 clocks after they rise, so the paths are not timed.
set_false_path -to [get_ports {en_a en2_a}]

# ---- DERATE ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05
