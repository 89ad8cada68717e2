lavets output offset at the 1/16 speed
* ------------------------------------------------------------------------
* offset.sp   untrimmed offset of core, clocks and bias
* ------------------------------------------------------------------------

.param speed_level = 0
.param speed_final = {speed_level}
.param double_level = 0
.param double_final = {double_level}
.param step        = 0
.param input_cm    = {vdd/2}
.param release     = 300n
.param step_time   = 1275n
.param speed_time  = {step_time}
.param return_time = 1

.include $ROOT/benches/core_fixture.spice

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk)

.control
set num_threads=1
* Six periods follow the release of reset. The settle fit holds the
* coefficient at 1/16, so its final value moved by under 0.1 mV against a
* longer run of the same samples (doc/ci_budget.rst).
* time step: 0.25 ns at most
tran 0.1n 0.9u 0 0.25n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write offset.raw vod vid v(clk)
.endc
.end
