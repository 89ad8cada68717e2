lavets 128-period step at the 1/16 speed
* ------------------------------------------------------------------------
* step_slow.sp   1 V step of core, clocks and bias, 1/16 speed
* ------------------------------------------------------------------------

* The level before the step settles at 1/4 over ten periods, and every
* period from the first that samples the step runs at 1/16.
.param speed_level = {vdd}
.param speed_final = 0
.param double_level = 0
.param double_final = {double_level}
.param step        = 1.0
.param input_cm    = {vdd/2}
.param release     = 400n
.param step_time   = 1475n

* The speed pin reaches the role lines through two flip-flops on the fall
* of clk and one on the fall of p2e, three periods in all, so it falls two
* periods ahead of the input and period 15 is the first at 1/16.
.param speed_time  = 1275n
.param return_time = 1

.include $ROOT/benches/core_fixture.spice


.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk)

.control
set num_threads=1
* time step: 5 ns at most (doc/ci_budget.rst section 6)
tran 0.1n 14.4u 0 5n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write step.raw vod vid v(clk)
.endc
.end
