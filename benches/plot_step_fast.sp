lavets step response for the datasheet plot, 1/4 speed
* ------------------------------------------------------------------------
* plot_step_fast.sp   1 V step over 64 periods for doc/plots
* ------------------------------------------------------------------------

.param speed_level = {vdd}
.param speed_final = {speed_level}
.param double_level = 0
.param double_final = {double_level}
.param step        = 1.0
.param input_cm    = {vdd/2}
.param release     = 700n
.param step_time   = 1275n
.param speed_time  = {step_time}
.param return_time = 1

.include $ROOT/benches/core_fixture.spice

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk)

.control
set num_threads=1

* Reset is released at 0.7 us and 64 sample phases follow.
* time step: 0.5 ns at most
tran 0.1n 7.1u 0 0.5n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
meas tran vod_final find vod at=7.049u
set wr_singlescale
set wr_vecnames
wrdata plot_step_fast.txt vod vid v(clk)
.endc
.end
