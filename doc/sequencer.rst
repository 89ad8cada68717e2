Lavets wake-up sequencer
========================

The sequencer (rtl/lavets_sequencer.sv) starts the channel after enable and
the bias have come up. It is held clear while enable or bias_ready is low.
The clear is asserted at once and released through a two-stage
synchronizer, whose output is run. Reset is then held for RESET_PERIODS
clk periods and is released on a rising clk edge, when ready rises. The
flip-flops are clocked through the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1, instanced by name), which enable opens, so no
hd cell toggles in power-down while clk keeps running.

Enable reaches the gate's latch asynchronously. A runt on the gated clock
is harmless, because every flip-flop is held clear whenever enable moves
(bias_ready is low while enable is low and rises only after the bias has
started). Of the five flip-flops only the synchronizer's first stage can see
its clear released near a clock edge, since all the others hold zero at the
first edge after the release.

1 Ports
-------

The ports are listed below. All are logic levels of the hd cells.

==========  =========  =====================================================
Port        Direction  Description
==========  =========  =====================================================
clk         input      10 MHz pulse-repetition clock
enable      input      high runs the channel; asynchronous
bias_ready  input      high once the bias core current exceeds half of nominal
run         output     starts the clock generator
reset       output     holds the summing nodes and outputs in reset
ready       output     high when the output is valid, the inverse of reset
==========  =========  =====================================================

2 Timing
--------

The response to each event is given below, with edges counted as rising
edges of clk. RESET_PERIODS is a parameter of the RTL (default 3), and the
synthesized netlist uses the default.

=============================  ===============================================
Event                          Response
=============================  ===============================================
enable or bias_ready falls     run low, reset high, ready low, with no clock
clear released                 run rises at the second edge after the release
run rises                      reset falls and ready rises RESET_PERIODS edges later
enable low                     gated clock stops after the current clk high
=============================  ===============================================

With the default, ready follows the release of the clear by five edges, so
400 to 500 ns at 10 MHz depending on the phase of the release.

`make rtl` (tools/synth_sequencer.tcl, Yosys on the tt view) maps the RTL to
15 hd cells of 200.2 um2, five of them sky130_fd_sc_hd__dfrtp_1 and one the
clock gate (build/rtl/lavets_sequencer.stat, revision 9ff0bd9).

3 Testbench
-----------

benches/sequencer_bench.sv places the RTL inside the channel model
(model/lavets_channel_model.sv) and drives enable, forcing dut.bias_ready
where the case needs it. It counts the rising clk edges since the clear was
released and, from those, expects run at the second edge and ready and the
fall of reset RESET_PERIODS edges after run. The outputs are compared 1 ns
after every clk edge and 0.1 ns after every change of the clear, the
channel's ready is compared with the sequencer's, and run and ready must
rise on a rising clk edge. A release within 0.05 ns of a rising edge may be
taken by either edge, so such a wake has its edge counts skipped and
counted in the skipped figure. The stimulus uses a fixed seed (20251), and
the cases are listed below.

=========================================  =====  ==========================================
Case                                       Count  Timing
=========================================  =====  ==========================================
enable held high from the start            1      enable rises at 1 ns
wake-ups at random enable phases           16     enable low for 150 to 500 ns
enable-low pulses shorter than a period    12     1 to 90 ns, while running, in the reset
                                                  hold and while the bias starts
bias_ready falling while running           8      forced low for 1 to 300 ns, while
                                                  running and in the reset hold
=========================================  =====  ==========================================

The bench prints wakes, skipped, checks and failures, and the
sequencer_bench row holds failures to zero. A run with fewer than 1000
checks fails. The model is not yet in the project, so the bench has not run
on it and the row stands in signoff/pending.

tests/faults/sequencer_early_ready.patch is the planted fault of the logic.
It ends the reset hold one count early, so ready rises one period early, and
the sequencer_bench row must fail on it.

4 Reset test
------------

benches/sequencer_reset.sv runs three sequencers side by side, one cleared
by each of enable low, bias_ready low (a supply ramp with enable already
high) and both. The inputs are x until 12.3 ns and are then set, because an
asynchronous clear that is low from time zero gives an RTL simulation no
edge. The outputs are sampled every 25 ns, between clk edges, through four
periods of clear, the whole wake-up, a clear by enable alone or by
bias_ready alone, and one by both. Any
output that is x or z counts once in unknown_outputs. The test runs on the
RTL and on the gate netlist from `make rtl` with the kit's unit-delay cell
models, and fails if the netlist is missing or older than the RTL.

The results below are from
`signoff sim signoff/lavets.toml sequencer_reset --corner tt` on revision
9ff0bd9, which took 1.1 s.

=============  =======  ===============
View           Samples  unknown_outputs
=============  =======  ===============
RTL            81       0
gate netlist   81       0
=============  =======  ===============

5 Physical flow
---------------

flow/sequencer_flow.tcl takes the RTL through the stock OpenROAD flow
scripts ($FLOW_HOME, platform sky130hd) to the routed and finished block,
and checks the GDS with the flow's own KLayout deck. It works in
build/flow, deletes the previous run first, and uses two threads. The
settings are given below.

==================  =========================================================
Setting             Value
==================  =========================================================
clock               clk, 100 ns (10 MHz), 0.25 ns uncertainty
derate              0.95 early, 1.05 late (flow/constraint.sdc)
corners             slow ss_n40C_1v60, fast ff_n40C_1v95
hold margin         0.1 ns in repair (HOLD_SLACK_MARGIN), setup margin 0.1 ns
outputs             20 ns output delay, 20 fF load
enable, bias_ready  false paths, being asynchronous
die                 60 x 60 um, core 40 x 40 um
==================  =========================================================

The slack is timed again after the flow, one corner a session, on the
finished database with the flow's extracted parasitics (flow/report.tcl),
which also fails unless exactly one sky130_fd_sc_hd__dlclkp_1 is placed.
Violations are the detailed router's remaining DRC errors, its antenna
violations and the KLayout DRC count. The results below are from
`signoff sim signoff/lavets.toml sequencer_flow --corner tt` on revision
9ff0bd9, which took 78 s, 76 s of it in the flow.

==========  =================  ================
Corner      Setup slack, ns    Hold slack, ns
==========  =================  ================
slow        75.949             0.893
fast        78.533             0.099
==========  =================  ================

The routed block holds 372 um2 of cells at 25 % utilization. Routing,
antenna and KLayout DRC violations are all zero. The worst setup path runs
from the ready flip-flop to the reset port, and the worst hold path from
the synchronizer's second stage to the ready flip-flop. The flow's
`make lvs` fails as installed and is not run.
