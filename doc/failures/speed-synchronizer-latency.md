# Speed changes three periods after the pin

The clock generator of branch roles (merged at 17f6638) takes speed and double_speed through two
flip-flops on the fall of clk and sets the role lines on the fall of p2e, so a period runs at the
pin's level as it was at the end of the sample phase two periods earlier. The step_slow deck and
tools/tracking.tcl still assumed the old retiming, in which a period took the pin's level at its
own rising clk edge. step_slow dropped the speed with the input step, which would have left the
first two periods after the step at 1/4 inside a fit that takes every period after the step at
1/16. In the channel deck the first speed change (pin low at 2920 ns, settling from the step at
2575 ns) reaches the core in period 31 while the ideal averager took 1/16 from period 30, and the
second reaches it two periods after the ideal took 1/4. Read with the old tools/tracking.tcl, the
channel run at tt below gives tracking_error_pct = 13.69 (limit 3.5), against 0.0736 with the
fixed one, on the same raw file.

Fix: the core fixture gained speed_time, and step_slow drops the pin at 1275 ns, two periods
ahead of its input step, so that period 15, the first to sample the step, is the first at 1/16.
tracking.tcl takes a period's speed from the pin 200 ns before that period's sample instant, and
its unit tests model the same synchronizer. step_modes states its change period and its fit
fails unless the role line changes exactly there.

Runs after the fix, at revision 3233c3a, schematic leaves, tt:
`signoff sim signoff/lavets.toml channel --corner tt --schematic` gives tracking_error_pct =
0.0736, step_slow gives dc_gain 0.99962 and coefficient 0.062443 (coefficient_before 0.2499), and
step_modes gives change_periods = 2, as its deck states.
