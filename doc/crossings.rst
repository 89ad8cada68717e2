Lavets crossed corners
======================

The locked rows are judged at tt, ss_1v62_m40C and ff_1v98_85C, where
process, supply, temperature and passives move together. The corners below
cross them, so that a block which depends on one of them alone is seen at
its own worst case. Each block's shortest bench and the wake bench run once
at each crossing. Nothing here is signed off, and the locked corners are
unchanged.

The runs below were made on revision ee4a2b7. Since then the clock
generator holds phase 2 off in reset and the wake bench runs its cases at
the edges of the input common-mode range (revision b747d0d), and `make
crossings` has not been rerun whole on that circuit. Section 3.5 gives the
wake and clock generator runs made on it, and the rest is of the earlier
circuit.

1 Corners
---------

sweeps/crossings.toml includes signoff/lavets.toml and adds the ten
corners listed below. It stood in signoff/ when the runs of this
document were made, and the commands below name it there. Typical passives are the kit's nominal resistors and
capacitors.

====================  =======  ======  ==========  =========
Corner                Process  vdd, V  Temp, C     Passives
====================  =======  ======  ==========  =========
ss_1v98_m40C          ss       1.98    -40         high
ss_1v62_85C           ss       1.62    85          high
ff_1v62_85C           ff       1.62    85          low
ff_1v98_m40C          ff       1.98    -40         low
ss_1v62_m40C_rclow    ss       1.62    -40         low
ff_1v98_85C_rchigh    ff       1.98    85          high
sf_1v62_m40C          sf       1.62    -40         typical
fs_1v62_m40C          fs       1.62    -40         typical
sf_1v98_85C           sf       1.98    85          typical
fs_1v98_85C           fs       1.98    85          typical
====================  =======  ======  ==========  =========

2 Runs
------

Every figure below comes from two `signoff sim` runs of
signoff/crossings.toml at the ten crossings on revision ee4a2b7, with the
sampler, OTA and CMFB simulated from their extracted layouts (capacitance
only) and the bias, clock generator and sequencer as schematics. The first
holds the benches of `make crossings`, run with six runs at a time in
place of three:

    signoff sim signoff/crossings.toml bias_start ota_loop cmfb_loop switch_r clkgen sequencer_tr wake --corner <the ten crossings> -j 6 --out build/crossings

The second is the model bench at the five crossings at 85 C:

    signoff sim signoff/crossings.toml model --corner ss_1v62_85C,ff_1v62_85C,ff_1v98_85C_rchigh,sf_1v98_85C,fs_1v98_85C -j 2 --out build/crossings_model

The wake bench has its 0.25 ns largest step. Section 4 lists the earlier
runs and what they found.

3 Results
---------

3.1 Bias start-up
~~~~~~~~~~~~~~~~~

bias_start loads the bias with the core held in reset. settle_ns is the
bias_startup figure (500 ns max), the later of the enable case and the
supply-ramp case, the latter timed from the start of its 200 ns ramp. The
start-up branch current is taken at the end of the run.

==================  =========  ==============  ============
Corner              settle_ns  bias_ready, ns  start-up, nA
==================  =========  ==============  ============
ss_1v98_m40C        169.4      192.1           0.0000
ss_1v62_85C         187.6      234.8           0.0013
ff_1v62_85C         195.6      155.5           0.0028
ff_1v98_m40C        153.3      124.0           0.0000
ss_1v62_m40C_rclow  195.1      132.3           0.0000
ff_1v98_85C_rchigh  138.9      235.8           0.0031
sf_1v62_m40C        206.0      146.7           0.0000
fs_1v62_m40C        177.3      192.6           0.0000
sf_1v98_85C         170.7      162.1           0.0056
fs_1v98_85C         168.7      203.8           0.0007
==================  =========  ==============  ============

Start-up settles within 206 ns and its branch turns off at every crossing.

3.2 Loops
~~~~~~~~~

The table below gives the worst phase margin of the two frozen phases, the
p1 loop gain at 10 kHz, and the larger difference of the frozen outputs
from their running values, which the benches hold within 5 mV.

