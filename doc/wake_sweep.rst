Lavets wake time against enable phase
=====================================

1 Sweep
-------

Enable is asynchronous to clk, so the wake time depends on where in the
clock period enable rises. The sequencer synchronizes the release of its
clear over two rising clk edges, holds reset for three periods and ready
low for two more, so ready always rises on a rising clk edge, and a later
enable within one period gives a shorter wake, until the bias start-up
crosses an edge and the wake gains a period. The wake bench runs enable 1 ns before and 1 ns
after a rising edge, and `make wake-sweep` moves the enable edge over the
whole period in ten steps of 10 ns.

The runs below were made before the two settling periods were added
(revision d968875), so every ready_ns below is 200 ns short of the present
circuit's, and their cm_error_mv counts the two samples that ready now
skips. The sweep has not been run on the settling hold.

`make wake-sweep` runs

    signoff sim signoff/lavets.toml wake_phase --corner ss_1v62_m40C,ff_1v98_85C
        --at enable_rise=300n,310n,...,390n -j 4 --out build/wake_sweep

where benches/wake_phase.sp is the first case of the wake bench with the
enable edge set by enable_rise. The clock rises at every 100 ns mark, so
the steps cover 0 to 90 ns after the rising edge at 300 ns. Each run is
judged by tools/wake_time.tcl as the wake bench is: ready_ns from the
enable edge, and cm_error_mv at the ADC's sample instants after ready
against the settled value at the same instant, with the run failed if its
last four samples spread by more than 1 mV.

2 Results
---------

The table below gives every step, from one run of `make wake-sweep` on
revision 054ba5b (the circuits and decks of 53d59f0), with the sampler,
OTA and CMFB extracted (capacitance only) and the bias, clock generator and
sequencer as schematics, and a largest time step of 0.25 ns.

==============  ================  ================  ================  ================
Enable after    ss_1v62_m40C      ss_1v62_m40C      ff_1v98_85C       ff_1v98_85C
clk edge, ns    ready_ns          cm_error_mv       ready_ns          cm_error_mv
==============  ================  ================  ================  ================
0               700.4             4.52              600.1             3.41
10              690.4             4.49              590.1             3.05
20              680.4             4.45              580.1             3.01
30              670.4             4.41              570.1             3.46
40              660.4             4.37              560.1             3.94
50              650.4             4.32              550.1             3.82
60              640.4             4.26              640.0             4.04
70              630.4             4.20              630.1             3.90
80              620.4             4.13              620.0             4.51
90              610.4             4.04              610.0             4.22
==============  ================  ================  ================  ================

Every step meets the specification's 1000 ns and 10 mV. The longest wake
is 700.4 ns at ss_1v62_m40C with enable at the clock edge, and at
ff_1v98_85C the wake gains a period between 50 and 60 ns, where the bias
start-up (142 ns there) moves the release of the clear past a rising edge.
The largest common-mode error is 4.52 mV.

An earlier run of the same sweep, with the wake deck at a 1 ns largest
time step (revision ab70ea1), gave the same wake times within 0.4 ns and
common-mode errors of 3.73 to 4.36 mV. The decks that hold the sequencer
went back to 0.25 ns after a 1 ns step upset the sequencer at a crossed
corner (doc/failures/wake-step-upset.md).
