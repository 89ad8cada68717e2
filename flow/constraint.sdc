# ------------------------------------------------------------------------
# constraint.sdc   sequencer timing, 10 MHz clk, 5 % derate
# ------------------------------------------------------------------------

current_design lavets_sequencer

set period 100.0

# ---------------------------------------------------------------- clock

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# ---------------------------------------------------------------- ports
# enable and bias_ready are asynchronous. They reach the flip-flops only
# through the clear, whose release is synchronized by two stages, and the
# clock gate's latch, so no path from them is timed.

set_false_path -from [get_ports {enable bias_ready}]
set_input_transition 0.5 [get_ports {clk enable bias_ready}]
set_load 0.02 [get_ports {run reset ready}]

# ---------------------------------------------------------------- outputs
# reset drives the core's switches through buffers and ready leaves the
# channel as a level. Neither is sampled on clk, so their hold requirement
# at the port is zero.
# run meets clk in a nand2 of the clock generator, so it must settle while
# clk is still high. Its output delay adds the 50 ns low phase to the
# margin, which leaves run 30 ns after the launching edge where the margin
# alone would leave 80 ns. It stays on the rising edge so that its hold is
# checked against the edge that launches it.

set output_margin [expr {0.2 * $period}]
set low_phase     [expr {0.5 * $period}]

set_output_delay -clock clk -max $output_margin [get_ports {reset ready}]
set_output_delay -clock clk -min 0.0            [get_ports {reset ready}]
set_output_delay -clock clk -max [expr {$output_margin + $low_phase}] [get_ports run]
set_output_delay -clock clk -min 0.0                                   [get_ports run]

# ---------------------------------------------------------------- derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05
