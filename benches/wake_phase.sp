lavets wake-up at one enable phase
* ------------------------------------------------------------------------
* wake_phase.sp   enable to ready at a set enable phase
* ------------------------------------------------------------------------

.param enable_first  = 100n
.param enable_fall   = 101n
.param enable_rise   = 300n
.param first_on      = 0
.param first_level   = {first_on*vdd}
.param speed_change  = 10u
.param input_cm      = {vdd/2 + 0.1}
.param step_one      = 0
.param step_one_time = 10u
.param step_two      = 0
.param step_two_time = 10.1u

.include $ROOT/benches/channel_fixture.spice

.save v(vout_p) v(vout_n) v(clk) v(ready) v(enable) v(xdut.bias_ready)
+     v(xdut.xcore.sum_p) v(xdut.xcore.sum_n) v(xdut.vcm)

.control
set num_threads=1

* The clock rises at every 100 ns mark, so make wake-sweep sets
* enable_rise from 300 to 390 ns to cover one period. The bench wake_after
* of signoff/lavets.toml runs it with enable_rise = 301n and input_cm = 0.71 at
* ss_1v62_m40C (vdd/2 - 0.1 V), the wake deck's enable-after case.
* time step: 0.25 ns at most. With 1 ns one wake at ff_1v98_m40C raised
* ready with bias_ready (doc/failures/wake-step-upset.md).
tran 0.1n 3.0u 0 0.25n
let vout_cm = (v(vout_p) + v(vout_n)) / 2
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
let bias_ready = v(xdut.bias_ready)
let vcm = v(xdut.vcm)
write wake_phase.raw v(enable) v(ready) bias_ready v(clk) vout_cm sum_cm vcm
.endc
.end
