Lavets CI budget
================

1 Cost of one period
--------------------

Every transient deck of the channel runs with a largest time step of
0.25 ns. The table below gives the step-response figures of step_fast at tt
for several largest steps, from one run each of `signoff sim` on the same
netlists (the 0.25 ns row is a later run of the committed deck). Wall times
were taken with up to seven runs sharing the machine, so they are upper
bounds for a lone run.

=============  ========  ===========  ===========  ========  =================
Largest step   dc_gain   coefficient  fit rms, mV  Wall, s   s per period
=============  ========  ===========  ===========  ========  =================
2 ns           1.0032    0.24865      0.227        287       2.0
1 ns           1.0031    0.24866      0.255        322       2.3
0.5 ns         1.0034    0.24872      0.040        385       2.7
0.25 ns        0.99900   0.24999      0.0016       about 570 4.0
0.125 ns       0.99901   0.25010      0.005        1057      7.4
=============  ========  ===========  ===========  ========  =================

Steps of 0.5 ns and more move the gain by 0.3 % and the coefficient by 0.5 %
against the 0.125 ns run, which is numerical error and not circuit
behaviour. At 0.25 ns the figures agree with the 0.125 ns run within 0.01 %
in gain, so 0.25 ns is the step of every deck. `.option trtol=1` and
`reltol=1e-4` with a 1 ns step were tried and ran longer than 0.25 ns.

A 0.5 ns step also moved the offset of two mismatch samples by several mV
(1.90 and -3.41 mV at 0.25 ns, -0.55 and 0.30 mV at 0.5 ns), while 0.125 ns
moved them by under 0.11 mV (`signoff sim` of offset at tt, seed 11, scratch
decks), so the offset bench keeps 0.25 ns too. Gear integration at 0.5 and
1 ns gave the same 0.3 % gain error as the trapezoidal rule, and KLU was
slower than the default solver on a 2.5 us run of the step deck.

2 Where the time goes
---------------------

Most of the time of a period is spent in the clock generator's kit cells. A
2.5 us run of the step fixture took 69 s, and the clock generator alone
with its clock buffer took 44 s of it, with the same number of time points.
Its output drivers were sized for 100 to 150 fF loads with _4 and _6 cells,
while the switch gates and wiring that they drive are a few tens of fF. The
drivers were brought down to _1, _2 and _4 cells (buf_4 and inv_4 on p1, p2
and their complements, nand2_4 on the gated complements, which drive the
widest PMOS switches), and the same 2.5 us run then took 56 s against 70 s
for the old netlist, run side by side. The clkgen bench gave a gap of 1.150,
1.157 and 1.580 ns and an early lead of 0.80, 1.02 and 1.11 ns at
ff_1v98_85C, ss_1v62_m40C and tt with its 100 to 150 fF loads.

The offset bench fits its final value with the coefficient held at 1/16, so
it does not need the 33 periods after reset that it ran before. Refitted on
the same two raw files, 16 periods gave final values within 5 uV of 33
periods (1.9047 against 1.9077 mV and -3.4091 against -3.4066 mV), and the
deck now stops 16 periods after reset.

3 Measured run
--------------

`.ci/run` was run once on a clean clone of revision 44afa8c, with ../shared
beside it and an empty HOME, on the 8-core machine. For its first six
minutes five runs of `make crossings` shared the machine, and they were then
stopped until the end. Both configurations run side by side. The table below
gives what CI printed.

==========================  ===========  ==========
Part                        Wall, min    CPU, min
==========================  ===========  ==========
signoff/lavets.toml         36.9         212.4
signoff/lavets_core.toml    21.2         38.9
make test, in all           37.0         251.4
==========================  ===========  ==========

The table below splits the time by bench. It sums the wall time of each
run, from the times of its run folder, while up to eleven runs shared the
8 cores, so the CPU time of a bench is about 0.77 times its figure.

=====================  =====  ===============
Bench                  Runs   Wall in runs,
                              min
=====================  =====  ===============
step_fast              3      58.6
step_slow              3      52.4
step_slow, core        3      59.1
offset                 30     55.2
channel                3      42.1
wake                   3      32.9
bias_start and fault   6      14.6
power                  2      6.2
ota_loop, cmfb_loop,   7      6.4
noise
=====================  =====  ===============

The run is over both of its targets: 251 CPU minutes against 200, and
37 minutes of wall time on 8 cores against 30. On a 2-core machine it would
take about 126 minutes, over CI's limit of 120. The three step benches of
128 periods at three corners are half of the time. No row, sample or
corner was dropped. The next places to look are the step fixture's own cost
a period (the clock generator's delay chains and the bench's kit buffers)
and the periods that each step deck spends before its step.

A second clean-clone run, of revision abb3731 after the layout change that
shields the OTA's sinks' gate node, had the machine to itself but for three
short crossing runs in its first two minutes. It printed 31.6 minutes of wall
time and 224.4 CPU minutes for make test, 31.5 and 190.7 minutes for
signoff/lavets.toml and 16.7 and 33.6 minutes for signoff/lavets_core.toml
(wall and CPU), still over both targets.
