# digital-sequencer-time-zero-clear

Cause: in the first reset test the inputs were set low at time zero, and the
RTL sequencer printed x on run, reset and ready for the whole power-down. Its
flip-flops clear on the falling edge of clear_n, and a clear_n that is low
from time zero gives Icarus no edge, while the gated clock is held low by the
clock gate. The gate netlist cleared, because the kit's flip-flop models
treat RESET_B as a level.
Fix: benches/sequencer_reset.sv leaves enable and bias_ready at x until
12.3 ns and then applies the clear, as a supply ramp does. A testbench or
model that drives bias_ready low from time zero will see the same x outputs
from the RTL.
Run that showed it: a scratch testbench in /tmp compiled with
`iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1` against the kit's Verilog.
