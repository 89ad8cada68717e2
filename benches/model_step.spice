* ------------------------------------------------------------------------
* model_step.spice   64-period step of the core, 1/4 speed
* ------------------------------------------------------------------------
* Three updates lie between the release of reset and the step, so the
* output starts from part way to -0.5 V. The model starts from the same
* reset, so it need not have settled.

.param speed_level  = {vdd}
.param speed_final  = {speed_level}
.param double_level = 0
.param double_final = {double_level}
.param step         = 1.0
.param input_cm     = {vdd/2}
.param release      = 700n
.param step_time    = 975n
.param speed_time   = {step_time}
.param return_time  = 1

.include $ROOT/benches/core_fixture.spice

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk)

.control
set num_threads=1
* time step: 5 ns at most (doc/ci_budget.rst section 6)
tran 0.1n 7.46u 0 5n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write model_step.raw vod vid v(clk)
.endc
.end
