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

Every figure below was printed by one run of `make crossings` on revision
b42aae5, that is

    signoff sim signoff/crossings.toml bias_start ota_loop cmfb_loop switch_r clkgen sequencer_tr wake
        --corner <the ten crossings> -j 3 --out build/crossings

with the sampler, OTA and CMFB simulated from their extracted layouts and
the bias, clock generator and sequencer as schematics. The frozen-core
fixture of that revision still instantiated the OTA without its reset
ports, so ota_loop and cmfb_loop stopped with a netlist error. They were
rerun with the fixture of revision 44afa8c, which gives the OTA its reset
ports (`--out build/crossings_loops`). The run was paused for about half an
hour while CI ran, and three bias_start runs then passed the tool's
time-out and were rerun (`--out build/crossings_bias`). The layout change
that shields the OTA's sinks' gate node (revision 3efccbd) came after these
runs, so the wake figures below are those of the layout before it.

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
sf_1v62_m40C          205.9       146.8            0.0000
fs_1v62_m40C          177.3       192.8            0.0000
sf_1v98_85C           170.8       162.1            0.0056
fs_1v98_85C           168.9       203.8            0.0007
====================  ==========  ===============  =============

Start-up settles within 206 ns and its branch turns off at every crossing.

3.2 Loops
~~~~~~~~~

The table below gives the worst phase margin of the two frozen phases and
the p1 loop gain at 10 kHz. The frozen operating point was within 1.8 mV of
the transient's end-of-p1 voltages at every crossing.

====================  ============  =============  =============  =============
Corner                ota PM, deg   ota gain, dB   cmfb PM, deg   cmfb gain, dB
====================  ============  =============  =============  =============
ss_1v98_m40C          85.0          61.7           78.7           41.6
ss_1v62_85C           85.4          23.4           79.5           23.2
ff_1v62_85C           88.8          26.3           76.0           26.8
ff_1v98_m40C          85.2          60.5           83.9           39.2
ss_1v62_m40C_rclow    83.5          58.2           62.4           38.9
ff_1v98_85C_rchigh    85.0          41.0           87.9           32.4
sf_1v62_m40C          85.1          59.0           77.3           40.2
fs_1v62_m40C          84.3          59.6           66.6           40.3
sf_1v98_85C           88.1          22.5           92.6           21.2
fs_1v98_85C           87.5          32.2           80.1           33.2
====================  ============  =============  =============  =============

Every margin holds (60 and 45 degrees). The OTA's loop gain is under its
60 dB budget at every hot crossing, down to 22.5 dB at sf_1v98_85C, and
28.7 dB at the locked ff_1v98_85C corner in CI
(doc/failures/ota-gain-hot.md).

3.3 Switches and clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

switch_r gives the worst bottom-plate switch R times C over 0.45 to 1.15 V
(6 ns max). clkgen gives the non-overlap gap (1 ns at the fast corner) and
the early copies' lead (0.5 ns min). Gated copies, hold levels and
stopped phases were correct at every crossing.

====================  =============  ==============  =========
Corner                switch_rc_ns   nonoverlap_ns   early_ns
====================  =============  ==============  =========
ss_1v98_m40C          0.248          0.979           0.635
ss_1v62_85C           0.430          1.683           1.040
ff_1v62_85C           0.213          2.096           1.184
ff_1v98_m40C          0.095          1.259           0.732
ss_1v62_m40C_rclow    0.773          1.433           1.016
ff_1v98_85C_rchigh    0.117          1.425           0.799
sf_1v62_m40C          0.535          2.981           1.916
fs_1v62_m40C          0.331          2.345           1.284
sf_1v98_85C           0.132          1.713           1.004
fs_1v98_85C           0.161          1.587           0.838
====================  =============  ==============  =========

The gap is 0.979 ns at ss_1v98_m40C. It was 0.918 ns there before the
second gap cell of each chain (doc/failures/digital-clkgen-cold-gap.md), and
the smaller drivers of revision 3bf86aa took part of that back.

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
ss_1v98_m40C          470.7              650.1      192.7            15.40         -1.92
ss_1v62_85C           471.0              701.4      235.5            11.39         -16.17
ff_1v62_85C           470.7              650.1      155.2            14.76         -37.06
ff_1v98_m40C          470.5              601.0      124.2            20.45         0.88
ss_1v62_m40C_rclow    471.1              601.4      132.5            13.13         -31.03
ff_1v98_85C_rchigh    470.5              701.1      235.6            16.69         3.95
sf_1v62_m40C          471.0              601.3      146.8            13.38         -9.68
fs_1v62_m40C          470.8              650.3      192.5            15.33         -7.60
sf_1v98_85C           470.6              650.1      162.3            18.16         1.37
fs_1v98_85C           470.6              701.1      204.0            19.85         0.45
====================  =================  =========  ===============  ============  ============

The wake time holds at every crossing. The output common mode at ready
missed 10 mV at every crossing, on the layout before the sinks' gate node
was shielded. The same change took the locked corners from 17.6, 12.0 and
22.6 mV to 3.0, 4.9 and 4.7 mV, and the crossings were not rerun after it.
Each crossing with a missed figure is listed in signoff/pending.

4 Earlier run
-------------

The first run of `make crossings`, on revision c6ef9bc (schematic leaves,
before the reset cut of the OTA's output branches), found wake_common_mode
missed by 44 to 412 mV at every crossing, vcm pulled down to 0.44 V at
ff_1v62_85C by the OTA's current during reset, the OTA's loop gain at 49.3
to 61.6 dB at the hot crossings, and a gap of 0.918 ns at ss_1v98_m40C. The
reset cut and the second gap cell came from those figures.
