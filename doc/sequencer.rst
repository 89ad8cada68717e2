Lavets wake-up sequencer
========================

The sequencer (rtl/lavets_sequencer.sv) starts the channel after enable and
the bias have come up. It is held clear while enable or bias_ready is low.
The clear is asserted at once and released through a two-stage
synchronizer, whose output is run. Reset is then held for RESET_PERIODS
clk periods and is released on a rising clk edge, and ready rises
SETTLE_PERIODS periods later, on a rising clk edge, once the output common
mode left by the release and the first transfer has decayed. The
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
ready       output     high when the output is valid, SETTLE_PERIODS after reset falls
==========  =========  =====================================================

2 Timing
--------

The response to each event is given below, with edges counted as rising
edges of clk. RESET_PERIODS (default 3) and SETTLE_PERIODS (default 2) are
parameters of the RTL, and the synthesized netlist uses the defaults.

=============================  ===============================================
Event                          Response
=============================  ===============================================
enable or bias_ready falls     run low, reset high, ready low, with no clock
                               (enable alone suffices, before the bias falls)
clear released                 run rises at the second edge after the release
run rises                      reset falls RESET_PERIODS edges later
reset falls                    ready rises SETTLE_PERIODS edges later
enable low                     gated clock stops after the current clk high
=============================  ===============================================

With the defaults, reset falls five edges and ready seven edges after the
release of the clear, so ready follows it by 600 to 700 ns at 10 MHz
depending on the phase of the release.

`make rtl` (tools/synth_sequencer.tcl, Yosys on the tt view) maps the RTL to
21 hd cells of 281.5 um2, seven of them sky130_fd_sc_hd__dfrtp_1 and one the
clock gate (build/rtl/lavets_sequencer.stat, revision d968875).

3 Testbench
-----------

benches/sequencer_bench.sv places the RTL inside the channel model
(model/lavets_channel_model.sv) and drives enable, forcing dut.bias_ready
where the case needs it. In the model bias_ready rises 200 ns after enable
and falls 0 to 50 ns after enable falls, by a draw of a fixed-seed xorshift
(seed 20251, in steps of 0.05 ns), so enable and bias_ready never fall
together unless the draw is zero. The bench counts the rising clk edges
since the clear was released and, from those, expects run at the second
edge, the fall of reset RESET_PERIODS edges after run and ready
SETTLE_PERIODS edges after that. The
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
                                                  and settling holds and while the bias
                                                  starts
bias_ready falling while running           8      forced low for 1 to 300 ns, while
                                                  running and in the reset and settling
                                                  holds
=========================================  =====  ==========================================

The sequencer_bench row holds failures to zero. A run with fewer than 1000
checks, 20 gap checks or 50 idle edges fails. The figures below are from
`tclsh benches/sequencer_bench.tcl`, `tclsh benches/sequencer_reset.tcl` and
`tclsh flow/sequencer_flow.tcl`, the commands of the three command benches,
run on the sources of revision d968875, RTL in the model in Icarus.

===========  =====
Figure       Value
===========  =====
wakes        37
skipped      0
gap_checks   37
idle_edges   102
gated_edges  0
checks       5274
failures     0
===========  =====

Three planted faults of the logic are aimed at this row, and each must make
it fail. tests/faults/sequencer_early_ready.patch ends the settling hold
one count early, so ready rises one period early.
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
slow        27.111             0.874
fast        28.929             0.0997
==========  =================  ================

On revision d84a324 the worst setup path at both corners ran from the
synchronizer's second stage to the run port, and the worst hold path from
the same flip-flop to the first bit of the period counter; the paths were
not listed again for d968875. The fast hold slack is the repair margin and
not a margin of the design. The flow pads every hold path until its slack
reaches about HOLD_SLACK_MARGIN (0.1 ns), so a figure near 0.1 ns at the
fast corner is what repair leaves, and it says only that the repair
converged. The slack of each output port, from the database and SDC of
revision d84a324 in a separate OpenROAD session, is given below; it was
not run on d968875.

