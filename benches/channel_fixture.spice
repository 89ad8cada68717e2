* ------------------------------------------------------------------------
* channel_fixture.spice   whole channel with bench drives and load
* ------------------------------------------------------------------------
* The deck that includes this sets the enable edges (enable_first,
* enable_fall, enable_rise and first_level), the speed change
* (speed_change), the input (input_cm, step_one, step_one_time, step_two,
* step_two_time) and the input pattern period (pattern).

.include $ROOT/spice/lavets_core.spice
.include $ROOT/spice/lavets_channel.spice
.include $ROOT/build/rtl/lavets_sequencer.spice

* supplies
Vdd     vdd     0  {vdd}
Vbench  vbench  0  {vdd}

* clock, enable and speed through kit buffers
Vclk    clk_src    0  pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Venable enable_src 0  pwl(0 0 {enable_first} 0 {enable_first+0.5n} {first_level}
+                         {enable_fall} {first_level} {enable_fall+0.5n} 0
+                         {enable_rise} 0 {enable_rise+0.5n} {vdd})
Vspeed  speed_src  0  pwl(0 {vdd} {speed_change} {vdd} {speed_change+0.5n} 0)
Xclkbuf clk_src    0 0 vbench vbench clk     sky130_fd_sc_hd__buf_4
Xenbuf  enable_src 0 0 vbench vbench enable  sky130_fd_sc_hd__buf_2
Xspdbuf speed_src  0 0 vbench vbench speed   sky130_fd_sc_hd__buf_2

* input: 1 kohm a side, 0.5 ns edges
Vsrc_p  src_p  0  pwl(0 {input_cm} {step_one_time} {input_cm} {step_one_time+0.5n} {input_cm+step_one/2}
+                     {step_two_time} {input_cm+step_one/2} {step_two_time+0.5n} {input_cm+step_two/2})
Vsrc_n  src_n  0  pwl(0 {input_cm} {step_one_time} {input_cm} {step_one_time+0.5n} {input_cm-step_one/2}
+                     {step_two_time} {input_cm-step_one/2} {step_two_time+0.5n} {input_cm-step_two/2})
Rsrc_p  src_p  vin_p  1k
Rsrc_n  src_n  vin_n  1k

* device under test
Xdut    vdd 0 clk enable speed vin_p vin_n vout_p vout_n ready  lavets_channel

* ADC load
Cadc_p  vout_p  0  0.5p
Cadc_n  vout_n  0  0.5p
