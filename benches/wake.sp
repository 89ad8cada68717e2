lavets wake-up from power-down
* ------------------------------------------------------------------------
* wake.sp   enable to ready and common mode at three enable timings
* ------------------------------------------------------------------------

.param enable_first  = 100n
.param enable_fall   = 101n
.param enable_rise   = 299n
.param first_on      = 0
.param first_level   = {first_on*vdd}
.param speed_change  = 10u
.param input_edge    = 1
.param input_cm      = {vdd/2 + 0.1*input_edge}
.param step_one      = 0
.param step_one_time = 10u
.param step_two      = 0
.param step_two_time = 10.1u

.include $ROOT/benches/channel_fixture.spice

.save v(vout_p) v(vout_n) v(clk) v(ready) v(enable) v(xdut.bias_ready)
+     v(xdut.xcore.sum_p) v(xdut.xcore.sum_n) v(xdut.vcm)

.control
set num_threads=1

* The runs end 3 us after the start, at least 1.5 us after ready.
* wake_time.tcl fails a run whose last samples still move by over 1 mV.

* enable 1 ns before a rising clk edge, input common mode at vdd/2 + 0.1 V
* time step: 0.25 ns at most. With 1 ns one wake at ff_1v98_m40C raised
* ready with bias_ready (doc/failures/wake-step-upset.md).
tran 0.1n 3.0u 0 0.25n
let vout_cm = (v(vout_p) + v(vout_n)) / 2
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
let bias_ready = v(xdut.bias_ready)
let vcm = v(xdut.vcm)
write wake_before.raw v(enable) v(ready) bias_ready v(clk) vout_cm sum_cm vcm

* enable 1 ns after a rising clk edge, input common mode at vdd/2 - 0.1 V
alterparam enable_rise = 301n
alterparam input_edge = -1
reset
tran 0.1n 3.0u 0 0.25n
let vout_cm = (v(vout_p) + v(vout_n)) / 2
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
let bias_ready = v(xdut.bias_ready)
let vcm = v(xdut.vcm)
write wake_after.raw v(enable) v(ready) bias_ready v(clk) vout_cm sum_cm vcm

* 50 ns enable-low pulse after the bias has started, at vdd/2 + 0.1 V
* The upper edge is the worse one for this case: 4.90 / 3.31 / 4.21 mV there
* against 3.90 / 2.63 / 4.82 mV at vdd/2 - 0.1 V (tt / ss_1v62_m40C /
* ff_1v98_85C, leaves extracted, doc/failures/wake-reset-common-mode.md).
alterparam first_on = 1
alterparam input_edge = 1
alterparam enable_fall = 500n
alterparam enable_rise = 550n
reset
tran 0.1n 3.0u 0 0.25n
let vout_cm = (v(vout_p) + v(vout_n)) / 2
let sum_cm = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
let bias_ready = v(xdut.bias_ready)
let vcm = v(xdut.vcm)
write wake_pulse.raw v(enable) v(ready) bias_ready v(clk) vout_cm sum_cm vcm
.endc
.end