==================  ===========  ============  ============  =============  ==========
Corner              ota PM, deg  ota gain, dB  cmfb PM, deg  cmfb gain, dB  out op, mV
==================  ===========  ============  ============  =============  ==========
ss_1v98_m40C        83.8         63.0          81.2          40.0           0.00
ss_1v62_85C         82.8         59.9          72.2          39.7           0.67
ff_1v62_85C         83.6         56.8          82.5          37.0           1.93
ff_1v98_m40C        84.1         62.3          85.7          37.5           0.00
ss_1v62_m40C_rclow  82.3         60.7          65.4          37.4           0.00
ff_1v98_85C_rchigh  83.8         61.6          83.8          40.0           1.86
sf_1v62_m40C        83.7         60.0          81.7          38.1           0.00
fs_1v62_m40C        83.2         61.5          68.5          38.6           0.00
sf_1v98_85C         83.5         61.5          84.4          38.9           1.59
fs_1v98_85C         83.3         61.2          82.4          39.0           0.69
==================  ===========  ============  ============  =============  ==========

Every margin holds (60 and 45 degrees). The OTA's loop gain is its DC gain
times the p1 feedback factor, about -6 to -7 dB, so a loop gain under
60 dB does not by itself miss the OTA's 60 dB budget. The model bench fits
the OTA's own gain to a staircase of the OTA in feedback, with the outputs
held at vcm. The table below gives its figures at the five crossings at
85 C.

====================  ============  ===============  =================  ==============
Corner                OTA gain, dB  step_error_pct   short-step gain    thd_db (model)
====================  ============  ===============  =================  ==============
ss_1v62_85C           66.38         0.0475           1.0015             -88.80
ff_1v62_85C           64.63         0.0561           0.99938            -78.94
ff_1v98_85C_rchigh    68.46         0.0945           1.0001             -114.40
sf_1v98_85C           68.32         0.0631           1.0001             -121.40
fs_1v98_85C           68.25         0.0862           1.0012             -114.66
====================  ============  ===============  =================  ==============

The OTA's gain meets its 60 dB budget and the model meets the
specification's 1 % agreement at all five. The sinks at W 42, L 3 and a
shorter RBiasN gave the gain (doc/failures/ota-gain-hot.md), and a
common-mode source that holds the staircase at vcm gave the fit
(doc/failures/model-ota-sweep-cutoff.md). The p1 loop gain is lowest at
ff_1v62_85C (56.8 dB), where the pair and the sinks load the folding node.
The OTA's gain was not fitted at the five cold crossings, whose loop gain
is 60.0 dB or more.

3.3 Switches and clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

switch_r gives the worst bottom-plate switch R times C over 0.45 to 1.15 V
(6 ns max). clkgen gives the non-overlap gap (1 ns at the fast corner) and
the early copies' lead (0.5 ns min). Gated copies, hold levels and
stopped phases were correct at every crossing.

==================  ============  =============  ========  ===
Corner              switch_rc_ns  nonoverlap_ns  early_ns  ok
==================  ============  =============  ========  ===
ss_1v98_m40C        0.251         1.295          0.632     111
ss_1v62_85C         0.434         2.153          1.034     111
ff_1v62_85C         0.215         2.407          1.180     111
ff_1v98_m40C        0.096         1.486          0.729     111
ss_1v62_m40C_rclow  0.781         1.916          1.011     111
ff_1v98_85C_rchigh  0.118         1.667          0.796     111
sf_1v62_m40C        0.541         3.392          1.912     111
fs_1v62_m40C        0.334         2.722          1.280     111
sf_1v98_85C         0.134         1.992          1.001     111
fs_1v98_85C         0.162         1.866          0.832     111
==================  ============  =============  ========  ===

The column ok holds the bench's gated_ok, hold_ok and stopped_ok flags.
The gap is least at ss_1v98_m40C (1.295 ns). On revision 474f30a it was
0.979 ns there, where the slow-process drivers pulled the other family
down after the start gate had already seen its p1_late or p2_late fall.
The start gates now take the driven phases p1 and p2, so the drivers sit
inside the non-overlap loop (doc/failures/digital-clkgen-cold-gap.md).

3.4 Sequencer and wake
~~~~~~~~~~~~~~~~~~~~~~

sequencer_tr runs the synthesized sequencer and the clock generator on
transistors, and gives the time from bias_ready to ready. The sequencer
raised ready after three reset periods and held still in power-down at
every crossing. These runs and the wake runs of section 3.5 were made before ready
was held two periods past the release of reset (revision d968875), so
their wake and bias_ready-to-ready times are 200 ns short of the present
circuit's. Section 3.7 gives the wake on the settling hold; sequencer_tr
was not run again. wake runs the whole channel, and its figures are the worst
of its three enable timings: ready_ns is the wake_time figure (1000 ns max)
and cm_error_mv the wake_common_mode figure (10 mV max).

