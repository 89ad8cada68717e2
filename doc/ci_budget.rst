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

=============  ========  ===========  ===========  ===========  ==========
Largest step   dc_gain   coefficient  fit rms, mV  Time points  Iterations
=============  ========  ===========  ===========  ===========  ==========
0.25 ns        0.9998    0.25015      0.017        19729        77520
0.35 ns        0.9996    0.25018      0.013        15089        64586
0.4 ns         0.99929   0.25022      0.008        13770        61226
0.5 ns         1.0001    0.2501       0.019        11854        55657
0.75 ns        0.99998   0.25015      0.047        9231         47873
1 ns           0.99998   0.25015      0.046        7941         43645
=============  ========  ===========  ===========  ===========  ==========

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

Magic extracts one transistor for every finger, and the extracted leaves
held 207 transistors against the schematics' 92. A 2.5 us cut of the
step_fast deck at tt took 70.0 s of analysis time, 21.9 s of it in the
clock generator alone (a scratch deck of the clock generator with the
same drivers and loads), and 33.0 s with the leaves as schematics. With
the fingers as long as rule LU.3 allows (doc/layout.rst), the leaves
extract to 135 transistors and the same cut took 56.9 s in 24660
iterations against 24390 (revision 5b5515d, `signoff sim` of scratch
decks, the machine otherwise idle). `signoff sim
signoff/lavets.toml step_fast step_slow ota_loop cmfb_loop --corner tt`
on that revision printed dc_gain 1.0009 and 0.99936, coefficients 0.24997
and 0.062489, and phase margins of 84.5 and 81.2 degrees, against 1.0003,
0.9993, 0.25011, 0.062491, 84.4 and 81.1 on the shorter fingers.

The offset deck now releases reset at 300 ns and ends six periods later,
at 0.9 us. Refitted on the 30 raw files of the seed-7 draw of
doc/mismatch.rst (revision 054ba5b), the first eight periods gave final
values within 0.085 mV of the first sixteen, and six periods within
0.108 mV. The draw of the row at tt on revision 5b5515d, with eight periods
from a 400 ns release (`signoff sim signoff/lavets.toml offset --corner tt
--samples 30 -j 8`), took 32.3 CPU minutes and printed a 3-sigma range of
-12.23 to 8.17 mV (sigma 3.40 mV). Six samples (seed 11, tt, revision
7bc8088, scratch decks side by side) then gave -1.9659, 1.4650, -2.9381,
-1.9005, -2.1238 and 0.6527 mV from a 400 ns release and eight periods,
and -1.9130, 1.5443, -2.8949, -1.8183, -2.0640 and 0.6583 mV from a 300 ns
release and six periods, a shift of 0.006 to 0.082 mV with the same
sigma (1.76 mV). The bias settles by 175 ns at tt, where the row is
judged.

A largest step of 1 ns with `.option trtol=1` in the offset deck moved
four mismatch samples by up to 0.17 mV against 0.25 ns, and took more
iterations (24332 to 24853 against 20266 to 20559), and 0.5 ns with the
same option took more still (`signoff sim` of scratch decks, seed 11, tt,
revision 5b5515d), so the deck keeps 0.25 ns and the default trtol.

3 Measured run
--------------

`.ci/run` was first run on a clean clone of revision 23379c5, with ../shared
beside it (read-only), an empty HOME and the machine to itself, on 8
cores. It ended with exit 0, SIGNOFF PASS for both configurations and
`make unit` at 99 and 20 passed. The table below gives the times that CI
printed, with CPU as user plus system time.

==========================  ===========  ==========
Part                        Wall, min    CPU, min
==========================  ===========  ==========
signoff/lavets.toml         28.1         162.8
signoff/lavets_core.toml    20.3         41.9
make test, in all           28.3         204.8
==========================  ===========  ==========

