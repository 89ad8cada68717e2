lavets whole channel from power-down
* ------------------------------------------------------------------------
* channel.sp   wake, 32 fast and 64 slow periods against the ideal
* ------------------------------------------------------------------------

.param enable_first  = 100n
.param enable_fall   = 101n
.param enable_rise   = 230n
.param first_on      = 0
.param first_level   = {first_on*vdd}
.param speed_change  = 4760n
.param input_cm      = {vdd/2 - 0.1}
.param step_one      = 0.4
.param step_one_time = 1575n
.param step_two      = -0.3
.param step_two_time = 4775n

.include $ROOT/benches/channel_fixture.spice

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk) v(ready) v(speed)
+     v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)

.control
set num_threads=1
* time step: 0.25 ns at most
tran 0.1n 11.3u 0 0.25n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
write channel.raw vod vid v(clk) v(ready) v(speed) sum_cm
.endc
.end
