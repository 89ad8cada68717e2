Lavets channel model
====================

model/lavets_channel_model.sv is a real-number SystemVerilog model of the
whole channel for the chip's simulations. Once a period it transfers the
sampled input into the charge held on Ci and drives the output from that
charge through the OTA's measured DC transfer::

    u[n] = (1 - a) u[n-1] + a (x[n] + offset),   then u[n] -= settle (u[n] - u[n-1])
    y[n] = g T(u[n])

T is a table of the OTA's output against the charge state, read from a
staircase of the OTA at the corner and interpolated linearly. Near
mid-scale T(u) = u / (1 + 1/A), and g carries the rest of the gain loss
that the transistors show in a short step. The charge u, not the output,
is what Ci keeps from period to period, so the OTA's gain and swing act on
the output alone, as they do in the circuit. The wake-up sequence runs
through the real sequencer RTL.

1 Interface
-----------

The module carries the channel's ports, with real values on the analog
pins. The parameters are listed below, and section 2 gives their sources.

==================  ==========  =====================================================
Parameter           Default     Meaning
==================  ==========  =====================================================
RESET_PERIODS       3           passed to the sequencer
SETTLE_PERIODS      2           passed to the sequencer
TABLE_POINTS        2           points of the transfer table
TABLE_CHARGE        -1 V, 1 V   charge state u of each point, rising
TABLE_OUTPUT        -1 V, 1 V   differential output T(u) of each point
TRANSFER_GAIN       1           g, gain applied after the table
A_SLOW              1/16        coefficient a at speed 0, double_speed 0
A_EIGHTH            1/8         coefficient a at speed 0, double_speed 1
A_FAST              1/4         coefficient a at speed 1, double_speed 0
A_HALF              1/2         coefficient a at speed 1, double_speed 1
OFFSET              0 V         output offset, differential
SETTLE_ERROR        0           share of each p2 transfer left unsettled
BIAS_READY_NS       200 ns      bias start-up time from enable
==================  ==========  =====================================================

TABLE_CHARGE and TABLE_OUTPUT are packed vectors of TABLE_POINTS signed
32-bit words in nanovolts, the first point in the most significant word.
Icarus 13 takes neither real arrays nor $realtobits as parameters, so the
table is passed this way. The defaults make an ideal OTA. Beyond the table's
ends the model follows its end segments.

Inside the module, bias_ready rises BIAS_READY_NS after enable rises,
unless enable has fallen meanwhile, and falls 0 to 50 ns after enable
falls. The delay of each fall is drawn from a fixed-seed xorshift (seed
20251, 0.05 ns steps), so a run repeats exactly and the sequencer sees
enable fall ahead of bias_ready, as it does on the chip. The
instance `sequencer` of rtl/lavets_sequencer.sv makes run, reset and ready
from clk, enable and bias_ready. A testbench can reach both and force
bias_ready.

Timing follows the circuit. The input is sampled at the falling clk edge
(the end of p1), the transfer is computed there, and the new output is
driven from the next rising edge, so it holds for a whole period and is
valid through the sample phase. It should be read at the falling edge,
as the ADC does. While reset is asserted the charge is cleared and both
outputs sit at (vdd + vss)/2. Reset is released on a rising edge and the
first transfer follows at the falling edge of the same period.

speed and double_speed pass two stages on the falling clk edge while run
is high, as they do in the clock generator, and the code in the second
stage is taken at each rising edge and holds for that period. The
circuit's role flip-flops take it on the fall of p2e, about 1 ns after
that edge. A period therefore runs at the code that the pins held at the
falling edge 150 ns before it starts, and the first period after reset
follows the same rule, because in reset the circuit loads its role
flip-flops on each fall of p1 from the same second stage (doc/sequencer.rst
section 7). The clkgen bench checks that rule on transistors for every
period, the first after reset included.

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
signoff/lavets.toml) runs once per corner. It writes four transistor decks
around the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in which the
sampler, OTA and CMFB are extracted (capacitance only) and the bias and
clock generator are schematics. The step at 1/4 runs beside the other
three, which run one after the other, so two ngspice runs at most share
the machine. The short step keeps a largest time step of 0.25 ns, and the
OTA curve and both 64-period steps take 1 ns, as the step benches do
(doc/ci_budget.rst). The decks are listed below.

