# digital-sequencer-bench-blind-slips

Cause: the sequencer testbench passed two slips of the RTL with 0 failures
in 4499 checks. A clear driven by bias_ready alone went unseen because the
channel model dropped bias_ready in the same time step as enable, so the
two could not be told apart. A clock gate tied open went unseen because
every flip-flop is held clear while enable is low, so no output moves and
the reset test saw no unknown output either. The reset test did catch the
first slip (160 unknown outputs in each view), through the case in which
bias_ready is high while enable is low.
Fix: the model's bias_ready falls 0 to 50 ns after enable, by a fixed-seed
draw. The bench checks run, reset and ready just after enable falls while
bias_ready is still high, and fails on every rising edge of the gated clock
while enable is low. Both slips are planted faults aimed at sequencer_bench.
Runs that showed it: `tclsh benches/sequencer_bench.tcl` and
`tclsh benches/sequencer_reset.tcl` in scratch copies of revision d4018fa
with each slip applied, then of revision d84a324 (doc/sequencer.rst,
section 6).