==================  ================  ========  ==============  ===========  ===========  ==========
Corner              sequencer_tr, ns  ready_ns  bias_ready, ns  cm_error_mv  cm_final_mv  periods ok
==================  ================  ========  ==============  ===========  ===========  ==========
ss_1v98_m40C        470.7             650.1     192.7           6.58         -12.28       3 1
ss_1v62_85C         471.0             701.4     235.5           6.29         -21.74       3 1
ff_1v62_85C         470.7             650.1     155.3           8.24         -36.47       3 1
ff_1v98_m40C        470.5             601.0     124.2           8.78         -9.58        3 1
ss_1v62_m40C_rclow  471.1             601.3     132.5           8.63         -33.95       3 1
ff_1v98_85C_rchigh  470.5             701.0     235.7           6.52         -7.22        3 1
sf_1v62_m40C        471.0             601.3     146.8           7.32         -14.68       3 1
fs_1v62_m40C        470.8             650.3     192.5           5.90         -18.77       3 1
sf_1v98_85C         470.6             650.1     162.3           8.58         -8.58        3 1
fs_1v98_85C         470.6             701.1     204.0           5.22         -13.53       3 1
==================  ================  ========  ==============  ===========  ===========  ==========

The column periods ok holds sequencer_tr's reset_periods and powerdown_ok.
The wake time and the output common mode at ready hold at every crossing,
at most 701.4 ns and 8.78 mV (ff_1v98_m40C). Against the run of revision
53d59f0 the error at ready rose by up to 3.8 mV (sf_1v98_85C, 4.81 to
8.58 mV) and the settled common mode fell by up to 10 mV. The revisions
between hold the OTA's larger sinks and their replicas, the clock
generator's new gap loop and the longer fingers, which were not run apart,
so the share of each is not known.

3.5 Wake after the clock generator change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake bench was run again at the ten crossings on revision bfe1135,
whose clock generator holds phase 2 off in reset and whose wake cases sit
at the edges of the input common-mode range (enable before the edge and
the enable pulse at vdd/2 + 0.1 V, enable after it at vdd/2 - 0.1 V),
sampler, OTA and CMFB extracted:

    signoff sim sweeps/crossings.toml wake --corner <the ten crossings> -j 10 --out build/crossings

The table below gives each crossing, with cm_error_mv for each case
(before, after, pulse) and the worst of them.

==================  ========  ==============  ===========  ==================  ===========
Corner              ready_ns  bias_ready, ns  cm_error_mv  before/after/pulse  cm_final_mv
==================  ========  ==============  ===========  ==================  ===========
ss_1v98_m40C        650.1     192.7           3.88         3.03 / 2.17 / 3.88  -11.47
ss_1v62_85C         701.4     235.5           4.11         3.96 / 3.74 / 4.11  -22.07
ff_1v62_85C         650.1     155.3           6.34         6.31 / 6.34 / 6.28  -36.43
ff_1v98_m40C        601.0     124.2           4.74         4.54 / 4.74 / 4.56  -10.61
ss_1v62_m40C_rclow  601.3     132.5           5.53         5.50 / 5.19 / 5.53  -33.88
ff_1v98_85C_rchigh  701.0     235.7           3.03         2.21 / 3.03 / 2.31  -8.31
sf_1v62_m40C        601.3     146.9           5.23         5.23 / 3.67 / 5.12  -17.13
fs_1v62_m40C        650.2     192.5           4.59         3.85 / 3.31 / 4.59  -18.56
sf_1v98_85C         650.0     162.3           3.53         2.69 / 3.53 / 3.00  -7.13
fs_1v98_85C         701.1     204.0           2.79         2.79 / 2.68 / 2.79  -13.33
==================  ========  ==============  ===========  ==================  ===========

The wake_common_mode limit of 10 mV holds at every crossing, at most
6.34 mV, against 8.78 mV in section 3.4, and wake_time at most 701.4 ns.
The error stays over 5 mV at ff_1v62_85C, ss_1v62_m40C_rclow and
sf_1v62_m40C, all at 1.62 V. The first two have the settled common mode
farthest under vcm (36.4 and 33.9 mV), which is the open item
wake_cm_final of signoff/pending.

The clock generator bench was run at the same crossings one at a time
(`signoff sim sweeps/crossings.toml clkgen --corner <the ten crossings> -j
1 --out build/crossings_clkgen`, same revision) beside the wake runs. Five
crossings finished before the run was stopped. Each gave gated_ok,
hold_ok and stopped_ok of 1, with the non-overlap gap and early lead
below. The other five were not run on this clock generator.