=================  ======================================================  ============
Deck               What it gives                                           Length
=================  ======================================================  ============
model_ota          the transfer table from a staircase of the OTA and      4.5 us
                   bias in feedback, and the unit capacitance at 1 MHz
model_block        offset, settling error and transfer gain, from a        13.6 periods
                   0.5 V step of the core with clock generator and bias
                   (benches/core_fixture.spice)
model_step         the compared 1 V step at 1/4                            74.6 periods
model_step_slow    the compared 1 V step at 1/16                           74.6 periods
=================  ======================================================  ============

ngspice can leave a transient early, for example on a time step too small,
and still exit with status 0. The bench therefore reads the stop time from
each deck's tran line and fails if the deck's raw file ends before it. It
also fails on an error line in any log.

2.1 Transfer table
~~~~~~~~~~~~~~~~~~

The OTA is swept as a staircase in a transient rather than by .dc,
because a .dc sweep needed gmin or source stepping at every point under the
flow's HSPICE compatibility and fell back to a transient operating point at
every point at ss_1v62_m40C (doc/failures/model-ota-sweep-cutoff.md). The
forcing voltage climbs in 50 mV levels of 100 ns to 1 V and then falls to
-1 V, and the output y and the OTA's input e are read 1 ns before the end
of each level. Each reading gives a point u = y + e of the table. The input
at zero output is taken off every e first, because the offset that the
model carries comes from the short step. The two readings at zero output
are averaged, which leaves 41 points. The bench fails if u does not rise
with y.

The DC gain A that the bench prints is fitted to the five points nearest
zero output and is not used by the model.

2.2 Coefficients
~~~~~~~~~~~~~~~~

The four coefficients come from the extracted sampler in
$SIGNOFF_NETLIST. Each MIM unit is given the capacitance that the kit's
model has at the corner, measured in the OTA deck, and each wire capacitor
its extracted value. For each half, Cs sums what joins the summing side to
the bottom plates of Cs0 and of the groups in the sampling role, and Ci
what joins it to the output and to the bottom plates of the groups in the
integrating role. The summing side is the summing node and every top
plate, since each group's top plate joins the summing node in p2 in either
role. A capacitor to the other half's far side counts against the ratio.
Each half averages with its own a, and the differential output with their
mean, so a is the mean of the halves' Cs / (Cs + Ci). The groups are found
by their plate nets (top_g1_p and bottom_g1_p for G1, and so on), and the
bench fails if any plate pair holds no MIM unit in either half.

The codes and the groups that sample are listed below.

=====  ============  ===============  ==============
speed  double_speed  Sampling groups  Parameter
=====  ============  ===============  ==============
0      0             none             A_SLOW
0      1             G1               A_EIGHTH
1      0             G1, G2           A_FAST
1      1             G1, G2, G4       A_HALF
=====  ============  ===============  ==============

2.3 Short step
~~~~~~~~~~~~~~

The short step starts from reset released at 400 ns and steps from -0.25 V
to +0.25 V differential at 775 ns, after four updates, at the 1/4 speed.
The step fitter (tools/step_fit.tcl) fits both stretches with a shared
coefficient. The offset is the mean of the two fitted final values, and
the fitted DC gain is printed as short_dc_gain. The transfer gain g is
short_dc_gain divided by the table's own gain between -0.25 V and +0.25 V,
so that the model's DC gain over that step equals the transistors'. It is
taken from this run and not from the steps that the model is compared
with. The settling error is read in the p2 phase that first carries the new
input. Three readings 3, 8 and 13 ns before the rising clk edge give the
exponential's final value, and the error is the share of the p2 move left
at the last reading.

2.4 Step comparison
~~~~~~~~~~~~~~~~~~~