The two configurations run side by side. signoff/lavets.toml spent 25.8
minutes on its rows and 2.4 minutes on its two planted faults, and
signoff/lavets_core.toml 11.4 minutes on its three step runs and 8.9
minutes on its two faults, the Ci-unit fault among them. The table below
splits the time by bench. It sums the wall time of each run, from the
times of its run folder, while up to sixteen runs shared the 8 cores, so
the CPU time of a bench is about 0.8 times its figure.

============================  =====  ===============
Bench                         Runs   Wall in runs,
                                     min
============================  =====  ===============
channel                       3      37
wake                          3      37
offset                        30     32
step_slow, core               3      32
step_fast                     3      30
step_slow                     3      30
step_slow, Ci-unit fault      3      25
power                         2      9
bias_start                    3      8
model                         3      7
bias_start, start-up fault    3      6
ota_loop, cmfb_loop, noise    7      1
============================  =====  ===============

The run is within its wall-time target (28.3 minutes against 30) and over
its CPU target by 4.8 minutes (204.8 against 200). On a 2-core machine it
would take about 103 minutes, inside CI's limit of 120. No row, sample or
corner was dropped.

A second clean-clone run, of revision e36d09a (the circuits, decks and
configurations of 23379c5, with documents, plots and signoff/pending
changed), printed the same values.csv files for both configurations and
ended in SIGNOFF PASS for both. It took 22.0 minutes of wall time and
154.1 CPU minutes for make test (21.8 and 122.4 for signoff/lavets.toml,
15.2 and 31.4 for signoff/lavets_core.toml), within both targets. The two
runs did the same work, so the 25 % between their CPU times is the
machine's, as section 1 found for single decks. The budget is met on the
later run and was missed by 2.4 % on the earlier one.

Earlier runs of revisions 53d59f0 and b99fcdd, before the attempts of
section 4 numbered 4 and 5, took 39.8 and 38.3 minutes of wall time and
243.5 and 235.7 CPU minutes.

4 Attempts
----------

The table below lists what was done to bring CI within its budget, each
with the run that measured it.

==  ==========================================  ===============================================
No  Change                                      Result
==  ==========================================  ===============================================
1   Clock generator drivers sized to their      251.4 CPU and 37.0 wall minutes on 44afa8c
    loads, offset deck cut to 16 periods        (crossing runs beside it for six minutes), then
    after reset                                 224.4 and 31.6 on abb3731
2   Step decks at a 1 ns largest step, offset   243.5 and 39.8 on 53d59f0, with the model bench
    deck released at 400 ns                     (about 14 CPU minutes), the Ci-unit fault
                                                (about 15) and the sequencer flow added since
3   Channel and wake decks at 1 ns, offset      rejected: the wake deck raised ready with
    deck at 0.5 ns                              bias_ready at ff_1v98_m40C with 1 ns
                                                (doc/failures/wake-step-upset.md), and four
                                                offset samples moved from 0.19, -0.33, 1.81 and
                                                10.63 mV to -0.74, -1.01, -0.66 and -0.51 mV
                                                with 0.5 ns (`signoff sim` of scratch decks,
                                                seed 11, tt)
4   Fingers as long as rule LU.3 allows (207    204.8 CPU and 28.3 wall minutes on 23379c5,
    to 137 extracted transistors), offset deck  with the OTA's larger sinks, the model
    from a 300 ns release over six periods,     bench's new common-mode source and the
    Ci-unit fault in the core's configuration   wider top-plate spacing in the same run
5   trtol of 1 in the offset deck with a 1 ns   rejected: more iterations than 0.25 ns and
    or 0.5 ns largest step                      the default trtol (section 2)
==  ==========================================  ===============================================

What is left is set by accuracy. The decks that hold the sequencer need
0.25 ns, the offset row needs 0.25 ns and its 30 samples, and the step
decks are at 1 ns already over the 128 periods that the rows name. A cut
of the wake deck from 3.0 to 2.5 us would save about 5 CPU minutes: the
raw files of this run, read up to 2.5 us by the wake bench's own fitter,
gave the worst cm_error_mv of 5.87, 5.89 and 7.37 mV at the three corners
against 5.74, 5.91 and 7.37 mV, but at 2.2 us one case at tt failed the
fitter's 1 mV settle check, so the margin is thin, and the change was not
made. The clock generator's hd cells take about a third of every
transistor run, and the architecture fixes them.

