Lavets CI budget
================

1 Cost of one period
--------------------

The transient decks of the channel state their largest time step. The step
decks and the model bench's long step run with 1 ns, and the channel, wake,
offset and power decks with 0.25 ns. The table below gives step_fast at tt, cut to 4.5 us (32 periods
after the step), for several largest steps. Each row is one `signoff sim`
run of a scratch copy of the deck on the netlists of revision 1527be0
(sampler, OTA and CMFB extracted). Newton iterations are given rather than
seconds, because the machine was shared and ngspice's analysis time moved
by 60 % between two runs of the same deck.

=============  ========  ===========  ===========  ==========  ==========
Largest step   dc_gain   coefficient  fit rms, mV  Time points Iterations
=============  ========  ===========  ===========  ==========  ==========
0.25 ns        0.9998    0.25015      0.017        19729       77520
0.35 ns        0.9996    0.25018      0.013        15089       64586
0.4 ns         0.99929   0.25022      0.008        13770       61226
0.5 ns         1.0001    0.2501       0.019        11854       55657
0.75 ns        0.99998   0.25015      0.047        9231        47873
1 ns           0.99998   0.25015      0.046        7941        43645
=============  ========  ===========  ===========  ==========  ==========

The whole 128-period decks were then run with a 1 ns step at the three
corners and compared with the 0.25 ns figures that `.ci/run` printed for
revision abb3731, which has the same netlists. The table below gives both.

==================  =================  =================  =================  =================
Corner              step_fast dc_gain  step_fast coeff.   step_slow dc_gain  step_slow coeff.
                    1 ns / 0.25 ns     1 ns / 0.25 ns     1 ns / 0.25 ns     1 ns / 0.25 ns
==================  =================  =================  =================  =================
tt                  1.0001 / 0.9998    0.25011 / 0.2502   0.99915 / 0.9999   0.062492 / 0.06246
ss_1v62_m40C        0.99642 / 0.9965   0.25004 / 0.2500   0.99642 / 0.9964   0.062409 / 0.06241
ff_1v98_85C         0.99682 / 0.9957   0.25003 / 0.2503   0.99479 / 0.9949   0.062572 / 0.06257
==================  =================  =================  =================  =================

The gain moves by 0.11 % at most and the coefficient by 0.1 %, against
limits 2 % and 5 % away, and a 0.5 ns step moved them by as much (0.12 %
and 0.1 %). An earlier channel, before the OTA's reset cut, moved its gain
by 0.3 % with steps of 0.5 ns and more, which is why 0.25 ns was kept until
now. With `.option chgtol=1e-16` the gain read 1.0006 at every largest step
from 0.25 to 1 ns, so the charge tolerance and not the step sets the last
0.1 %, and the runs took about twice as long. `.option bypass=1` moved the
gain by 0.8 %.

At ss_1v62_m40C the channel deck gave a tracking error of 0.2946 % with a
1 ns step and 0.2947 % with 0.5 ns (0.2899 % at 0.25 ns in `.ci/run` on
abb3731), with 59064 against 74892 iterations. The wake deck there gave
ready_ns 701.38 and cm_error_mv 4.63 with 1 ns, 4.67 with 0.5 ns and 4.95
with 0.25 ns. With 1 ns, though, the wake deck at the crossed corner
ff_1v98_m40C raised ready together with bias_ready in one of its three
runs, which a 0.25 ns step does not do
(doc/failures/wake-step-upset.md). The decks that hold the synthesized
sequencer (channel, wake and wake_phase) therefore keep 0.25 ns.

The offset bench keeps 0.25 ns. A 0.5 ns step moved the offset of two
mismatch samples by several mV (1.90 and -3.41 mV at 0.25 ns, -0.55 and
0.30 mV at 0.5 ns), while 0.125 ns moved them by under 0.11 mV (`signoff
sim` of offset at tt, seed 11, scratch decks). The power deck also keeps
0.25 ns, at two runs. Gear integration gave the same figures as the
trapezoidal rule, and KLU was slower than the default solver.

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

The offset deck now releases reset at 400 ns in place of 700 ns and ends
16 periods later, at 2.0 us. The bias has settled by about 210 ns at every
corner. Four mismatch samples at tt (seed 11, `signoff sim` of the old and
the new deck side by side) gave 0.1628, -0.3573, 1.7828 and 10.6114 mV with
the old deck and 0.1872, -0.3334, 1.8059 and 10.6325 mV with the new one, a
shift of 21 to 24 uV against a 15 mV limit.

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
