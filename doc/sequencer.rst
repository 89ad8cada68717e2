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
(the clear follows enable at once, whatever bias_ready does, and bias_ready
rises only after the bias has started). Of the five flip-flops only the
synchronizer's first stage can see its clear released near a clock edge,
since all the others hold zero at the first edge after the release.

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
                               (enable alone suffices, before the bias falls)
clear released                 run rises at the second edge after the release
run rises                      reset falls and ready rises RESET_PERIODS edges later
enable low                     gated clock stops after the current clk high
=============================  ===============================================

With the default, ready follows the release of the clear by five edges, so
400 to 500 ns at 10 MHz depending on the phase of the release.

`make rtl` (tools/synth_sequencer.tcl, Yosys on the tt view) maps the RTL to
15 hd cells of 200.2 um2, five of them sky130_fd_sc_hd__dfrtp_1 and one the
clock gate (build/rtl/lavets_sequencer.stat, revisions 9ff0bd9 and
d84a324).

3 Testbench
-----------

benches/sequencer_bench.sv places the RTL inside the channel model
(model/lavets_channel_model.sv) and drives enable, forcing dut.bias_ready
where the case needs it. In the model bias_ready rises 200 ns after enable
and falls 0 to 50 ns after enable falls, by a draw of a fixed-seed xorshift
(seed 20251, in steps of 0.05 ns), so enable and bias_ready never fall
together unless the draw is zero. The bench counts the rising clk edges
since the clear was released and, from those, expects run at the second
edge and ready and the fall of reset RESET_PERIODS edges after run. The
outputs are compared 1 ns after every clk edge and 0.1 ns after every
change of the clear, the channel's ready is compared with the sequencer's,
and run and ready must rise on a rising clk edge. A release within 0.05 ns
of a rising edge may be taken by either edge, so such a wake has its edge
counts skipped and counted in the skipped figure.

Two checks aim at power-down. 10 ps after every fall of enable at which
bias_ready is still high, run and ready must be low and reset high
(gap_checks counts these). Every rising edge of the gated clock
(dut.sequencer.gated_clk) while enable has been low for more than 2 ns is
a failure and is counted in gated_edges, and idle_edges counts the rising
clk edges in the same windows. The 2 ns allow for the clock gate's unit
delay. The stimulus uses a fixed seed (20251), and the cases are listed
below.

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

The sequencer_bench row holds failures to zero. A run with fewer than 1000
checks, 20 gap checks or 50 idle edges fails. The figures below are from
`signoff sim signoff/lavets.toml sequencer_bench sequencer_reset
sequencer_flow --corner tt -j 2` on revision d84a324, RTL in the model in
Icarus.

===========  =====
Figure       Value
===========  =====
wakes        37
skipped      0
gap_checks   37
idle_edges   99
gated_edges  0
checks       4618
failures     0
===========  =====

Three planted faults of the logic are aimed at this row, and each must make
it fail. tests/faults/sequencer_early_ready.patch ends the reset hold one
count early, so ready rises one period early.
tests/faults/sequencer_bias_clear.patch drives the clear from bias_ready
alone, and tests/faults/sequencer_open_gate.patch ties the clock gate's
enable high. Section 6 gives what each did to the benches.

4 Reset test
------------

benches/sequencer_reset.sv runs three sequencers side by side, one cleared
by each of enable low, bias_ready low (a supply ramp with enable already
high) and both. The inputs are x until 12.3 ns and are then set, because an
asynchronous clear that is low from time zero gives an RTL simulation no
edge. The outputs are sampled every 25 ns at a quarter of a phase from the
clk edges (12.5 and 37.5 ns into each 50 ns phase), never on an edge,
through four periods of clear, the whole wake-up, a clear by enable alone
or by bias_ready alone, and one by both. Any output that is x or z counts
once in unknown_outputs.

