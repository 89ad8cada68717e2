lavets steps at 1/2 and 1/8 with a speed change in mid-settling
* ------------------------------------------------------------------------
* step_modes.sp   1 V steps at 1/2, then 1/8 from mid-settling
* ------------------------------------------------------------------------

* Lengths, in 100 ns periods: 8 at 1/2 from the release of reset to the
* step up, 24 at 1/2 after it, then a step back whose settling runs 2
* periods at 1/2 and 64 at 1/8. At 1/2 the settling error falls under 1e-6
* in 20 periods, and 64 periods at 1/8 are 8.5 time constants.
.param speed_level  = {vdd}
.param speed_final  = 0
.param double_level = {vdd}
.param double_final = {double_level}
.param step         = 1.0
.param input_cm     = {vdd/2}
.param release      = 700n
.param step_time    = 1575n

* The input steps back at 3975 ns, so period 40 is the first to sample it.
* The speed pin falls with it and reaches the role lines three periods
* later (two flip-flops on the fall of clk, one on the fall of p2e), so
* period 42 is the first at 1/8.
.param return_time  = 3975n
.param speed_time   = 3975n

.include $ROOT/benches/core_fixture.spice

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk) v(role4)

.control
set num_threads=1
* time step: 5 ns at most (doc/ci_budget.rst section 6)
tran 0.1n 10.75u 0 5n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write modes.raw vod vid v(clk) v(role4)
.endc
.end
