* ------------------------------------------------------------------------
* model_block.spice   short step of the core for offset and settling
* ------------------------------------------------------------------------
* A 0.5 V step at the 1/4 speed, four periods on each side. The offset is
* the mean of the two fitted final values, and the settling error is read
* in the p2 phase that first carries the new input. The bias has settled
* well within the 400 ns of reset.

.param speed_level  = {vdd}
.param speed_final  = {speed_level}
.param double_level = 0
.param double_final = {double_level}
.param step         = 0.5
.param input_cm     = {vdd/2}
.param release      = 400n
.param step_time    = 775n
.param speed_time   = {step_time}
.param return_time  = 1

.include $ROOT/benches/core_fixture.spice

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk)

.control
set num_threads=1
* time step: 0.25 ns at most
tran 0.1n 1.36u 0 0.25n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write model_block.raw vod vid v(clk)
.endc
.end
