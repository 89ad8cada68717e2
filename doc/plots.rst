Lavets datasheet plots
======================

1 Plots
-------

The datasheet's plots are drawn by gnuplot from text that ngspice's
`wrdata` and the model's testbench write. The table below lists them.

======================  ==========================================  ==============================
File                    Shows                                       Source
======================  ==========================================  ==============================
doc/step_response.png   1 V step at a = 1/4 and 1/16                transistors and model, tt
doc/wake_up.png         enable to ready and output common mode      transistors, tt
doc/lavets_core.png     drawn core                                  layout (doc/layout.rst)
======================  ==========================================  ==============================

Every transistor run is a deck in benches/ run by `signoff sim` at tt,
with the sampler, OTA and CMFB extracted from their layouts (capacitance
only) and the bias, clock generator and sequencer as schematics. The plot
decks take a largest time step of 0.5 ns, and the decks behind the
specification's rows 1 ns (0.25 ns for offset and power). doc/ci_budget.rst
gives the gain and coefficient of step_fast within 0.12 % and 0.1 % of a
0.25 ns run for both steps, so figures are still read from the rows and
not from these plots.

2 Step response
---------------

.. image:: step_response.png
   :width: 100 %

The core, clock generator and bias (benches/core_fixture.spice) take a
differential step from -0.5 to +0.5 V, 5.75 periods after reset is
released, at each speed (benches/plot_step_fast.sp and plot_step_slow.sp).
The differential output is sampled 1 ns before each falling clk edge, where
the ADC reads it, and plotted against the period after the release of
reset. The a = 1/4 run shows 64 periods and the a = 1/16 run 96, which is
5.8 time constants after the step.

The ideal averager is run on the sampled input,

    y[k+1] = y[k] + a (x[k] - y[k]),     y[0] = 0,

from zero because reset leaves no differential charge on Ci. The lower
panel gives each curve less the ideal averager. In the committed plot the
transistor samples stay within 0.54 mV of it at a = 1/4 and within 1.06 mV
at a = 1/16.

The model curves are the channel model (model/lavets_channel_model.sv)
with its sequencer, run by Icarus on the same input and clock from
doc/plots/model_step_tb.sv, sampled at the same instants. Its parameters
are those that the model bench found from its block runs at tt, kept in
doc/plots/model_tt.svh. That file is made by `make model-tt` and names
the revision it was made at.

3 Wake-up
---------

.. image:: wake_up.png
   :width: 100 %

The whole channel (benches/channel_harness.spice and channel_fixture.spice,
as the wake bench uses them) wakes from power-down with enable rising 1 ns
before a rising clk edge and the input at zero differential on a
vdd/2 + 0.1 V common mode (benches/plot_wake.sp). The committed plot and the
figures below were made at vdd/2, before the deck moved to the upper edge of
the input range, and make plots remakes them. The upper panel gives enable,
bias_ready and ready. The middle panel gives the output common mode and
vcm, and the lower one their difference, as a trace and at the ADC's
sample instants. The run ends 0.8 us after ready. In the committed plot
ready rises at 900.8 ns, 601.8 ns after enable, and the sampled output
common mode settles 3.7 mV below vcm. The wake bench judges the
specification's figures on three enable timings at 0.25 ns.

4 Core layout
-------------

doc/lavets_core.png is drawn by `make plot` from the GDS that `make layout`
writes, and is described in doc/layout.rst. `make plots` requires it to be
present and does not redraw it.

5 Making the plots
------------------

`make plots` builds the netlists, the layout and the sequencer, runs the
three plot decks through `signoff sim` at tt, two at a time, into
build/plots, samples them (doc/plots/samples.tcl), runs the model's step
in Icarus and writes both PNGs. It stops with a message when gnuplot
(Debian package gnuplot-nox) is not installed, when doc/lavets_core.png or
doc/plots/model_tt.svh is missing, or when any run or sampled file is
missing. Each plot's title names the revision that made it. The revision
ends in -modified when the working tree differed from it.

The committed plots were made on revision fd64660, with the OTA's sinks
at W 42, L 3, the clock generator's gap loop on the driven phases and the
longer fingers. Their model curves come from a doc/plots/model_tt.svh
made by `make model-tt` on revision a6272f8 (the same circuits), whose
model bench printed a step error of 0.0748 % at tt, and `make plots` then
ran on the commit that holds it. Neither command was timed. The earlier
runs of the same targets, on revisions 5c58825 and 96f4e4c, drew the plots
before these changes.

doc/plots/model_tt.svh now holds the transfer table and transfer gain of
the model (doc/model.rst), made by `make model-tt` on revision 68378ba,
whose model bench printed a step error of 0.0529 % at tt. The step
testbench runs in Icarus with it, but the committed plots have not been
redrawn from it.

The model bench in `make model-tt` runs its OTA curve and its two
64-period steps at a largest step of 1 ns and its short step at 0.25 ns.
Its parameters change only with the leaves, so it is kept out of `make
plots`.
