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

Every figure below comes from one of three `signoff sim` runs of
signoff/crossings.toml at the ten crossings, with the sampler, OTA and
CMFB simulated from their extracted layouts (capacitance only) and the
bias, clock generator and sequencer as schematics. Together they are the
benches of `make crossings`.

====================================  ========  ================================
Benches                               Revision  Output folder
====================================  ========  ================================
bias_start, switch_r, clkgen,         474f30a   build/crossings_blocks
sequencer_tr
clkgen, again                         aae5a16   build/scratch/clk
ota_loop, cmfb_loop                   1de5ae4   build/crossings_core
wake                                  53d59f0   build/crossings_wake
====================================  ========  ================================

The first run came before the OTA's input pair had its n-well tied to vdd
(revision 1de5ae4), which none of its four benches depends on. The second
run also ran the wake bench, with its 1 ns largest step of that revision,
and at ff_1v98_m40C one of its cases raised ready with bias_ready
(doc/failures/wake-step-upset.md). The wake figures below are from the
third run, with the 0.25 ns step that the wake bench has since.

3 Results
---------

3.1 Bias start-up
~~~~~~~~~~~~~~~~~

bias_start loads the bias with the core held in reset. settle_ns is the
bias_startup figure (500 ns max), the later of the enable case and the
supply-ramp case, the latter timed from the start of its 200 ns ramp. The
start-up branch current is taken at the end of the run.

====================  ==========  ===============  =============
Corner                settle_ns   bias_ready, ns   start-up, nA
====================  ==========  ===============  =============
ss_1v98_m40C          169.4       192.6            0.0000
ss_1v62_85C           187.7       234.8            0.0013
ff_1v62_85C           195.7       155.5            0.0028
ff_1v98_m40C          153.3       123.9            0.0000
ss_1v62_m40C_rclow    195.1       131.9            0.0000
ff_1v98_85C_rchigh    138.9       235.8            0.0031
sf_1v62_m40C          205.9       146.6            0.0000
fs_1v62_m40C          177.3       192.7            0.0000
sf_1v98_85C           170.8       162.1            0.0056
fs_1v98_85C           168.9       203.8            0.0007
====================  ==========  ===============  =============

Start-up settles within 206 ns and its branch turns off at every crossing.

3.2 Loops
~~~~~~~~~

The table below gives the worst phase margin of the two frozen phases, the
p1 loop gain at 10 kHz, and the larger difference of the frozen outputs
from their running values, which the benches hold within 5 mV.

====================  ============  =============  =============  =============  ===========
Corner                ota PM, deg   ota gain, dB   cmfb PM, deg   cmfb gain, dB  out op, mV
====================  ============  =============  =============  =============  ===========
ss_1v98_m40C          84.9          62.6           80.7           43.0           0.09
ss_1v62_85C           83.5          55.8           70.7           42.1           2.40
ff_1v62_85C           84.4          48.0           80.3           38.8           2.31
ff_1v98_m40C          85.1          61.6           85.1           40.5           0.13
ss_1v62_m40C_rclow    82.9          59.0           62.8           40.3           0.97
ff_1v98_85C_rchigh    84.7          60.4           83.8           42.8           3.27
sf_1v62_m40C          84.9          59.6           79.3           41.5           1.05
fs_1v62_m40C          84.0          60.5           67.7           41.7           2.40
sf_1v98_85C           84.2          59.2           84.2           41.5           2.87
fs_1v98_85C           84.0          57.2           81.5           41.4           1.58
====================  ============  =============  =============  =============  ===========

Every margin holds (60 and 45 degrees). The OTA's loop gain is its DC gain
times the p1 feedback factor, about -6 to -7 dB, so a loop gain under
60 dB does not by itself miss the OTA's 60 dB budget. The model bench fits
the OTA's own gain to a staircase of the OTA in feedback, and it was run at
the five hot crossings (`signoff sim signoff/crossings.toml model --corner
ss_1v62_85C,ff_1v62_85C,ff_1v98_85C_rchigh,sf_1v98_85C,fs_1v98_85C -j 2
--out build/crossings_model`, revision 054ba5b, leaves extracted). The
table below gives its figures.

====================  ============  ===============  =================  ==============
Corner                OTA gain, dB  step_error_pct   short-step gain    thd_db (model)
====================  ============  ===============  =================  ==============
ss_1v62_85C           42.18         0.4278           1.0003             -58.28
ff_1v62_85C           24.97         2.1264           0.99743            -222.97
ff_1v98_85C_rchigh    67.30         0.0808           1.0001             -120.61
sf_1v98_85C           66.22         0.0662           0.99997            -90.86
fs_1v98_85C           64.19         0.0574           1.0009             -79.86
====================  ============  ===============  =================  ==============

