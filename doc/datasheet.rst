Lavets pulse-integration filter
===============================

1 Description
-------------

Lavets is a fully differential switched-capacitor exponential averager for
the receive channel of an impulse-radar sensor in SKY130. It runs at the
10 MHz pulse repetition rate and feeds a 6-bit flash ADC. Once a period the
input is sampled on Cs, which is then placed in parallel with the
integrating capacitor Ci around a folded-cascode OTA, so that

    y[n] = (1 - a) y[n-1] + a x[n] / (1 + 1/A),     a = Cs / (Cs + Ci)

The DC gain is unity apart from the OTA's finite gain A, and the
coefficient is a ratio of cap_mim_m3_1 units. Each half of the sampler
holds 16 units: Cs0 (1 unit, always sampling), three groups of 1, 2 and 4
units that take either the sampling or the integrating role, and a fixed
Ci of 8 units. The speed and double_speed pins set the groups' roles, so
Cs + Ci is always 16 units, as listed below. The specification names a =
1/4 and 1/16; a = 1/2 and 1/8 are judged by the channel's own rows
(section 4).

=====  ============  ==========  ==========  =======  =============
speed  double_speed  Cs, units   Ci, units   a        Time constant
=====  ============  ==========  ==========  =======  =============
1      1             8           8           1/2      1.4 periods
1      0             4           12          1/4      3.5 periods
0      1             2           14          1/8      7.5 periods
0      0             1           15          1/16     15.5 periods
=====  ============  ==========  ==========  =======  =============

A code change on the pins reaches the role lines three periods later:
two flip-flops on clk take the pins, and the role flip-flops are clocked
by the fall of p2e, while no top plate is on the summing node. At the end
of p2 every sampling unit holds the output voltage as the integrating
units do, so a group that changes role carries nearly the right charge.
Section 4 gives the output step for a change from 1/2 to 1/8. A change in
which groups leave the integrating role, such as 1/16 to 1/2, steps the
output by more; no run of the project gives a figure for it.

The channel holds five leaf cells and a synthesized sequencer, as the
diagram below shows. The integrator core (sampler, OTA and CMFB) is drawn
in Magic.

::

    vin_p/n --> lavets_sampler --sum_p/n--> lavets_ota --out_p/n--+--> vout_p/n --> ADC
                 (Cs bank, Ci,  <------- feedback ----------------+
                  switches, reset)              lavets_cmfb <-----+
               +------------- lavets_core (drawn) -----------+
    clk --> lavets_clkgen --> phases     lavets_bias --> currents, vcm, vxcm, vbref, bias_ready
    enable, bias_ready --> lavets_sequencer --> run, reset, ready     speed, double_speed --> lavets_clkgen

2 Pins
------

The channel's pins are listed below. The input and output common mode is
vdd/2.

============  =========  =======================================================
Pin           Direction  Description
============  =========  =======================================================
vdd, vss      supply     1.62 to 1.98 V
clk           input      10 MHz clock, high is the sample phase
enable        input      high runs the channel, low powers it down (asynchronous)
speed         input      with double_speed, selects a (section 1), three periods later
double_speed  input      doubles the coefficient that speed selects, three periods later
vin_p, vin_n  input      1 V peak-to-peak differential full scale, from 1 kohm
vout_p        output     averaged output, valid at the end of the sample phase
vout_n        output     as vout_p, the other side
ready         output     high once the output is valid after wake-up
============  =========  =======================================================

3 Operating conditions
----------------------

The conditions under which every figure below was taken are listed here.
The three corners of the sign-off are tt (1.80 V, 27 C), ss_1v62_m40C
(slow transistors, 1.62 V, -40 C, high resistors and capacitors) and
ff_1v98_85C (fast transistors, 1.98 V, 85 C, low resistors and
capacitors). Ten crossed corners are recorded in doc/crossings.rst.

=========================  ======  ======  ======  ======
Condition                  Min     Typ     Max     Unit
=========================  ======  ======  ======  ======
Supply vdd                 1.62    1.80    1.98    V
Temperature                -40     27      85      C
Clock frequency                    10              MHz
Input common mode - vdd/2  -0.1    0       0.1     V
Input source resistance            1               kohm
Load, each output                  0.5             pF
=========================  ======  ======  ======  ======

4 Electrical characteristics
----------------------------

The table below gives the figures of `.ci/run` on a clean clone of
revision b747d0d, where `signoff run` of both configurations ended in
SIGNOFF PASS. Min and max are taken over tt, ss_1v62_m40C and ff_1v98_85C
and Typ is tt. Where a row is judged at one corner only, that corner's
figure stands alone. In the Source column, extracted means the sampler,
OTA and CMFB from their extracted layouts (capacitance only) with the bias,
clock generator and sequencer as schematics, core extracted means the whole
core extracted, and model means the real-number model. The limits are the
specification's and are listed in README.md.

