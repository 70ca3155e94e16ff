# Constraints of kakri_seq, read by the flow
set period 1000.0

# clock
create_clock -name clk -period $period [get_ports clk]
# The 2 ns edge is a full-swing ramp, so 1.2 ns between the Liberty's 20% and 80% points
set_input_transition 1.2 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ready is sampled by the chip's logic on clk, which gets half the period
set_output_delay -clock clk -max [expr {0.5 * $period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# en and por clear the two synchronisers asynchronously, and bias_ok comes from the
# analog bias. None of the three has a phase to clk. The state machine is cleared by the
# en synchroniser's output, so its release is timed as recovery and removal against clk,
# and only the synchronisers' first stages see a release with no phase. We bound these
# paths to 20 ns, a fiftieth of the period, in place of a check against clk, and drop
# their hold and removal checks. The zero input delay only gives the ports a clock for
# the timer.
set asynchronous [get_ports {en por bias_ok}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# run, boost and dac drive level shifters into the analog blocks, which have no clock
# and settle in microseconds. trim is static, set once at trim, and reaches only dac
# through the table. Both get the same 20 ns bound and no hold check.
set static [get_ports {trim[*]}]
set analog [get_ports {run boost dac[*]}]
set_input_delay -clock clk 0.0 $static
set_output_delay -clock clk 0.0 $analog
set_max_delay 20.0 -ignore_clock_latency -from $static
set_max_delay 20.0 -ignore_clock_latency -to $analog
set_false_path -hold -from $static
set_false_path -hold -to $analog