5 Run of revision b747d0d
-------------------------

`.ci/run` was run on a clean clone of revision b747d0d, with ../shared
beside it (read-only), an empty HOME and no other work on the 8-core
machine. It ended with exit 0, SIGNOFF PASS for both configurations and
`make unit` at 130 and 20 passed. The table below gives the times that CI
printed, with CPU as user plus system time.

==========================  ===========  ==========
Part                        Wall, min    CPU, min
==========================  ===========  ==========
signoff/lavets.toml         68.4         366.6
signoff/lavets_core.toml    44.1         91.1
make test, in all           71.0         460.7
==========================  ===========  ==========

Both targets were missed, and the budget is listed in signoff/pending.
The table below splits the time by bench as section 3 does, from the times
of the run folders, beside the figures of the run of 23379c5.

=============================  =====  ===============  ===============
Bench                          Runs   Wall in runs,    On 23379c5,
                                      min              min
=============================  =====  ===============  ===============
wake                           3      78.6             37
offset                         30     76.8             32
channel                        3      74.2             37
step_slow                      3      65.0             30
step_slow, core                3      64.1             32
step_fast                      3      63.8             30
step_slow, Ci-unit fault       3      63.1             25
model                          3      34.1             7
power                          2      22.9             9
bias_start                     3      19.0             8
bias_start, start-up fault     3      13.4             6
ota_loop, cmfb_loop, noise     7      6.1              1
=============================  =====  ===============  ===============

Every bench took 2.0 to 2.5 times as long as before, the unchanged decks
(offset, power, bias_start) included, and the model bench, which now runs a
second 64-period step, about 4.9 times. To tell the machine from the
design, the step_fast deck was then run alone on the idle machine with
`signoff sim signoff/lavets.toml step_fast --corner tt`, on revision
44e5e77 (the last whose CI met the budget) and on b747d0d, side by side.
It took 10.7 and 11.3 CPU minutes. The changes since 44e5e77 (phase 2 held
off in reset and the speed flip-flop's new clock) therefore cost about
5 % in a transient deck, and the rest of the rise is the machine's. Scaled
by the 2.2 that the unchanged benches show, the run would have taken about
210 CPU minutes on the machine of the earlier runs, still over the 200,
mostly through the model bench's second step (about 8 CPU minutes at that
speed) and the 5 % of the clock generator.

The routed sequencer is now built once by `make route` within `make
build`, 141 s of wall time on two threads ahead of the sign-off, where
the flow used to run inside sequencer_flow. Its CPU time is the same as
before.

6 Time step of the step decks
-----------------------------

The step decks ran with a 1 ns largest step, which sets about 100 of the
176 time points of a period (section 1). The step_fast deck of revision
6822be1 was run alone at tt through `signoff sim`, and then as scratch
copies of the same run folder with larger steps. The table below gives
their figures, leaves extracted. The runs marked hsa had the start-up file
that signoff writes (HSPICE compatibility among its settings), and the
others did not, so only rows of one kind compare. Time points and
iterations are ngspice's own counts, and the CPU times were taken while
other simulations shared the machine.

============  =====  ========  ===========  ===========  ===========  ======
Largest step  hsa    dc_gain   coefficient  Time points  Iterations   CPU, s
============  =====  ========  ===========  ===========  ===========  ======
1 ns          yes    0.99967   0.25043      not counted  not counted  646
5 ns          yes    1.00051   0.25009      not counted  not counted  551
2 ns          no     0.99921   0.25012      19515        127598       455
5 ns          no     0.99934   0.25008      16403        118913       393
20 ns         no     0.99977   0.25005      15309        115962       393
============  =====  ========  ===========  ===========  ===========  ======

