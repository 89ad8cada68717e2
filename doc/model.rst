Lavets channel model
====================

model/lavets_channel_model.sv is a real-number SystemVerilog model of the
whole channel for the chip's simulations. Once a period it transfers the
sampled input into the charge held on Ci and drives the output from that
charge through the OTA's DC transfer curve::

    u[n] = (1 - a) u[n-1] + a (x[n] + offset),   then u[n] -= settle (u[n] - u[n-1])
    y[n] = the output for which y + e(y) = u[n],   e(y) = (y / A) (1 + |y / V|^p)

Near mid-scale e(y) = y / A, so y[n] = (1 - a) y[n-1] + a x[n] / (1 + 1/A),
the averager's own equation. The charge u, not the output, is what Ci keeps
from period to period, so finite gain and swing act on the output alone, as
they do in the circuit. The wake-up sequence runs through the real
sequencer RTL.

1 Interface
-----------

The module carries the channel's ports, with real values on the analog
pins. The parameters are listed below, and section 2 gives their sources.

==================  ==========  =====================================================
Parameter           Default     Meaning
==================  ==========  =====================================================
RESET_PERIODS       3           passed to the sequencer
GAIN                1000        OTA DC gain A
SWING_POSITIVE      1.2 V       V for y above zero, where the OTA's secant gain halves
SWING_NEGATIVE      1.2 V       V for y below zero
SHARPNESS           2           p, how sharply the gain falls off
A_FAST, A_SLOW      1/4, 1/16   coefficient a at speed 1 and 0
OFFSET              0 V         output offset, differential
SETTLE_ERROR        0           share of each p2 transfer left unsettled
BIAS_READY_NS       200 ns      bias start-up time from enable
==================  ==========  =====================================================

Inside the module, bias_ready is low at once when enable falls and rises
BIAS_READY_NS after enable rises, unless enable has fallen meanwhile. The
instance `sequencer` of rtl/lavets_sequencer.sv makes run, reset and ready
from clk, enable and bias_ready. A testbench can reach both and force
bias_ready.

Timing follows the circuit. The input is sampled at the falling clk edge
(the end of p1), the transfer is computed there, and the new output is
driven from the next rising edge, so it holds for a whole period and is
valid through the sample phase. It should be read at the falling edge,
as the ADC does. The speed is taken at each rising edge and holds for that
period. While reset is asserted the charge is cleared and both outputs sit
at (vdd + vss)/2. Reset is released on a rising edge and the first transfer
follows at the falling edge of the same period.

The model runs in Icarus (iverilog -g2012) with the kit's functional cell
models, which the sequencer's clock gate needs. `make lint-model` compiles
it there and lints it with Verilator 5.046 (`--lint-only -Wall --timing`),
with the kit's primitives.v and sky130_fd_sc_hd.v read as libraries (-v),
so their own style warnings are not reported. Verilator reads the kit's
UDPs that way. The sequencer has no timescale while the model declares
timeunit 1 ns, so Verilator is given `--timescale 1ns/1ps`. No Verilator
simulation has been run.

2 Bench
-------

The `model` bench (benches/model.tcl, a command bench of
signoff/lavets.toml) runs once per corner. It writes three transistor decks
around the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in which the
sampler, OTA and CMFB are extracted (capacitance only) and the bias and
clock generator are schematics. The OTA curve deck and the short step run
one after the other beside the long step, so two ngspice runs at most share
the machine. The short step keeps a largest time step of 0.25 ns, and the
OTA curve and the 64-period step take 1 ns, as the step benches do
(doc/ci_budget.rst).

=====================  =====================================================  ===========
Deck                   What it gives                                          Length
=====================  =====================================================  ===========
model_ota              A, V and p from a staircase of the OTA and bias in     4.5 us
                       feedback, and the unit capacitance at 1 MHz
model_block            offset and settling error, from a 0.5 V step of the    13.6 periods
                       core with clock generator and bias
                       (benches/core_fixture.spice)
model_step             the compared 1 V step of the same fixture              74.6 periods
=====================  =====================================================  ===========

The OTA is swept as a staircase in a transient rather than by .dc,
because a .dc sweep needed gmin or source stepping at every point under the
flow's HSPICE compatibility and fell back to a transient operating point at
every point at ss_1v62_m40C (doc/failures/model-ota-sweep-cutoff.md). The
forcing voltage climbs in 50 mV levels of 100 ns to 1 V and then falls to
-1 V, and the output and the OTA's input are read 1 ns before the end of
each level. The gain and offset are fitted to the five points nearest zero
output, and V and p to the points whose secant gain is at least a twentieth
of A, by least squares on the OTA's input.

