* ------------------------------------------------------------------------
* model_step_slow.spice   64-period step of the core, 1/16 speed
* ------------------------------------------------------------------------
* The timing of model_step.spice at the other speed. The three updates
* before the step take the output only 0.09 V toward -0.5 V.

.param speed_level  = 0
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
write model_step_slow.raw vod vid v(clk)
.endc
.end
