* ------------------------------------------------------------------------
* channel_fixture.spice   whole channel, one speed change, two steps
* ------------------------------------------------------------------------
* The deck that includes this sets the enable edges (enable_first,
* enable_fall, enable_rise and first_level), the speed change
* (speed_change) and the input (input_cm, step_one, step_one_time,
* step_two, step_two_time).

.include $ROOT/benches/channel_harness.spice

* speed from 1 to 0 at speed_change
Vspeed  speed_src  0  pwl(0 {vdd} {speed_change} {vdd} {speed_change+0.5n} 0)

* input steps, 0.5 ns edges
Vsrc_p  src_p  0  pwl(0 {input_cm} {step_one_time} {input_cm} {step_one_time+0.5n} {input_cm+step_one/2}
+                     {step_two_time} {input_cm+step_one/2} {step_two_time+0.5n} {input_cm+step_two/2})
Vsrc_n  src_n  0  pwl(0 {input_cm} {step_one_time} {input_cm} {step_one_time+0.5n} {input_cm-step_one/2}
+                     {step_two_time} {input_cm-step_one/2} {step_two_time+0.5n} {input_cm-step_two/2})