The coefficient comes from the extracted sampler in $SIGNOFF_NETLIST. Each
MIM unit is given the capacitance that the kit's model has at the corner,
measured in the OTA deck, and each wire capacitor its extracted value. For
each half, Cs sums what joins the summing side (summing node and the Cs top
plates connected in p2) to the Cs bottom plates, and Ci what joins it to
the output. A capacitor to the other half's far side counts against the
ratio. The switched units count at the fast speed only. Each half averages
with its own a, and the differential output with their mean, so a is the
mean of the halves' Cs / (Cs + Ci).

The short step starts from reset released at 400 ns and steps from -0.25 V
to +0.25 V differential at 775 ns, after four updates, at the 1/4 speed.
The step fitter (tools/step_fit.tcl) fits both stretches with a shared
coefficient, and the offset is the mean of the two fitted final values. The
settling error is read in the p2 phase that first carries the new input.
Three readings 3, 8 and 13 ns before the rising clk edge give the
exponential's final value, and the error is the share of the p2 move left
at the last reading.

The compared step uses the same fixture at the 1/4 speed, with reset
released at 700 ns, three updates at -0.5 V and the step to +0.5 V at
975 ns. The model takes the same step in Icarus through benches/model_tb.sv,
which starts the bias at 5 ns and checks that its sequencer releases reset
on the same 700 ns edge. Both are read once a period from 1150 ns, the
transistors 1 ns before each falling clk edge, over 64 periods.
step_error_pct is the largest difference over those 64 samples in percent
of the 1 V step. The 1/4 speed is used because its larger per-period moves
exercise the OTA's slewing and the curve, and the slow coefficient is
checked by coefficient_slow. The periods before the step are the fixture's
reset time and three updates, the fewest that leave a 1 V swing at the
output.

thd_db is taken on the model alone, from a second instance in the same
testbench, with a 1 V peak-to-peak differential sine of 7 cycles in 1024
periods (68.4 kHz) at the 1/4 speed. The first 128 periods are skipped,
and harmonics 2 to 9 are summed against the fundamental.

3 Results
---------

The table below gives every figure that the bench printed at each
corner, from one run of

    signoff sim signoff/lavets.toml model --corner CORNER --out build/scratch/model_CORNER

for tt, ss_1v62_m40C and ff_1v98_85C on revision 8637bc9 (ss_1v62_m40C on
the same files before short_dc_gain and short_a_fast were printed). The
source column says where each figure comes from: extracted means a run of
the transistor decks with the sampler, OTA and CMFB extracted and the bias
and clock generator as schematics, and model means the Icarus run. The
step error compares the two.

==================  ==========  ============  ===========  =====================================
Figure              tt          ss_1v62_m40C  ff_1v98_85C  Source
==================  ==========  ============  ===========  =====================================
step_error_pct      0.0611      0.2047        0.0420       model against extracted, 1 % max
thd_db              -86.96      -84.60        -65.87       model, -46 dB max (stretch)
a_fast              0.24986     0.24988       0.24984      extracted capacitances
a_slow              0.062346    0.062366      0.062321     extracted capacitances
a_slow_p, a_slow_n  0.062288,   0.062316,     0.062255,    extracted capacitances
                    0.062403    0.062416      0.062388
cs_fast_ff          278.02      319.53        240.21       extracted capacitances
cs_slow_ff          55.51       63.82         47.95        extracted capacitances
ci_ff               834.90      959.43        721.49       extracted capacitances
gain                1947.7      2061.5        535.8        extracted OTA staircase
gain_db             65.79       66.28         54.58        extracted OTA staircase
swing_positive_v    0.6466      0.6056        0.4932       extracted OTA staircase
swing_negative_v    0.6465      0.6054        0.4931       extracted OTA staircase
sharpness           5           5             2.5          extracted OTA staircase
curve_rms_uv        45.79       85.74         227.81       fit residual on the OTA's input
offset_mv           0.1879      0.2114        0.3219       extracted short step
settle_error_ppm    358.92      1179.7        246.87       extracted short step
short_dc_gain       1.0003      0.9957        0.9976       extracted short step, a check
short_a_fast        0.25003     0.24992       0.24989      extracted short step, a check
final_transistor_v  0.50006     0.49842       0.49805      extracted, 64th period
final_model_v       0.49986     0.49988       0.49844      model, 64th period
==================  ==========  ============  ===========  =====================================

These runs were made with every transient at 0.25 ns. With the OTA curve
and the 64-period step at 1 ns (revision 37ad064 with that change, tt, the
same command), step_error_pct was 0.0734, gain 2036 (66.18 dB),
settle_error_ppm 137.23 and offset_mv 0.1916, with a_fast and a_slow
unchanged, in 328 s of CPU for the whole bench. The OTA pair's n-well was
tied to vdd between the two runs, which moves the gain.