======  ==============  ==============  ==============  ==============
Port    Setup slow, ns  Hold slow, ns   Setup fast, ns  Hold fast, ns
======  ==============  ==============  ==============  ==============
run     27.206          1.935           28.958          0.454
reset   75.925          2.918           78.525          0.814
ready   77.324          1.883           78.993          0.433
======  ==============  ==============  ==============  ==============

The routed netlist of revision d968875 holds 38 cells: the 7 flip-flops,
the clock gate, 6 hold buffers (sky130_fd_sc_hd__dlygate4sd3_1), 5 I/O
buffers (sky130_fd_sc_hd__clkdlybuf4s15_1 on enable, bias_ready and the
three outputs), a tie cell and 18 logic and clock tree cells.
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

7 Clock generator
-----------------

The clock generator (xschem/lavets_clkgen.sch) makes the two
non-overlapping phase families of the switched-capacitor core from clk,
drives the core's reset, and sets the coefficient through three static
role lines. It is built from sky130_fd_sc_hd cells and is simulated on
transistors in every channel deck. Its ports are listed below.

=============================  =========  ==============================================
Port                           Direction  Description
=============================  =========  ==============================================
clk                            input      10 MHz clock, high in the sample phase
run                            input      from the sequencer, starts the phases
speed, double_speed            input      coefficient code, asynchronous
reset_in                       input      from the sequencer
reset, reset_b                 output     core reset and its complement
p1, p1_b, p1e                  output     sample phase, complement and early copy
p2, p2_b, p2e                  output     transfer phase, complement and early copy
role1, role2, role4            output     group G1, G2 or G4 in the sampling role when high
role1_b, role2_b, role4_b      output     complements of the role lines
=============================  =========  ==============================================

7.1 Phases
~~~~~~~~~~

Each family starts only after the other family's main phase (p1 or p2) has
fallen at its load, so the output drivers lie inside the non-overlap loop.
The early copies p1e and p2e open at least 0.5 ns before their main phase,
and the gap between the families is at least 1 ns at the fast corner. The
p2 family is held low while reset is high. While run is low no phase
toggles, although clk keeps running.

7.2 Role lines
~~~~~~~~~~~~~~

A group in the sampling role switches like Cs0, and a group in the
integrating role sits in parallel with the fixed Ci. The role lines follow
the code as listed below.

=====  ============  =====  =====  =====  ====
speed  double_speed  role1  role2  role4  a
=====  ============  =====  =====  =====  ====
0      0             0      0      0      1/16
0      1             1      0      0      1/8
1      0             1      1      0      1/4
1      1             1      1      1      1/2
=====  ============  =====  =====  =====  ====

speed and double_speed each pass two sky130_fd_sc_hd__dfrtp_1 stages on
the fall of clk, taken after the run gate so that nothing toggles in
power-down. The role flip-flops read only the second stage, through an
or2 for role1 and an and2 for role4, and are clocked by the fall of p2e.
A group therefore changes role while its top plate is off the summing node
and its bottom plate still follows the output, which carries the right
charge in either direction. A period runs at the code that the pins held
at the fall of clk 150 ns before it starts, which is the code in the second
stage at the fall of p2e before it.

p2e does not run while reset is high, and there the role flip-flops are
clocked by the fall of p1 instead (an a21oi gate forms the role clock from
p2e, p1 and the buffered reset). That edge comes a few gate delays after
the synchronizer has moved on the fall of clk, so through the following
clk-high half the role lines already equal the second stage. The
sequencer releases reset on a rising clk edge, inside that half, and the
extra role clock edge that the release gives while p1 is high reloads the
value that the role flip-flops already hold. No role line can therefore
move while p1e or p1 is high, and the first period after reset follows the
same rule as every other period. While run is low every flip-flop is
cleared, and each group sits in the integrating role (a = 1/16).