With 5 ns the gain moved by 0.08 % and the coefficient by 0.14 % against
1 ns, where the windows are 2 % and 5 %. Beyond about 5 ns the truncation
error and the clock edges set the step, and a larger limit saves nothing.
The step_fast, step_slow, step_modes and model step decks therefore run
with 5 ns. The 1 ns run took 646 s alone on the idle machine, and the
earlier section 1 counts give about 137,000 iterations for its length, so
5 ns saves about a seventh of the iterations and, from the CPU times of
the runs without hsa, about a third of the time. On the four-speed bank,
step_slow at tt with 5 ns gave dc_gain 0.99998 and coefficient 0.062358
(764 s of CPU time), and step_modes met its four rows (597 s), both with
the leaves extracted and the machine shared.

The offset deck keeps 0.25 ns. Four mismatch samples at tt (seed 11, the
four-speed bank, leaves extracted) gave -0.0445, -1.8838, 0.5051 and
0.5690 mV with 0.25 ns and 0.0108, -2.1881, 0.4461 and 0.0196 mV with
1 ns, a shift of up to 0.55 mV, a fifth of the offset's sigma, for a saving
of 40 % of the CPU time. The wake deck also keeps 0.25 ns. Its three cases
at tt on revision b747d0d gave cm_error_mv of 4.44, 3.69 and 4.90 with
0.25 ns and 3.88, 3.98 and 4.00 with 0.5 ns (scratch copy of CI's run
folder), a move of up to 0.9 mV in the row that the input common mode
strains most.

The four-speed bank adds transistors to every transient run. The clock
generator grew from 290 to 406 transistors (two synchronizer flip-flops a
pin and three role flip-flops in place of the gated phase copies), and the
extracted core from 137 to 201. A scratch run of the clock generator alone
(2.5 us at tt) took 48.4 s of CPU time against 28.1 s before, and four
offset samples took 483 s of CPU time in all, about 121 s each, where one
sample of revision b747d0d took 68 s alone (both on a shared machine).

7 Run of revision 04d66db
-------------------------

`.ci/run` was run on a clean clone of revision 04d66db, with ../shared
beside it (read-only), an empty HOME and no other work on the 8-core
machine. It ended with exit 0, SIGNOFF PASS for both configurations and
`make unit` at 145 and 20 passed. The table below gives the times that CI
printed, with CPU as user plus system time.

==========================  ===========  ==========
Part                        Wall, min    CPU, min
==========================  ===========  ==========
signoff/lavets.toml         88.6         508.5
signoff/lavets_core.toml    47.2         89.2
make test, in all           91.0         600.5
==========================  ===========  ==========

Against the run of 755067e (86.5 and 546.7 minutes) the new row
wake_after_common_mode_mismatch adds eight runs of one wake case at
ss_1v62_m40C, which took 8.8 to 11.0 minutes each and 76.6 minutes in
all by the times of their run folders, while each run of the three-case
wake deck took 31.0 to 32.0 minutes. The eight runs started late in the
sign-off, so they lengthened its wall time by about four minutes. Both
targets are still missed, and the budget is listed in signoff/pending.

8 Run of revision 21c7730
-------------------------

`.ci/run` was run on a clean clone of revision 21c7730, with ../shared
beside it (read-only), an empty HOME and no other work, on another 8-core
machine (AMD EPYC). It ended with exit 0, SIGNOFF PASS for both
configurations and `make unit` at 145 and 20 passed. The table below gives
the times that CI printed, with CPU as user plus system time.

==========================  ===========  ==========
Part                        Wall, min    CPU, min
==========================  ===========  ==========
signoff/lavets.toml         35.5         205.0
signoff/lavets_core.toml    18.3         35.1
make test, in all           36.7         241.5
==========================  ===========  ==========

From 04d66db to 21c7730 the circuits, decks, rows and sign-off configurations
did not change; the sequencer bench changed only the spacing of its
parameter block. The fall from 91.0 and 600.5 minutes is therefore the
machine's. Both targets are still missed, and the budget stays listed in
signoff/pending.