=================================  ========  ========  ========  ======  ===============
Parameter                          Min       Typ       Max       Unit    Source
=================================  ========  ========  ========  ======  ===============
DC gain, a = 1/4                   0.99744   0.99967   1.00131           extracted
DC gain, a = 1/16                  0.99736   0.99926   1.00020           extracted
Coefficient, a = 1/4               0.24988   0.25043   0.25043           extracted
Coefficient, a = 1/16              0.062451  0.062494  0.062494          extracted
Coefficient, a = 1/16              0.062453  0.062494  0.062494          core extracted
Tracking error, full scale         0.0885    0.0901    0.1087    %       extracted
Enable to ready                    801.1     850.1     901.3     ns      extracted
Output common mode at ready        0.92      0.93      1.63      mV      extracted
Enable to bias_ready               142.2     173.9     208.9     ns      extracted
Bias start-up, to 5 % of final     173.1     173.1     205.3     ns      extracted
Output noise at a = 1/16 (est.)              227.7               uV rms  extracted
Output offset, mean                          -0.09               mV      extracted
Output offset, sigma                         2.54                mV      extracted
Output offset, mean -/+ 3 sigma    -7.71               7.54      mV      extracted
Active power                                 430.6     679.2     uW      extracted
Power-down current                           0.130     0.158     uA      extracted
OTA phase margin                   82.4      83.7      83.7      deg     extracted
CMFB phase margin                  66.8      82.3      85.6      deg     extracted
OTA DC gain                        67.64     68.44     68.44     dB      extracted
OTA loop gain, p1, 10 kHz          60.2      61.6      61.6      dB      extracted
Model against transistors, step    0.0650    0.0705    0.1626    %       model
THD, 1 Vpp, a = 1/4                -106.84   -103.64   -96.83    dB      model
=================================  ========  ========  ========  ======  ===============

Enable to ready and output common mode at ready are the wake bench's
figures on revision d968875, at the same three corners (section 5).