The test runs on three views of the sequencer with the kit's own hd cell
models (primitives.v and sky130_fd_sc_hd.v, compiled with -DFUNCTIONAL and
-DUNIT_DELAY=#1): the RTL, the gate netlist of `make rtl`
(build/rtl/lavets_sequencer.v) and the routed netlist of `make route`
(build/flow/lavets_sequencer.v, the flow's 6_final.v with its clock tree,
hold buffers and I/O buffers). It fails if either netlist is missing or
older than a source that it is built from. A view with fewer than 80
samples fails. The results below are from the run named in section 3.

=============  =======  ===============
View           Samples  unknown_outputs
=============  =======  ===============
RTL            80       0
gate netlist   80       0
routed         80       0
=============  =======  ===============

5 Physical flow
---------------

`make route` (flow/route_sequencer.tcl) takes the RTL through the stock
OpenROAD flow scripts ($FLOW_HOME, platform sky130hd) to the routed and
finished block, checks the GDS with the flow's own KLayout deck, and copies
the routed netlist to build/flow/lavets_sequencer.v once the flow has
finished. It works in build/flow, deletes the previous run first, and uses
two threads. `make build` runs it, so the flow runs once a build and both
the reset test and sequencer_flow read its results. It took 147 s on
revision d84a324 on a machine shared with other runs. The settings are
given below.

==================  =========================================================
Setting             Value
==================  =========================================================
clock               clk, 100 ns (10 MHz), 0.25 ns uncertainty
derate              0.95 early, 1.05 late (flow/constraint.sdc)
corners             slow ss_n40C_1v60, fast ff_n40C_1v95
hold margin         0.1 ns in repair (HOLD_SLACK_MARGIN), setup margin 0.1 ns
reset, ready        20 ns output delay (max), 0 ns (min), 20 fF load
run                 70 ns output delay (max), 0 ns (min), 20 fF load
enable, bias_ready  false paths, being asynchronous
die                 60 x 60 um, core 40 x 40 um
==================  =========================================================

run meets clk in a nand2 of the clock generator, so it must settle before
clk falls. Its maximum output delay is the 20 ns margin plus the 50 ns low
phase, which leaves it 30 ns after the launching edge, where the margin
alone would leave 80 ns. The delay stays on the rising edge, so that the
hold of run is checked against the edge that launches it. reset and ready
are not sampled on clk, so their hold requirement at the port is zero.

sequencer_flow times the routed block again, one corner a session, on the
finished database with the flow's extracted parasitics (flow/report.tcl),
which also fails unless exactly one sky130_fd_sc_hd__dlclkp_1 is placed.
It fails if the routed block is missing or older than the RTL, the flow
settings, the constraints or the flow scripts. Violations are the detailed
router's remaining DRC errors, its antenna violations and the KLayout DRC
count. The results below are from the run named in section 3, on the
routed hd cells.

==========  =================  ================
Corner      Setup slack, ns    Hold slack, ns
==========  =================  ================
slow        27.206             0.907
fast        28.958             0.113
==========  =================  ================

The worst setup path at both corners runs from the synchronizer's second
stage to the run port, and the worst hold path from the same flip-flop to
the first bit of the period counter. The fast hold slack is the repair
margin and not a margin of the design. The flow pads every hold path until
its slack reaches HOLD_SLACK_MARGIN (0.1 ns), so a figure a little above
0.1 ns at the fast corner is what repair leaves, and it says only that
the repair converged. The slack of each output port, from the same
database and SDC in a separate OpenROAD session, is given below.

======  ==============  ==============  ==============  ==============
Port    Setup slow, ns  Hold slow, ns   Setup fast, ns  Hold fast, ns
======  ==============  ==============  ==============  ==============
run     27.206          1.935           28.958          0.454
reset   75.925          2.918           78.525          0.814
ready   77.324          1.883           78.993          0.433
======  ==============  ==============  ==============  ==============

The routed netlist holds 31 cells: the 5 flip-flops, the clock gate and 10
logic cells, 5 hold buffers (sky130_fd_sc_hd__dlygate4sd3_1), 5 I/O buffers
(sky130_fd_sc_hd__clkdlybuf4s15_1 on enable, bias_ready and the three
outputs), 4 clock tree cells and a tie cell.
Routing, antenna and KLayout DRC violations are all zero. The flow's
`make lvs` fails as installed and is not run.

6 Slips tried
-------------

Each slip was applied as a patch to a scratch copy of the sources, the gate
netlist was made again with tools/synth_sequencer.tcl, and the bench and the
reset test were run there (RTL and gate netlist, the routed view of
section 4 did not exist yet). The first runs used the bench, model and
reset test of revision d4018fa, and the second those of revision d84a324.
The clock gate was tied open in two ways, by tying its enable high and by
replacing the cell with an assignment (GCLK = CLK), and both gave the same
figures.

==========================  ================================  ==================================
Slip                        Revision d4018fa                  Revision d84a324
==========================  ================================  ==================================
clear from bias_ready only  bench 0 failures in 4499 checks,  bench 262 failures in 4618 checks,
                            reset test 160 unknown outputs    reset test 160 unknown outputs
                            in each view                      in each view
clock gate tied open        bench 0 failures in 4499 checks,  bench 99 failures (gated_edges 99),
                            reset test 0 unknown outputs      reset test 0 unknown outputs
==========================  ================================  ==================================

The reset test already caught the first slip, because the sequencer whose
bias_ready is high while enable is low is never cleared and its
flip-flops stay x. The bench missed it, because the model dropped
bias_ready in the same step as enable. Nothing caught the open gate,
because every flip-flop is held clear while enable is low and no output
moves. Both slips are now [[fault]] entries aimed at sequencer_bench
(tests/faults/sequencer_bias_clear.patch and
tests/faults/sequencer_open_gate.patch), beside the early ready.
