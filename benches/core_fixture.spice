* ------------------------------------------------------------------------
* core_fixture.spice   core, clocks and bias with bench drives and load
* ------------------------------------------------------------------------
* The deck that includes this sets speed_level, speed_final and
* double_level, double_final (the pins before and from speed_time on),
* step, input_cm, release, step_time and return_time (the input steps at
* step_time and back at return_time).

.include $ROOT/spice/lavets_core.spice

* supplies
Vdd     vdd     0  {vdd}
Vbench  vbench  0  {vdd}

* clock, run, reset and speed through kit buffers
Vclk    clk_src    0  pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Vrun    run_src    0  pwl(0 0 10n 0 10.5n {vdd})
Vreset  reset_src  0  pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
Vspeed  speed_src  0  pwl(0 {speed_level} {speed_time} {speed_level} {speed_time+0.5n} {speed_final})
Vdouble double_src 0  pwl(0 {double_level} {speed_time} {double_level} {speed_time+0.5n} {double_final})
Venable enable_src 0  pwl(0 0 5n 0 5.5n {vdd})
Xclkbuf clk_src    0 0 vbench vbench clk      sky130_fd_sc_hd__buf_4
Xrunbuf run_src    0 0 vbench vbench run      sky130_fd_sc_hd__buf_2
Xrstbuf reset_src  0 0 vbench vbench reset_in sky130_fd_sc_hd__buf_2
Xspdbuf speed_src  0 0 vbench vbench speed    sky130_fd_sc_hd__buf_2
Xdblbuf double_src 0 0 vbench vbench double_speed sky130_fd_sc_hd__buf_2
Xenbuf  enable_src 0 0 vbench vbench enable   sky130_fd_sc_hd__buf_2

* input: 1 kohm a side, 0.5 ns edges, a differential step from -step/2 to +step/2 and back
Vsrc_p  src_p  0  pwl(0 {input_cm-step/4} {step_time} {input_cm-step/4} {step_time+0.5n} {input_cm+step/4}
+                     {return_time} {input_cm+step/4} {return_time+0.5n} {input_cm-step/4})
Vsrc_n  src_n  0  pwl(0 {input_cm+step/4} {step_time} {input_cm+step/4} {step_time+0.5n} {input_cm-step/4}
+                     {return_time} {input_cm-step/4} {return_time+0.5n} {input_cm+step/4})
Rsrc_p  src_p  vin_p  1k
Rsrc_n  src_n  vin_n  1k

* device under test
Xbias   vdd 0 enable iref_p iref_n vcm vxcm vbref bias_ready  lavets_bias
Xclock  vdd 0 clk run speed double_speed reset_in reset reset_b
+       p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b  lavets_clkgen
Xcore   vdd 0 vin_p vin_n vout_p vout_n vcm vxcm vbref iref_p iref_n enable
+       reset reset_b p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b
+       lavets_core

* ADC load
Cadc_p  vout_p  0  0.5p
Cadc_n  vout_n  0  0.5p
