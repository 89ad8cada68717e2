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
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {run reset ready}]
set_load 0.02 [get_ports {run reset ready}]

# ---------------------------------------------------------------- derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05
