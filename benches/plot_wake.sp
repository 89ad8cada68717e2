lavets wake-up for the datasheet plot
* ------------------------------------------------------------------------
* plot_wake.sp   enable to ready and output common mode for doc/plots
* ------------------------------------------------------------------------

.param enable_first  = 100n
.param enable_fall   = 101n
.param enable_rise   = 299n
.param first_level   = 0
.param speed_change  = 10u
.param input_cm      = {vdd/2 + 0.1}
.param step_one      = 0
.param step_one_time = 10u
.param step_two      = 0
.param step_two_time = 10.1u

.include $ROOT/benches/channel_fixture.spice

.save v(vout_p) v(vout_n) v(clk) v(ready) v(enable) v(xdut.bias_ready) v(xdut.vcm)

.control
set num_threads=1

* enable 1 ns before a rising clk edge, the run ending 1 us after ready
* time step: 0.5 ns at most
tran 0.1n 1.7u 0 0.5n
let vout_cm = (v(vout_p) + v(vout_n)) / 2
let bias_ready = v(xdut.bias_ready)
let vcm = v(xdut.vcm)
meas tran ready_s when v(ready)=0.9 rise=1
meas tran cm_final find vout_cm at=1.649u
let ready_ns = ready_s * 1e9
print ready_ns
set wr_singlescale
set wr_vecnames
wrdata plot_wake.txt v(enable) bias_ready v(ready) vout_cm vcm v(clk)
.endc
.end
