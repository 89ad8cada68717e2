* ------------------------------------------------------------------------
* lavets_channel.spice   whole channel: core, bias, clocks, sequencer
* ------------------------------------------------------------------------

.subckt lavets_channel vdd vss clk enable speed double_speed vin_p vin_n vout_p vout_n ready

* references and wake-up
Xbias   vdd vss enable iref_p iref_n vcm vxcm vbref bias_ready  lavets_bias
Xseq    vdd vss clk enable bias_ready run reset_request ready   lavets_sequencer

* phases
Xclock  vdd vss clk run speed double_speed reset_request reset reset_b
+       p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b
+       lavets_clkgen

* integrator core
Xcore   vdd vss vin_p vin_n vout_p vout_n vcm vxcm vbref iref_p iref_n enable
+       reset reset_b p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b
+       lavets_core

.ends lavets_channel