The compared steps use the same fixture at each speed, with reset released
at 700 ns, three updates at -0.5 V and the step to +0.5 V at 975 ns. At
1/16 the three updates take the output only 0.09 V toward -0.5 V. The model
takes both steps in Icarus through benches/model_tb.sv, which starts the
bias at 5 ns and checks that its sequencer releases reset on the same
700 ns edge. Both are read once a period from 1150 ns, the transistors 1 ns
before each falling clk edge, over 64 periods. step_error_fast_pct and
step_error_slow_pct are the largest differences over those 64 samples at
1/4 and at 1/16, in percent of the 1 V step, and step_error_pct is the
larger of the two.

A fourth instance in the same testbench takes the code 11 until 610 ns and
00 after it, between the last two falling edges before the release of
reset. The testbench fails unless its first transfer after the release
uses A_HALF and its second A_SLOW, which is what the clkgen bench shows
the role lines doing on transistors (doc/sequencer.rst section 7). A model
that took the code from the pins at the rising edge, or through one stage,
failed this check in Icarus on the parameters of the run in section 3.1.

The row now sees A_SLOW. A model with A_SLOW raised by 10 % (0.068580)
gave a step_error_slow_pct of 1.8538 against the transistors at tt, where
the bench's own parameters gave 0.0529. With g set to 1 the same
comparison gave 0.0751 at 1/4 and 0.0353 at 1/16, against 0.0508 and
0.0529 with the bench's g of 1.000781. Both were Icarus runs of
benches/model_tb.sv on an edited copy of the model_parameters.svh of a tt
run of the bench on revision 68378ba, compared with that run's transistor
raw files by the bench's own procedures.

2.5 THD
~~~~~~~

thd_model_db is taken on the model alone, from a third instance in the same
testbench, with a 1 V peak-to-peak differential sine of 8 cycles in 1024
periods (78.125 kHz) at the 1/4 speed. The first 128 periods are skipped,
harmonics 2 to 9 are summed against the fundamental by single-bin DFTs, and
the bench fails if the record does not hold exactly 1024 samples.

The model's sine passes through the table, so its THD is only as good as
the table's points. Their scatter is the rms residual of a least-squares
polynomial of degree 7 fitted to the points within 0.6 V of zero output,
which the sine covers, on the degrees of freedom that the fit leaves (18
at tt). An
error of that rms along the sine puts at most that rms into the harmonics,
so the lowest THD that the table can show is thd_floor_db = 20 log10(sqrt(2)
scatter / fundamental). thd_db is the larger of thd_model_db and
thd_floor_db.

thd_db is the distortion of the OTA's static transfer as the averager
sees it, and nothing more. The model holds no switch, sampling or charge
injection nonlinearity and no slewing, and the transistors' THD in section
4 is 29 dB higher at tt. thd_db must therefore not be quoted as the
channel's THD.

3 Results
---------

The table below gives every figure that the bench printed at each
corner, from one run of

    signoff sim signoff/lavets.toml model --corner tt,ss_1v62_m40C,ff_1v98_85C -j 1 --out build/run-model

on revision 68378ba. The source column says where each figure comes
from: extracted means a run of the transistor decks with the sampler, OTA
and CMFB extracted and the bias and clock generator as schematics, and
model means the Icarus run. The step errors compare the two.