The output noise is an estimate from .noise of the frozen channel plus
the sampled kT/C, as section 6 explains. The offset comes from 30 mismatch
samples at tt. Active power at ff_1v98_85C and power-down current at tt are
printed by the power bench beside the rows' own corners. The OTA's DC gain
is the one that the model bench fits to the OTA's staircase in feedback,
and the loop gain is that gain times the p1 feedback factor (ota_loop,
Tian's method). The model's step error is the larger of its differences
from the transistors over a 64-period step at 1/4 and at 1/16. Its THD
covers the OTA's measured DC transfer alone, and the transistors gave
-74.71 dB at tt in `make thd` (section 8). The sequencer's routed slack in
the same run was 27.21 ns (setup) and 0.907 ns (hold) at the slow corner
and 28.96 ns and 0.113 ns at the fast corner, with no routing or DRC
violation. The setup figures hold run to the 50 ns high phase of clk, in
which the clock generator's gate takes it. The fast hold slack is the
0.1 ns to which the flow's hold repair pads every path, a repair margin
and not a margin of the design. The testbench and the reset test, on the
RTL, the gate netlist and the routed netlist, reported no failure and no
unknown output (doc/sequencer.rst).

The rows of a = 1/2 and 1/8 are the channel's own and run at tt in CI.
`make modes` ran them at the three corners on revision f2a74fb (leaves
extracted), with the figures below. The limits are 0.98 to 1.02 for the
DC gain and 5 % about the nominal coefficient. The mode step is the largest
difference from the ideal averager over the periods around a change from
1/2 to 1/8 two periods into a full-scale settling.

=================================  ========  ========  ========  ======
Parameter                          tt        ss        ff        Unit
=================================  ========  ========  ========  ======
DC gain, a = 1/2                   1.0018    0.99878   1.0012
Coefficient, a = 1/2               0.49919   0.49926   0.49898
DC gain, a = 1/8                   1.0013    0.99829   1.0008
Coefficient, a = 1/8               0.12505   0.12509   0.12504
Mode step, 1/2 to 1/8              0.2105    0.1791    0.5185    mV
=================================  ========  ========  ========  ======

5 Wake-up
---------

Enable starts the bias, whose start-up branch injects current until the
core current flows and then turns off. bias_ready rises once the core
current exceeds half of nominal and is held low while enable is low. The
sequencer synchronizes the release of its clear to clk, starts the clock
generator (run) and holds reset for three periods, during which the summing
nodes sit at vxcm, the outputs at vcm and the CMFB capacitors take their
operating charge. Reset falls on a rising clk edge, and ready rises two
periods later on a rising clk edge. The release of reset and the first
transfer step the output common mode, and the CMFB's refresh removes a
share of that step each period, so the two periods let it decay before
the first sample that ready marks valid.
doc/sequencer.rst gives the sequencer's timing, and doc/wake_up.png shows a
wake at tt.

.. image:: wake_up.png
   :width: 100 %

The table below gives the wake bench's three cases at each corner in the
same run. The cases are enable 1 ns before a rising clk edge with the
input common mode at vdd/2 + 0.1 V, enable 1 ns after the edge at
vdd/2 - 0.1 V, and a 50 ns enable-low pulse after the bias has started at
vdd/2 + 0.1 V, so that both edges of the input range are covered. The
common mode is taken at the ADC's sample instants after ready against its
settled value at the same instant, and cm_final is the settled output
common mode less vcm, for the case farthest from vcm.

The figures below are from `signoff sim signoff/lavets.toml wake --corner
tt,ss_1v62_m40C,ff_1v98_85C -j 3` on revision d968875 (leaves extracted).

================  ==============  ==============  ==============  ===========
Corner            ready, ns       bias_ready, ns  cm error, mV    cm_final,
                  (worst case)                    (worst case)    mV
================  ==============  ==============  ==============  ===========
tt                850.1           173.9           0.93            -6.06
ss_1v62_m40C      901.3           208.8           1.63            -10.39
ff_1v98_85C       801.1           142.3           0.92            -3.79
================  ==============  ==============  ==============  ===========

The clock generator holds p2 and every copy of it off while reset is
asserted, so Cs samples the input in each p1 of the reset hold but never
carries its common mode into vcm. The settled output common mode lies 3.8
to 10.4 mV under vcm. It is set by the CMFB's refresh top plates, whose
shield capacitance turns the sinks' balance error into a common-mode
offset, and it is open in signoff/pending (wake_cm_final).

With mismatch, the row wake_after_common_mode_mismatch of
signoff/lavets.toml holds the enable-after case at ss_1v62_m40C to 10 mV
on eight fixed-seed samples (doc/mismatch.rst section 1.2).

Ready follows enable by the bias start-up, two periods of the synchronizer,
three periods of reset and two of settling, so the wake time moves by one
period with the enable phase. doc/wake_sweep.rst records ten enable phases over one period
at ss_1v62_m40C and ff_1v98_85C, and doc/crossings.rst the ten crossed
corners.

6 Noise
-------

The output noise at the 1/16 speed is an estimate. ngspice has no
periodic noise analysis, so .noise of the channel frozen in its hold phase
gives the OTA's noise, and the sampled kT/C of Cs and the OTA noise frozen
on Ci when p2e opens are added as terms. Cs and Ci are read from the
netlist at 1 MHz. The table below gives the terms at tt in the run of
section 4.

===============================  ==========  =================================
Term                             uV rms      Basis
===============================  ==========  =================================
OTA noise in hold                204.3       .noise, 10 kHz to 1 GHz
Sampled kT/C                     97.9        4kT/Cs times a/(2 - a), Cs 55.8 fF
OTA noise frozen on Ci at p2e    22.1        summing-node .noise in p2
Total (root sum of squares)      227.7       against 500 uV
===============================  ==========  =================================


7 Layout
--------

.. image:: lavets_core.png
   :width: 50 %

The integrator core is drawn by one Magic Tcl script, layout/lavets_core.tcl,
which places the sampler, the OTA and the CMFB as subcells in one stack.
The sampler's 32 MIM units of both halves lie in one 4 by 8 bank inside a
ring of dummies, each group point-symmetric about the centre in the order
of its weight. The OTA's input pair is interdigitated ABBA between dummy
segments in its own n-well inside a p+ ring on vss, and its current
sources and sinks stand in ABBA blocks. No phase, input or bottom plate
crosses a summing node or top plate. doc/layout.rst gives the bank's map,
the extracted load of each summing node and top plate (9.8 fF on a Cs0
top plate), and the coupling into them from switched nets (below 1.3 fF
from all phases together).

A metal5 shield on vss covers the bank, the summing-node wiring and the
right spine field. Chip wiring must keep out, on every metal, of its two
openings over the Cs0 units, which span x = 35.97 to 49.00 um,
y = -110.81 to -75.61 um, and x = 53.00 to 65.33 um, y = -110.81 to
-82.42 um, in the core's coordinates with its upper left corner at
(-18.6, -0.51) um.

The core measures 127.0 um by 274.0 um. Its area is 34784 um2, as
lavets_core.area_um2 printed by `signoff run signoff/lavets_core.toml
--only drc,lvs,pex` on revision 6d33561, in which DRC found no error and
LVS matched. The plot above is made by `make plot` from the GDS that
`make layout` writes.

8 Model
-------

model/lavets_channel_model.sv is a real-number SystemVerilog model with the
channel's pins (real values on vdd, vss, vin and vout). Once a period it
moves the sampled input into the charge held on Ci and drives the output
from that charge through the OTA's measured DC transfer, a table of 41
points read from a staircase of the OTA at the corner, scaled by the gain
that the transistors show in a short step. The coefficients come from the
extracted capacitances, and offset and p2 settling error from the short
step. The wake-up runs through the sequencer's RTL inside the model. A
chip simulation instances it in place of lavets_channel, compiles it with
rtl/lavets_sequencer.sv and the kit's functional models of
sky130_fd_sc_hd (Icarus, -g2012, -DFUNCTIONAL), and sets the parameters of
the corner that it simulates from the model bench's model_parameters.svh.
doc/model.rst gives the equations and how each parameter is taken.

The model bench takes the parameters from block runs at the corner and
then runs the model and the transistors through one 64-period step of 1 V
at each speed. The table below gives its figures from the run named in
section 4.

=====================  ==========  ============  ===========  =======================
Figure                 tt          ss_1v62_m40C  ff_1v98_85C  Source
=====================  ==========  ============  ===========  =======================
step_error_pct         0.0705      0.1626        0.0650       model against extracted
step_error_fast_pct    0.0705      0.1595        0.0650       model against extracted
step_error_slow_pct    0.0366      0.1626        0.0378       model against extracted
thd_db                 -103.64     -106.84       -96.83       model
thd_floor_db           -147.42     -119.95       -136.07      extracted OTA table
a_fast                 0.249858    0.249876      0.249835     extracted capacitances
a_slow                 0.062345    0.062365      0.062321     extracted capacitances
gain_db                68.44       67.64         67.73        extracted OTA
transfer_gain          0.999978    1.001046      1.000603     extracted core step
offset_mv              -0.7131     -0.5843       -0.8815      extracted core step
settle_error_ppm       146.18      787.79        5.62         extracted core step
=====================  ==========  ============  ===========  =======================

thd_db is the worse of the THD of the model's 1 V peak-to-peak sine at 1/4
through the table and the floor that the table's own scatter allows. It
holds no switch, sampling or charge-injection nonlinearity. The same sine
on transistors at tt (`make thd`, one coherent cycle of 128 periods,
revision 68378ba, leaves extracted) gave -74.71 dB, with the second
harmonic at -78.67 dB, so only the transistor figure stands for the
channel. Both meet the stretch row's -46 dB.

The plot below shows a 1 V step at both speeds on transistors (leaves
extracted) and on the model with its tt parameters, with the ideal
averager. doc/plots.rst names the runs that made it.

.. image:: step_response.png
   :width: 100 %

9 Open items
------------

The items below are open in signoff/pending. None is a locked row at the
locked corners, and both configurations end in SIGNOFF PASS.

- CI budget: the run of section 4 took 71.0 minutes of wall time and
  460.7 CPU minutes against 30 and 200, on a machine that ran an unchanged
  deck at about half its earlier speed, the run of the four-speed bank
  on revision 755067e took 86.5 and 546.7, and the run of revision
  04d66db, with the wake row over mismatch, 91.0 and 600.5
  (doc/ci_budget.rst).
- Offset sigma: 2.54 mV against the 2.2 mV budget before the core was
  redrawn. The redrawn core gave 1.96 mV on CI's draw (755067e) and
  2.05 mV on the seed-7 draw (doc/mismatch.rst section 2.5).
- Settled output common mode: 3.8 to 10.4 mV under vcm (section 5).
- A Ci unit left out of one half alone moves coefficient_slow by about
  3 %, inside its 5 % window, so no row catches that slip. The planted
  fault leaves a unit out of each half (doc/model.rst).
- The electrical figures of section 4 come from the core's layout before
  the binary bank. The README's results table gives the rows of the
  four-speed bank and the redrawn core from `.ci/run` on revision 755067e,
  in which the noise and loop benches gave no value, and their reruns after
  the fix (doc/failures/bank-frozen-benches.md).
- Wake time: the settling hold adds 200 ns, and the largest wake
  (901.3 ns at ss_1v62_m40C in section 5, and at ss_1v62_85C among the
  crossings) leaves 99 ns to the limit. doc/wake_sweep.rst was run before
  the settling hold, and its wake times are 200 ns short of the present
  circuit's.

On the settling hold the wake bench met both wake rows at the ten crossed
corners, with ready at 901.3 ns at most and the output common mode at
ready within 1.76 mV of its settled value (doc/crossings.rst section 3.7,
revision aa08f87). The clock generator kept a non-overlap gap of 1.29 ns
or more at the five crossings of section 3.5. The other block
benches were last run at the crossings on revision ee4a2b7, with the OTA's
fitted gain at 64.6 dB or more and the model within 0.1 % of the
transistors at the five crossings at 85 C.