==================  ==============  ========
Corner              nonoverlap_ns   early_ns
==================  ==============  ========
ss_1v98_m40C        1.292           0.632
ss_1v62_85C         2.151           1.032
ff_1v62_85C         2.408           1.180
ff_1v98_m40C        1.486           0.733
ss_1v62_m40C_rclow  1.919           1.012
==================  ==============  ========

3.6 Clock generator with role lines
...................................

The four-speed bank's clock generator gives role lines in place of the
gated phase copies. Its bench ran at all ten crossings, four on revision
13a2a33 and six on f2a74fb (same clock generator and bench), schematic,
and doc/sequencer.rst section 7.5 lists every figure. Every crossing gave
zero role glitches and zero role errors, 52 role-line changes, and
reset_hold_ok and stopped_ok of 1. The least figures were all at
ss_1v98_m40C: a gap of 1.224 ns, a lead of 0.597 ns and a role margin of
0.635 ns. The block benches other than the clock generator's were not
rerun at the crossings on the four-speed bank, and the wake bench only as
section 3.7 gives.

3.7 Wake on the settling hold
.............................

The wake bench was run at the ten crossings on revision aa08f87 (the
four-speed bank, the redrawn core and ready two periods past the release of
reset), sampler, OTA and CMFB extracted:

    signoff sim sweeps/crossings.toml wake --corner <the ten crossings> -j 10

The table gives the worst of the three cases at each crossing, and
cm_final_mv the settled output common mode less vcm for the case farthest
from vcm.

==================  ========  ==============  ===========  ===========
Corner              ready_ns  bias_ready, ns  cm_error_mv  cm_final_mv
==================  ========  ==============  ===========  ===========
ss_1v98_m40C        850.1     192.8           1.11         -5.90
ss_1v62_85C         901.3     235.5           1.41         -14.90
ff_1v62_85C         850.1     155.3           1.24         -24.71
ff_1v98_m40C        801.0     124.2           0.87         -4.24
ss_1v62_m40C_rclow  801.3     132.5           1.43         -23.97
ff_1v98_85C_rchigh  901.0     235.6           1.20         -1.82
sf_1v62_m40C        801.2     146.9           0.89         -9.92
fs_1v62_m40C        850.3     192.5           0.76         -10.15
sf_1v98_85C         850.1     162.3           1.76         -3.75
fs_1v98_85C         901.1     204.0           0.81         -5.04
==================  ========  ==============  ===========  ===========

Both wake rows hold at every crossing, with the longest wake 901.3 ns
(ss_1v62_85C) and the largest common-mode error 1.76 mV (sf_1v98_85C). The
settled output common mode lies up to 24.7 mV under vcm at ff_1v62_85C and
ss_1v62_m40C_rclow, farther than at the three corners of signoff/pending's
wake_cm_final. sequencer_tr and the other block benches were not rerun.

4 Earlier runs
--------------

The runs before this one, on revisions 474f30a (bias_start, switch_r,
clkgen, sequencer_tr), 1de5ae4 (ota_loop, cmfb_loop), 53d59f0 (wake) and
054ba5b (model), left three crossings open. The gap was 0.979 ns at
ss_1v98_m40C. At ss_1v62_85C and ff_1v62_85C the p1 loop gain was 55.8 and
48.0 dB, the model bench fitted 42.2 and 25.0 dB to the OTA, with a swing
of 9.6 V at ff_1v62_85C, and the model missed 1 % agreement there
(2.13 %). Every other figure held.

The run of `make crossings` on revision b42aae5, before the sinks' gate
node of the OTA was shielded and before the input pair's n-well was tied
to vdd, gave wake_common_mode 11.4 to 20.5 mV at the ten crossings and a
p1 loop gain of 22.5 to 41.0 dB at the hot ones, with the frozen-core
fixture's outputs then railed at ff (doc/failures/ota-gain-hot.md). The
first run of `make crossings`, on revision c6ef9bc (schematic leaves,
before the reset cut of the OTA's output branches), found wake_common_mode
missed by 44 to 412 mV at every crossing, vcm pulled down to 0.44 V at
ff_1v62_85C by the OTA's current during reset, the OTA's loop gain at 49.3
to 61.6 dB at the hot crossings, and a gap of 0.918 ns at ss_1v98_m40C. The
reset cut and the second gap cell came from those figures.