=======================  ==========  ============  ===========  ================================
Figure                   tt          ss_1v62_m40C  ff_1v98_85C  Source
=======================  ==========  ============  ===========  ================================
step_error_pct           0.0529      0.2540        0.0772       model against extracted, 1 % max
step_error_fast_pct      0.0508      0.2540        0.0772       model against extracted, 1/4
step_error_slow_pct      0.0529      0.1434        0.0495       model against extracted, 1/16
thd_db                   -103.64     -106.84       -96.83       model, -46 dB max (stretch)
thd_model_db             -103.64     -106.84       -96.83       model through the table
thd_floor_db             -147.43     -119.92       -136.07      floor of the table's scatter
a_fast                   0.249858    0.249876      0.249835     extracted capacitances
a_slow                   0.062345    0.062365      0.062321     extracted capacitances
a_slow_p                 0.062289    0.062316      0.062255     extracted capacitances
a_slow_n                 0.062402    0.062415      0.062387     extracted capacitances
cs_fast_ff               278.01      319.52        240.21       extracted capacitances
cs_slow_ff               55.51       63.82         47.95        extracted capacitances
ci_ff                    834.90      959.43        721.49       extracted capacitances
gain                     2642.6      2410.3        2435.3       extracted OTA staircase
gain_db                  68.44       67.64         67.73        extracted OTA staircase
table_points             41          41            41           extracted OTA staircase
table_scatter_nv         14.82       350.61        54.83        extracted OTA staircase
transfer_gain            1.000781    0.996859      1.000554     short step and table
offset_mv                -0.7568     -0.5377       -0.8595      extracted short step
settle_error_ppm         131.31      767.38        6.67         extracted short step
short_dc_gain            1.00040     0.99645       1.00013      extracted short step
short_a_fast             0.25008     0.25009       0.25014      extracted short step, a check
final_transistor_v       0.49957     0.49823       0.49996      extracted, 64th period at 1/4
final_model_v            0.49943     0.49768       0.49918      model, 64th period at 1/4
final_transistor_slow_v  0.48936     0.48851       0.48914      extracted, 64th period at 1/16
final_model_slow_v       0.48988     0.48815       0.48963      model, 64th period at 1/16
=======================  ==========  ============  ===========  ================================

Every figure meets its row at every corner. The largest difference, at
ss_1v62_m40C and 1/4, is 2.54 mV at the first sample after the step, with
the model above the transistors. It decays with the averager to -0.54 mV
by the 64th period, so it comes from the periods just after the release
of reset and the step, which the model's linear settling does not follow.
At 1/16 the largest difference at that corner is 1.43 mV, also at the first
sample.

The `.ci/run` of revision b747d0d, whose clock generator holds phase 2 off
in reset, printed step_error_pct 0.0705, 0.1626 and 0.0650 at tt,
ss_1v62_m40C and ff_1v98_85C (0.0705, 0.1595 and 0.0650 at 1/4, 0.0366,
0.1626 and 0.0378 at 1/16). Its short step at ss_1v62_m40C gave a DC gain
of 1.00063 against 0.99645 above, and the transfer gain followed it
(0.999978, 1.001046 and 1.000603). The shift came with the clock
generator's change, and how was not analysed. The table and the staircase
figures were unchanged.

The transfer gain moves the model's final value toward the transistors'.
At ss_1v62_m40C the model ends 0.55 mV below them at 1/4, and with g = 1 it
would end at 0.49925 V, 1.02 mV above them, because g scales the output
and leaves the charge alone. g comes from the short step at 1/4 and serves
both speeds. At tt the transistors lose slightly more gain at 1/16, so the
model ends 0.52 mV above them there, against 0.14 mV below at 1/4.

The table's scatter is 15 to 351 nV, far below the 46 to 228 uV residual
of the fitted curve that the model used before
(doc/failures/model-thd-fit-extrapolation.md). The floor therefore lies 13
to 44 dB under the THD through the table, and thd_db is thd_model_db at
every corner. Section 4 gives the transistors' THD at tt.

The corners ran one after the other, each with two ngspice runs, beside a
`make thd` run and other simulations on the 8-core machine. From the times
of the files in the run folders, a corner took 10.0 to 11.2 minutes of wall
time. At ss_1v62_m40C the OTA staircase took 13 s, the short step 2.6
minutes, the step at 1/16 after it 8.4 minutes and the step at 1/4 beside
them 8.5 minutes, so the bench now takes about 20 CPU minutes a corner.
None of this was measured on an idle machine.

3.1 Binary bank
~~~~~~~~~~~~~~~

The sampler's binary bank (Cs0, G1, G2, G4 and eight fixed Ci units a
half) has no layout yet, so the bench was run on schematics, once at tt,
with

    signoff sim signoff/lavets.toml model --corner tt --schematic -j 2 --out build/sim_model

on the tree of revision d68e07c. With no wire capacitors the four
coefficients are the unit ratios exactly. The figures that the bench
printed are listed below, all from schematics except the model's own.