The ss_1v62_m40C run printed no short_dc_gain or short_a_fast. The values
above were fitted afterwards from its model_block.raw with the same
tools/step_fit.tcl call as the bench's.

The largest errors sit at the end of the step. At ss_1v62_m40C the short
step's gain is 0.9957 while the OTA's gain of 2061 accounts for 0.9995 of
it, and the model's final value is 1.5 mV above the transistors'. The rest
of that gain error is not in the model's parameters. It is inside the
specification's limit by a factor of five.

The CPU time of one bench run, as /usr/bin/time reported for the whole
`signoff sim` command (extraction of the three leaves included), is given
below. The runs shared the 8-core machine with up to seven other runs, so
these are upper bounds.

==============  ==========  ==========
Corner          CPU, s      Wall, s
==============  ==========  ==========
tt              375         311
ss_1v62_m40C    511         407
ff_1v98_85C     496         407
==============  ==========  ==========

From the times of the files in the run folders, the 74.6-period step took
304 s of wall time at tt and 400 s at ff_1v98_85C, the short step 47 and
77 s, and the OTA staircase 19 and 16 s. A lone run of the step deck at
tt, by hand and without the flow's .spiceinit, took 328 s of CPU, or 4.4 s
a period. The step alone is over the 5 minutes of CPU aimed at for the
whole bench, and the bench is over it by a quarter at tt and by two thirds
at the other corners.

4 Missing Ci unit
-----------------

tests/faults/ci_unit_missing.patch leaves one Ci unit out of each half,
in the schematic (CIP15 and CIN15) and in the sampler's capacitor map in
layout/lavets_core.tcl, where dummies take their places. It is a slip in
the circuit, not in the drawing. Schematic and layout still agree, so LVS
passes and a row must catch it. Because the leaves are simulated from
their layouts, the capacitor map is what moves the figures. Its [[fault]]
entry is in signoff/lavets_core.toml and aims at coefficient_slow on the
whole extracted core. That configuration runs beside the channel's and
ends well before it, so the fault's three step runs no longer follow the
channel's rows (doc/ci_budget.rst).

A unit left out of one half alone is not caught by coefficient_slow. Each
half averages with its own coefficient, and the differential step follows
the mean of the two. From the extracted capacitances at tt, a_slow of the
p half rises from 0.062288 to 0.066433 and the mean from 0.062346 to
0.064418. The step fitter, run on two averagers with those coefficients at
the step deck's timing, gives 0.06425, which lies inside the
specification's 0.059375 to 0.065625. A copy of revision 1527be0 with
only CIP15 and its unit in the map left out gave 0.064455 in `signoff sim
signoff/lavets.toml step_slow --corner tt` (leaves extracted), and the row
was met. The planted fault therefore takes a unit
from each half.

The fault was run once outside CI, on a copy of the tracked files of
revision 8637bc9 with the patch applied and `make build` run in it. The table below compares the
bench's figures at tt with those of the clean run of section 3. Each run is

    signoff sim signoff/lavets.toml model --corner tt --out build/scratch/model_tt

==================  ==========  ==========  =====================================
Figure              Clean       Patched     Source
==================  ==========  ==========  =====================================
a_fast              0.24986     0.26308     extracted capacitances
a_slow              0.062346    0.066494    extracted capacitances
a_slow_p            0.062288    0.066417    extracted capacitances
a_slow_n            0.062403    0.066572    extracted capacitances
ci_ff               834.90      779.34      extracted capacitances
short_a_fast        0.25003     0.26313     extracted short step
offset_mv           0.1879      0.1501      extracted short step
step_error_pct      0.0611      0.0474      model against extracted
==================  ==========  ==========  =====================================

The model's a moves with the drawn capacitors, by 6.7 % at the slow speed
and 5.3 % at the fast one, and the model still follows the transistors.
On the same patched copy, `signoff sim signoff/lavets.toml step_slow
--corner tt` (leaves extracted) gave a coefficient of 0.066613 against the
specification's 0.065625, so coefficient_slow fails as the fault entry
expects, by 1.5 %, with dc_gain_slow at 0.99989. The clean-clone CI run
of revision abb3731 put the row at 0.06246, 0.06241 and 0.06257 at the
three corners, and the same
6.6 % rise would put it at 0.0666 to 0.0667 at the other two. Those
corners were not run under the patch. Each step_slow run took about
725 s of CPU, so the fault adds about 36 CPU minutes to CI over its three
corners, and the model bench about 23.
