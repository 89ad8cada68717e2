* ------------------------------------------------------------------------
* channel_harness.spice   whole channel with clock, enable and load
* ------------------------------------------------------------------------
* The deck that includes this sets the enable edges (enable_first,
* enable_fall, enable_rise and first_level) and drives speed_src, src_p
* and src_n.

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
Xclkbuf clk_src    0 0 vbench vbench clk     sky130_fd_sc_hd__buf_4
Xenbuf  enable_src 0 0 vbench vbench enable  sky130_fd_sc_hd__buf_2
Xspdbuf speed_src  0 0 vbench vbench speed   sky130_fd_sc_hd__buf_2

* input: 1 kohm a side
Rsrc_p  src_p  vin_p  1k
Rsrc_n  src_n  vin_n  1k

* double_speed tied low: these decks run the two speeds of the specification
Vdouble double_speed 0 0

* device under test
Xdut    vdd 0 clk enable speed double_speed vin_p vin_n vout_p vout_n ready  lavets_channel

* ADC load
Cadc_p  vout_p  0  0.5p
Cadc_n  vout_n  0  0.5p
