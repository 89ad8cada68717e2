lavets whole channel from power-down
* ------------------------------------------------------------------------
* channel.sp   wake, full-scale steps at both speeds against the ideal
* ------------------------------------------------------------------------

.param enable_first  = 100n
.param enable_fall   = 101n
.param enable_rise   = 230n
.param first_level   = 0
.param input_cm      = {vdd/2 - 0.1}
.param full_scale    = 1.0

.include $ROOT/benches/channel_harness.spice

* Full-scale steps (-0.5 to +0.5 V differential and back) at 1/4, then at
* 1/16. Each speed change falls while the output is still settling from a
* step, the first in a p1 and the second in a p2, and takes effect from
* the next period.
.param low  = {input_cm - full_scale/4}
.param high = {input_cm + full_scale/4}
Vspeed  speed_src  0  pwl(0 {vdd} 2920n {vdd} 2920.5n 0 5875n 0 5875.5n {vdd})
Vsrc_p  src_p  0  pwl(0 {low}  1575n {low}  1575.5n {high} 2575n {high} 2575.5n {low}
+                     3575n {low}  3575.5n {high} 5175n {high} 5175.5n {low})
Vsrc_n  src_n  0  pwl(0 {high} 1575n {high} 1575.5n {low}  2575n {low}  2575.5n {high}
+                     3575n {high} 3575.5n {low}  5175n {low}  5175.5n {high})

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk) v(ready) v(speed)
+     v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)

.control
set num_threads=1
* time step: 0.25 ns at most. With 1 ns one wake at ff_1v98_m40C raised
* ready with bias_ready (doc/failures/wake-step-upset.md).
tran 0.1n 6.3u 0 0.25n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
write channel.raw vod vid v(clk) v(ready) v(speed) sum_cm
.endc
.end
