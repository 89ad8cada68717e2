Lavets crossed corners
======================

The locked rows are judged at tt, ss_1v62_m40C and ff_1v98_85C, where
process, supply, temperature and passives move together. The corners below
cross them, so that a block which depends on one of them alone is seen at
its own worst case. Each block's shortest bench and the wake bench run once
at each crossing. Nothing here is signed off, and the locked corners are
unchanged.

1 Corners
---------

signoff/crossings.toml includes signoff/lavets.toml and adds the ten
corners listed below. Typical passives are the kit's nominal resistors and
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

Every figure below is from the schematic and was printed by one run of
`make crossings`, that is

    signoff sim signoff/crossings.toml bias_start ota_loop cmfb_loop switch_r clkgen sequencer_tr wake
        --corner <the ten crossings> -j 3 --out build/crossings

on revision c6ef9bc, three ngspice runs at a time. The run took about
60 minutes of wall time and ended in make's error, because
wake_common_mode missed at every crossing. The clock generator was then changed (section 4)
and its bench rerun where noted.

3 Results
---------

3.1 Bias start-up
~~~~~~~~~~~~~~~~~

bias_start loads the bias with the core held in reset. settle_ns is the
bias_startup figure (500 ns max), the later of the enable case and the
supply-ramp case, the latter timed from the start of its 200 ns ramp. vcm
is its final value under that load, against vdd/2, and the reference error
is the worst of vcm, vxcm and vbref against their final values when
bias_ready rises (enable case).

====================  =========  =========  ===========  ==========  ======  ==============
Corner                settle_ns  enable,    bias_ready,  start-up    vcm, V  reference
                                 ns         ns           branch, nA          error, %
====================  =========  =========  ===========  ==========  ======  ==============
ss_1v98_m40C          172.8      40.4       193.3        0.0000      1.054   6.9
ss_1v62_85C           187.7      45.5       235.9        0.0013      0.500   46.9
ff_1v62_85C           197.5      33.5       155.3        0.0028      0.439   32.7
ff_1v98_m40C          150.5      35.6       124.2        0.0000      1.076   2.7
ss_1v62_m40C_rclow    194.7      32.8       132.5        0.0000      0.491   63.4
ff_1v98_85C_rchigh    137.4      49.4       235.8        0.0031      1.078   0.1
sf_1v62_m40C          208.6      46.6       147.2        0.0000      0.755   15.6
fs_1v62_m40C          176.0      39.5       192.7        0.0000      0.731   25.7
sf_1v98_85C           170.7      47.3       162.6        0.0056      1.029   2.2
fs_1v98_85C           171.4      41.0       203.5        0.0007      1.005   5.4
====================  =========  =========  ===========  ==========  ======  ==============

Start-up settles and its branch turns off at every crossing. At 1.62 V the
core's reset load pulls vcm far under vdd/2 (0.44 V at ff_1v62_85C), which
is the reset-time current imbalance of the OTA flowing into the vcm tap.

3.2 Loops
~~~~~~~~~

The table below gives the worst phase margin of the two frozen phases and
the p1 loop gain at 10 kHz. The frozen operating point was within 0.001 mV
of the transient's end-of-p1 voltages at every crossing, and the bias within
3.8 mV.

====================  ==========  ===========  ==========  ===========
Corner                ota_loop,   ota_loop     cmfb_loop,  cmfb_loop
                      PM, deg     gain, dB     PM, deg     gain, dB
====================  ==========  ===========  ==========  ===========
ss_1v98_m40C          84.0        64.5         77.5        64.7
ss_1v62_85C           83.3        58.1         76.8        59.7
ff_1v62_85C           83.7        49.3         78.1        54.2
ff_1v98_m40C          83.8        63.1         79.1        62.2
ss_1v62_m40C_rclow    84.0        60.8         75.5        60.4
ff_1v98_85C_rchigh    83.4        61.0         77.0        63.7
sf_1v62_m40C          84.6        61.0         77.2        60.9
fs_1v62_m40C          84.0        62.1         76.7        62.2
sf_1v98_85C           83.0        61.6         78.5        62.0
fs_1v98_85C           82.9        57.0         77.0        60.8
====================  ==========  ===========  ==========  ===========

Every margin holds (60 and 45 degrees). The differential loop gain falls
under the 60 dB budget of the OTA at ff_1v62_85C (49.3 dB), fs_1v98_85C and
ss_1v62_85C.

3.3 Switches and clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

switch_r gives the worst bottom-plate switch R times C over 0.45 to 1.15 V
(6 ns max). clkgen gives the non-overlap gap (1 ns min) and the lead of the
early copies (0.5 ns min). Gated copies, hold levels and stopped phases were
correct at every crossing.

====================  ==============  ==============  ============
Corner                switch_rc_ns    nonoverlap_ns   early_ns
====================  ==============  ==============  ============
ss_1v98_m40C          0.162           0.918           0.808
ss_1v62_85C           0.275           1.578           1.333
ff_1v62_85C           0.127           1.812           1.357
ff_1v98_m40C          0.057           1.115           0.844
ss_1v62_m40C_rclow    0.433           1.377           1.222
ff_1v98_85C_rchigh    0.077           1.244           0.940
sf_1v62_m40C          0.321           2.602           2.057
fs_1v62_m40C          0.204           2.027           1.496
sf_1v98_85C           0.082           1.494           1.180
fs_1v98_85C           0.101           1.397           1.054
====================  ==============  ==============  ============

The gap missed 1 ns at ss_1v98_m40C (0.918 ns). Section 4 gives the change.