The role flip-flops drive the lines from their own Q and Q_N outputs
(sky130_fd_sc_hd__dfrbp_1 for role1 and role2, dfrbp_2 for role4). The
estimated gate loads with wiring are 40 fF on role1 and role1_b, 75 fF on
role2 and role2_b and 150 fF on role4 and role4_b, and the schematic adds
its 10 fF wire estimate to each output.

7.3 Cells
~~~~~~~~~

The role lines replace the gated phase copies (p1g, p1g_b, p1eg, p2g,
p2g_b, p2eg) and the hold lines, with the speed flip-flop, its retiming
gate and every driver that served only them. The kit cells and their
transistors are compared below, counted from the netlists of `make
netlists` with each cell expanded from the kit's SPICE models.

=========================  =====  ===========  ============================================
Netlist                    Cells  Transistors  Cells clocked or switched every period
=========================  =====  ===========  ============================================
revision 97e4339           37     290          phase chains and drivers, the speed flip-flop
                                               and its a21o, and at speed 1 the six gated
                                               drivers (and2_2, nand2_4, and3_2)
revision 50ddc31           36     406          phase chains and drivers, four dfrtp_1, three
                                               dfrbp and the a21oi role clock
=========================  =====  ===========  ============================================

Seven flip-flops are now clocked every period in place of one, while the
gated drivers, whose outputs swung 100 fF each period at speed 1, are
gone. The role lines themselves move only when the code changes.

The simulation time follows the transistor count. Scratch decks of the
clock generator alone with its loads, at tt and speed 1, ran 2.5 us with a
largest time step of 1 ns, as the step decks do. The netlist of 97e4339
took 34.7 s of analysis time in 25415 iterations and that of 50ddc31 45.6
s in 24174, run side by side on the shared machine. Run one after the
other they took 28.1 and 48.4 s. The clock generator therefore costs
about 30 to 70 % more time a run than before, which none of the CI
figures in doc/ci_budget.rst include yet. None of this was measured on an
idle machine.

7.4 Testbench
~~~~~~~~~~~~~

benches/clkgen.sp drives clk through a kit buffer and loads every output
with its estimated gate load with wiring: 150 fF on p1, p1_b, p2, p2_b,
reset and reset_b, 100 fF on p1e and p2e, and the role loads of section
7.2. Run rises in the first p1 and falls in the last p2. Reset is released
10 ns into a p1, later than the sequencer does it, so that the role
clock's extra edge at the release falls while p1 is high. The pins hold 11
and then 00 in reset, the second change landing between the two falls of
clk before the release, so that the first period after reset must still
run at 11. They then go through every change between the four codes, each
once. The changes land inside p1, 0.2 ns before and after both clk edges,
and split across a fall of clk, with speed moving 0.2 ns before it and
double_speed 0.2 ns after it (or the other way round), which gives one
period of the code between. The figures are listed below. Times are taken
where a line crosses half the supply unless the table says otherwise.

==============  ===========================================================
Figure          Meaning
==============  ===========================================================
nonoverlap_ns   smallest gap between the families, at two falls and two
                rises of clk
early_ns        smallest lead of p1e or p2e over both halves of its
                bottom-plate gate
role_margin_ns  smallest time from a role line or complement coming within
                10 % of its final level to the next rise of p1e, over every
                change while running
role_glitches   role-line crossings while p1e or p1 is above 10 % of the
                supply
role_changes    role-line crossings while running (52 expected)
role_errors     p1 phases whose role lines differ from the code sampled on
                the fall of clk 150 ns before the period starts (a pin within
                1 ns of that fall may be taken either way)
reset_hold_ok   1 if p2 and p2e stay low and p2_b high while reset is high
stopped_ok      1 if no phase moves and every role line is cleared once run
                is low
power_uw        supply power over two periods at a steady code, loads
                included
==============  ===========================================================

The bench fails if any measure finds no event or the count of role-line
changes is not 52.

7.5 Results
~~~~~~~~~~~

The figures below are from the schematic of revision 13a2a33 (the clock
generator of 50ddc31 and the bench of 13a2a33), one corner a run, with

    signoff sim signoff/lavets.toml clkgen --corner C --out DIR

