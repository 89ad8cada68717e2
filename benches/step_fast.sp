lavets 128-period step at the 1/4 speed
* ------------------------------------------------------------------------
* step_fast.sp   1 V step of core, clocks and bias, 1/4 speed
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
* time step: 5 ns at most (doc/ci_budget.rst section 6)
tran 0.1n 14.2u 0 5n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write step.raw vod vid v(clk)
.endc
.end