=======================  ==========  ================================
Figure                   tt          Source
=======================  ==========  ================================
step_error_pct           0.0266      model against schematic, 1 % max
step_error_fast_pct      0.0266      model against schematic, 1/4
step_error_slow_pct      0.0256      model against schematic, 1/16
thd_db                   -103.58     model, -46 dB max (stretch)
a_slow                   0.062500    schematic capacitances
a_eighth                 0.125000    schematic capacitances
a_fast                   0.250000    schematic capacitances
a_half                   0.500000    schematic capacitances
cs_slow_ff               53.05       schematic capacitances
cs_eighth_ff             106.09      schematic capacitances
cs_fast_ff               212.18      schematic capacitances
cs_half_ff               424.36      schematic capacitances
ci_ff                    795.68      schematic capacitances, at 1/16
gain_db                  68.42       schematic OTA staircase
transfer_gain            1.000045    short step and table
offset_mv                0.0026      schematic short step
settle_error_ppm         15.93       schematic short step
short_dc_gain            0.99966     schematic short step
short_a_fast             0.24973     schematic short step, a check
final_transistor_v       0.49989     schematic, 64th period at 1/4
final_model_v            0.49982     model, 64th period at 1/4
final_transistor_slow_v  0.49022     schematic, 64th period at 1/16
final_model_slow_v       0.49037     model, 64th period at 1/16
=======================  ==========  ================================

The compared steps still run at 1/4 and at 1/16 with double_speed low, so
the coefficients at 1/8 and 1/2 are not yet compared with transistors.

4 Distortion on transistors
---------------------------

`make thd` runs benches/thd.sp through `signoff sim signoff/lavets.toml thd
--corner tt`. It is the core fixture of the step benches, with a 1 V
peak-to-peak differential sine of 78.125 kHz through the 1 kohm source
resistors in place of the step, at the 1/4 speed. The sine is the model
bench's, but the record is one cycle of 128 periods instead of eight in
1024, because the deck took about 22 minutes of wall time for 184 periods
on the shared machine and the full record would take over two hours. One cycle in 128 samples is coherent
with the 10 MHz clock and holds harmonic 9 well below the Nyquist bin. The
128 periods are read from 5.5 us, 48 periods after the release of reset
(0.75^48 = 1e-6), 1 ns before each falling clk edge, and tools/thd.tcl takes
harmonics 2 to 9 with the model bench's DFT procedure. The tool fails if
the raw file ends before the deck's stop time or the record is short.

The table below sets the transistors' run beside the model's at tt, each
harmonic in dB against its own fundamental. The transistor column is
`make thd` on revision 68378ba (sampler, OTA and CMFB extracted, bias,
clock generator and the kit's buffers as schematics), as tools/thd.tcl
printed it. The model column is the model_sine.txt of `make model-tt` on
the same revision, whose thd_db the bench printed, with the harmonics
taken from it afterwards by the same procedure (model_params::harmonics).

==============  ==========  ===========
Figure          Model       Transistors
==============  ==========  ===========
thd_db          -103.64     -74.71
fundamental_v   0.49310     0.49317
h2_db           -143.81     -78.67
h3_db           -103.66     -79.45
h4_db           -167.71     -92.02
h5_db           -127.68     -84.03
h6_db           -168.43     -89.88
h7_db           -151.07     -90.13
h8_db           -173.58     -96.97
h9_db           -162.01     -86.70
==============  ==========  ===========

The transistors' second and third harmonics dominate. The model has no
second harmonic to speak of, because its table at tt is odd to within a
few nanovolts. The transistors' second harmonic therefore comes from
something that the model does not hold, such as the sampling switches. Harmonics 10 to 63 of the
same transistor record lie between -89 and -129 dB, so harmonics 2 and 3
stand at least 10 dB clear of whatever numerical noise the run holds. Both
figures meet the stretch row's -46 dB. `make thd` was run twice on the
same files and printed the same figures. No other corner was run.

5 Missing Ci unit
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
bench's figures at tt with those of a clean run of the same revision, made
before the model took its transfer table and compared one speed only. Each
run is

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