at the three locked corners (DIR build/sim_clkgen_tt, build/sim_clkgen and
build/sim_clkgen_ff), and with `signoff sim sweeps/crossings.toml clkgen
--corner C` at four crossed corners, among them ss_1v98_m40C, the least
gap of doc/crossings.rst section 3.5. The other six crossings ran on
revision f2a74fb, whose clock generator and bench are those of 13a2a33
(`signoff sim sweeps/crossings.toml clkgen --corner <the six> -j 3`).

==================  =============  ========  ==============  =============  ===========  ========
Corner              nonoverlap_ns  early_ns  role_margin_ns  role_glitches  role_errors  power_uw
==================  =============  ========  ==============  =============  ===========  ========
tt                  2.221          1.070     2.114           0              0            37.0
ss_1v62_m40C        1.804          0.970     0.964           0              0            29.7
ff_1v98_85C         1.610          0.767     1.501           0              0            46.1
ss_1v98_m40C        1.224          0.597     0.635           0              0            53.9
sf_1v62_m40C        3.273          1.880     3.489           0              0            29.4
ff_1v98_m40C        1.431          0.710     1.265           0              0            44.9
fs_1v98_85C         1.882          0.796     1.705           0              0            45.6
ss_1v62_85C         2.119          0.984     1.371           0              0            36.1
ff_1v62_85C         2.333          1.146     2.339           0              0            30.3
ss_1v62_m40C_rclow  1.804          0.970     0.964           0              0            29.7
ff_1v98_85C_rchigh  1.610          0.767     1.501           0              0            46.1
fs_1v62_m40C        2.670          1.241     2.534           0              0            29.7
sf_1v98_85C         1.943          0.970     1.829           0              0            45.4
==================  =============  ========  ==============  =============  ===========  ========

Every run counted 52 role-line changes and gave reset_hold_ok and
stopped_ok of 1. The smallest role margin belongs to role2_b at every
corner, the Q_N output of a dfrbp_1 into 85 fF, which comes within 10 % of
its level 1.28 ns after crossing half the supply at ss_1v62_m40C. role4
and role4_b on the dfrbp_2 take 1.21 ns there, and role1 and role1_b
0.76 ns.

Revision aae5a16 gave a gap of 2.273, 1.916 and 1.667 ns and a lead of
1.104, 1.011 and 0.796 ns at the three locked corners, 3.392 and 1.912 ns
at sf_1v62_m40C and 1.866 and 0.832 ns at fs_1v98_85C. Revision bfe1135
gave 1.292 and 0.632 ns at ss_1v98_m40C and 1.486 and 0.733 ns at
ff_1v98_m40C (doc/crossings.rst section 3.5). The gap now moves by -0.12
to +0.02 ns and the early lead falls by 0.02 to 0.04 ns. The early and late taps
no longer carry the inputs of the gated copies and switch sooner. That is
the likely cause, but it was not run apart. The least role margin of all,
0.635 ns at ss_1v98_m40C, comes where the early lead and gap that the role lines
settle in are shortest. The power is not comparable with that of the
earlier bench, whose gated drivers switched every period at speed 1.

The sequencer's transistor deck (benches/sequencer_tr.sp, which now also
requires the role lines to stay low in power-down) gave bias_to_ready_ns
470.67, reset_periods 3 and powerdown_ok 1 at tt with the clock generator
of 50ddc31 (`signoff sim signoff/lavets.toml sequencer_tr --corner tt
--out build/sim_sequencer_tr`, synthesized sequencer and schematic clock
generator), as before the change. With the settling hold, `signoff sim
signoff/lavets.toml sequencer_tr --corner ss_1v62_m40C` on revision c470dc8
gave bias_to_ready_ns 671.11, reset_periods 3, reset falling 0.65 ns after
the rising clk edge at 950 ns, ready 200 ns after the fall of reset, and
powerdown_ok 1.