3.4 Sequencer and wake
~~~~~~~~~~~~~~~~~~~~~~

sequencer_tr runs the synthesized sequencer and the clock generator on
transistors. wake runs the whole channel, and its figures are the worst of
its three enable timings. ready_ns is the wake_time figure (1000 ns max) and
cm_error_mv the wake_common_mode figure (10 mV max).

The sequencer raised ready three periods after reset at every crossing and
held still in power-down. The table below gives its figures and those of
the wake bench.

====================  ==============  =============  ==========  ===========  ============
Corner                sequencer_tr    reset edge     wake        bias_ready,  cm_error_mv
                      bias to ready,  after clk, ns  ready_ns    ns
                      ns
====================  ==============  =============  ==========  ===========  ============
ss_1v98_m40C          470.7           0.59           650.2       192.9        79.3
ss_1v62_85C           471.0           0.90           701.5       235.9        301.2
ff_1v62_85C           470.7           0.60           650.3       155.5        412.0
ff_1v98_m40C          470.5           0.43           601.0       124.3        88.1
ss_1v62_m40C_rclow    471.1           1.01           601.6       132.9        316.1
ff_1v98_85C_rchigh    470.5           0.45           701.2       236.0        93.7
sf_1v62_m40C          471.0           0.84           601.5       147.4        47.1
fs_1v62_m40C          470.8           0.74           650.4       192.9        73.7
sf_1v98_85C           470.6           0.49           650.2       162.7        43.7
fs_1v98_85C           470.6           0.50           701.1       204.1        56.4
====================  ==============  =============  ==========  ===========  ============

The wake time holds at every crossing. The output common mode at ready
misses its 10 mV at every crossing, by far the most at 1.62 V and 85 C and
at ss_1v62_m40C_rclow, where the summing node sits 130 to 160 mV under
vxcm. It follows the vcm error of section 3.1 and the reset-time imbalance
that keeps wake_common_mode open at ss_1v62_m40C. These are listed in
signoff/pending as crossing rows.

4 Clock generator change
------------------------

The non-overlap gap of 0.918 ns at ss_1v98_m40C was mended in the clock
generator, with a second delay cell before the early tap of each phase
(doc/failures/digital-clkgen-cold-gap.md). The table below gives the
clkgen figures after the change, from
`signoff sim signoff/crossings.toml clkgen --corner ss_1v98_m40C,ff_1v98_m40C`
and `signoff sim signoff/lavets.toml clkgen --corner tt,ss_1v62_m40C,ff_1v98_85C`
on the schematic.

====================  ==============  ============  ==============  ============
Corner                nonoverlap_ns   early_ns      nonoverlap_ns   early_ns
                      before          before        after           after
====================  ==============  ============  ==============  ============
ss_1v98_m40C          0.918           0.808         1.101           0.808
ff_1v98_m40C          1.115           0.844         1.359           0.846
tt                                                  2.081           1.297
ss_1v62_m40C                                        1.655           1.220
ff_1v98_85C           1.244           0.940         1.519           0.940
====================  ==============  ============  ==============  ============

The before figures at tt and ss_1v62_m40C are not in this table because
they were not rerun on revision c6ef9bc. The other crossings were not rerun
after the change, so their clkgen, sequencer_tr and wake figures are those
of the clock generator before it. The channel bench at tt was rerun after
the change (section 5).

5 Locked rows after the change
------------------------------

The channel and step_fast benches were rerun at tt on the changed clock
generator (`signoff sim signoff/lavets.toml channel --corner tt`, and the
same for step_fast, schematic). The table below compares them with the runs
on revision c6ef9bc. Every figure still meets its row. The step fit's
residual grew from 0.004 to 0.057 mV, close to what a 0.5 ns time step gave
in doc/ci_budget.rst, and its cause was not looked into. The other locked
rows were not rerun after the change.

==================  ======================  ==========  ==========
Row                 Figure                  c6ef9bc     after
==================  ======================  ==========  ==========
function_tt         tracking_error_pct      0.0432      0.0716
dc_gain_fast        dc_gain                 0.99902     1.00332
coefficient_fast    coefficient             0.25001     0.24951
==================  ======================  ==========  ==========

6 After the merge of main
-------------------------

The OTA reset cut, the CMFB and bias changes, the leaf layouts and smaller
clock generator drivers reached main after the crossings had started, and
were merged at 25041b3. Two crossings were rerun there with
`signoff sim signoff/crossings.toml clkgen bias_start wake --corner ff_1v62_85C,ss_1v98_m40C`
(sampler, OTA and CMFB extracted, the rest schematic). The table below
gives their figures.

====================  =========  ======  ============  ==============  ============
Corner                settle_ns  vcm, V  wake         nonoverlap_ns   early_ns
                                         cm_error_mv
====================  =========  ======  ============  ==============  ============
ff_1v62_85C           195.7      0.805   14.8          2.096           1.184
ss_1v98_m40C          169.4      0.986   15.4          0.979           0.635
====================  =========  ======  ============  ==============  ============

The reset cut holds vcm at its level under the core's reset load, and the
wake common-mode error at ff_1v62_85C fell from 412 to 14.8 mV, still over
10 mV. With the smaller drivers the gap at ss_1v98_m40C fell to 0.979 ns
again, so a third delay cell was put before each early tap. `signoff sim signoff/crossings.toml clkgen --corner ss_1v98_m40C` then
gave 1.159 ns and an early lead of 0.636 ns. The locked rows and the other
crossings were not rerun with the third cell.
The other eight crossings were not rerun on the merged circuit, and their
pending rows keep the figures of c6ef9bc.
