lavets THD of a 1 V peak-to-peak sine at the 1/4 speed
* ------------------------------------------------------------------------
* thd.sp   full-scale sine through core, clocks and bias
* ------------------------------------------------------------------------
* The core fixture's drives, with a sine in place of the step. One cycle
* takes 128 periods (78.125 kHz), so the samples are coherent with the
* 10 MHz clock. The averager at 1/4 forgets its start within 48 periods
* (0.75^48 = 1e-6), and the 128 periods after that are read.

.param speed_level = {vdd}
.param input_cm    = {vdd/2}
.param release     = 700n
.param frequency   = 78.125k

.include $ROOT/spice/lavets_core.spice

* supplies
Vdd     vdd     0  {vdd}
Vbench  vbench  0  {vdd}

* clock, run, reset and speed through kit buffers
Vclk    clk_src    0  pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Vrun    run_src    0  pwl(0 0 10n 0 10.5n {vdd})
Vreset  reset_src  0  pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
Vspeed  speed_src  0  {speed_level}
Venable enable_src 0  pwl(0 0 5n 0 5.5n {vdd})
Xclkbuf clk_src    0 0 vbench vbench clk      sky130_fd_sc_hd__buf_4
Xrunbuf run_src    0 0 vbench vbench run      sky130_fd_sc_hd__buf_2
Xrstbuf reset_src  0 0 vbench vbench reset_in sky130_fd_sc_hd__buf_2
Xspdbuf speed_src  0 0 vbench vbench speed    sky130_fd_sc_hd__buf_2
Vdouble double_speed 0 0
Xenbuf  enable_src 0 0 vbench vbench enable   sky130_fd_sc_hd__buf_2

* input: 1 kohm a side, 0.5 V differential amplitude
Vsrc_p  src_p  0  sin({input_cm} 0.25 {frequency})
Vsrc_n  src_n  0  sin({input_cm} -0.25 {frequency})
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

.save v(vout_p) v(vout_n) v(src_p) v(src_n) v(clk)

.control
set num_threads=1
* time step: 1 ns at most, as in the step benches
tran 0.1n 18.4u 0 1n
let vod = v(vout_p) - v(vout_n)
let vid = v(src_p) - v(src_n)
write thd.raw vod vid v(clk)
.endc
.end
