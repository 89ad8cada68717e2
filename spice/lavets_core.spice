* ------------------------------------------------------------------------
* lavets_core.spice   integrator core: sampler, OTA and CMFB
* ------------------------------------------------------------------------

.subckt lavets_core vdd vss vin_p vin_n out_p out_n vcm vxcm vbref iref_p iref_n enable
+ reset reset_b p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b

* sampling network and integrating capacitors
Xsampler vdd vss vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
+        p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b lavets_sampler

* amplifier
Xota     vdd vss sum_p sum_n out_p out_n cmfb iref_p iref_n enable reset reset_b lavets_ota

* common-mode feedback
Xcmfb    vdd vss out_p out_n cmfb vcm vbref reset reset_b p1 p1_b p2 p2_b lavets_cmfb

.ends lavets_core