The OTA's gain meets 60 dB at the three hot crossings at 1.98 V. At the two
at 1.62 V the fit gives 42.2 and 25.0 dB, and at ff_1v62_85C it returns a
swing of 9.6 V, which no 1.62 V circuit has, so the fit and not only the
OTA is off there. Its loop gain of 48.0 dB there puts the OTA's own gain
near 55 dB, where the n-cascode sets it (doc/failures/ota-gain-hot.md). The
model misses the specification's 1 % agreement at ff_1v62_85C (2.13 %),
while the channel's own gain from the core's short step is 0.9974. These
two crossings stay open in signoff/pending. The OTA's gain was not fitted
at the five cold crossings, whose loop gain is 59.0 dB or more.

3.3 Switches and clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

switch_r gives the worst bottom-plate switch R times C over 0.45 to 1.15 V
(6 ns max). clkgen gives the non-overlap gap (1 ns at the fast corner) and
the early copies' lead (0.5 ns min). Gated copies, hold levels and
stopped phases were correct at every crossing.

====================  =============  ==============  =========
Corner                switch_rc_ns   nonoverlap_ns   early_ns
====================  =============  ==============  =========
ss_1v98_m40C          0.248          1.295           0.632
ss_1v62_85C           0.428          2.153           1.034
ff_1v62_85C           0.212          2.407           1.180
ff_1v98_m40C          0.095          1.486           0.729
ss_1v62_m40C_rclow    0.770          1.916           1.011
ff_1v98_85C_rchigh    0.117          1.667           0.796
sf_1v62_m40C          0.533          3.392           1.912
fs_1v62_m40C          0.330          2.722           1.280
sf_1v98_85C           0.132          1.992           1.001
fs_1v98_85C           0.160          1.866           0.832
====================  =============  ==============  =========

switch_rc_ns is from revision 474f30a. The clkgen columns are from
revision aae5a16 (`signoff sim signoff/crossings.toml clkgen --corner <the
ten crossings>,tt,ss_1v62_m40C,ff_1v98_85C -j 2`, schematic), which also
gave 2.273, 1.916 and 1.667 ns of gap at tt, ss_1v62_m40C and ff_1v98_85C.
On revision 474f30a the gap was 0.979 ns at ss_1v98_m40C, where the
slow-process drivers pulled the other family down after the start gate had
already seen its p1_late or p2_late fall. The start gates now take the
driven phases p1 and p2, so the drivers sit inside the non-overlap loop
(doc/failures/digital-clkgen-cold-gap.md).

3.4 Sequencer and wake
~~~~~~~~~~~~~~~~~~~~~~

sequencer_tr runs the synthesized sequencer and the clock generator on
transistors, and gives the time from bias_ready to ready. The sequencer
raised ready after three reset periods and held still in power-down at
every crossing. wake runs the whole channel, and its figures are the worst
of its three enable timings: ready_ns is the wake_time figure (1000 ns max)
and cm_error_mv the wake_common_mode figure (10 mV max).

====================  =================  =========  ===============  ============  ============
Corner                sequencer_tr, ns   ready_ns   bias_ready, ns   cm_error_mv   cm_final_mv
====================  =================  =========  ===============  ============  ============
ss_1v98_m40C          470.7              650.1      192.7            5.19          -2.26
ss_1v62_85C           471.0              701.4      235.5            5.16          -16.83
ff_1v62_85C           470.7              650.1      155.2            6.92          -37.97
ff_1v98_m40C          470.5              601.0      124.2            7.91          -1.29
ss_1v62_m40C_rclow    471.1              601.4      132.5            7.94          -31.73
ff_1v98_85C_rchigh    470.5              701.1      235.7            4.64          3.29
sf_1v62_m40C          471.0              601.3      146.9            6.32          -10.70
fs_1v62_m40C          470.8              650.3      192.5            3.64          -8.00
sf_1v98_85C           470.6              650.1      162.3            4.81          0.61
fs_1v98_85C           470.6              701.1      204.0            3.07          -0.19
====================  =================  =========  ===============  ============  ============

The wake time and the output common mode at ready hold at every crossing,
at most 701.4 ns and 7.94 mV (ss_1v62_m40C_rclow). Before the sinks' gate
node was shielded they missed 10 mV at every crossing (11.4 to 20.5 mV on
revision b42aae5, section 4).

4 Earlier runs
--------------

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
