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

A period of the core with its clock generator and bias costs about 4 s at
tt with the machine otherwise idle, and 4.6 to 5.1 s with seven runs in
parallel. A period of the whole channel costs 7.5 to 8.4 s with seven runs
in parallel.

2 Budget
--------

The table below counts the simulated periods of one `signoff run` and the
CPU time that they cost at the rates above. `signoff run` runs benches,
corners and mismatch samples in parallel.

===========  ============  ========  =======  ============
Bench        Runs          Periods   s per    CPU, min
                           per run   period
===========  ============  ========  =======  ============
step_fast    3 corners     142       5        36
step_slow    3 corners     142       5        36
channel      3 corners     63        8        25
wake         3 corners     90        8        36
power        3 corners     42        8        17
offset       30 samples    40        5        100
bias_start   3 corners,    40        1        18
             3 fault runs
others       3 corners     short              10
Total                                         about 280
===========  ============  ========  =======  ============

The channel bench holds 53 periods after ready since it was cut to full-scale
steps (7.5 minutes of wall time at tt). bias_start simulates three copies of
the bias, each loading a core and a stopped clock generator for 4 us at a
1 ns largest step, about 3 minutes a run. Its planted start-up fault reruns
it at every corner.

On the 8 cores of the CI machine that is about 35 minutes of wall time, and
the longest single run (channel at one corner, about 16 minutes) is well
inside it. CI prints the wall time of `signoff run` after its verdict. The
first whole run, on a clean clone of the revision that added this budget,
took 2074 s, with at most eight ngspice runs at once. The
offset row's 30 samples are the largest share, and a 2-core machine would
need about 2.3 hours, over CI's limit.
