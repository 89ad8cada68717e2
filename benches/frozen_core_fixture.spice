* ------------------------------------------------------------------------
* frozen_core_fixture.spice   core frozen in p1 or p2, bleeds, probes
* ------------------------------------------------------------------------
* The deck that includes this sets speed and double_speed (0 or 1 each, the
* code of the pins of the same names) and input_ac (AC magnitude of vin_p),
* and runs frozen_core_fixture.control once for each state 0, 1 and 2 of
* its own loop.

.param s1=1 s2=0 vtp=0 vtn=0 itp=0 itn=0
.param hold_sum_p={0.2*vdd} hold_sum_n={0.2*vdd} hold_cmfb=0.78 hold_ocm={vdd/2} hold_odm=0

* Junction gmin must stay well under the bleed conductance, or it sets the floating nodes.
.option gmin=1e-18

* Frozen, each group in the integrating role has the node between its two
* series input gates with no DC path. A 1 Tohm shunt on every node gives
* it one, a thousand times weaker than the summing-node bleeds, and its
* thermal current noise (0.13 fA/rtHz at 27 C) is far under any switch's.
.option rshunt=1e12

* supplies and bias, iref currents probed
Vdd     vdd          0            {vdd}
Ven     enable       0            {vdd}
Xbias   vdd 0 enable bias_iref_p bias_iref_n vcm vxcm vbref bias_ready lavets_bias
Virefp  iref_p       bias_iref_p  0
Virefn  bias_iref_n  iref_n       0

* bench phases, p1 first, 100 ns period, 0.5 ns edges; DC values give the frozen state
Vp1     p1      0  DC {vdd*s1}          PULSE({vdd} 0 48n  0.5n 0.5n 51n   100n)
Vp1b    p1_b    0  DC {vdd*s2}          PULSE(0 {vdd} 48n  0.5n 0.5n 51n   100n)
Vp1e    p1e     0  DC {vdd*s1}          PULSE({vdd} 0 47n  0.5n 0.5n 52n   100n)
Vp2     p2      0  DC {vdd*s2}          PULSE(0 {vdd} 50n  0.5n 0.5n 47.5n 100n)
Vp2b    p2_b    0  DC {vdd*s1}          PULSE({vdd} 0 50n  0.5n 0.5n 47.5n 100n)
Vp2e    p2e     0  DC {vdd*s2}          PULSE(0 {vdd} 50n  0.5n 0.5n 46.5n 100n)

* static role lines of the code: roleK high puts group GK in the Cs role
Vrole1  role1   0  {vdd*min(1, speed + double_speed)}
Vrole1b role1_b 0  {vdd*(1 - min(1, speed + double_speed))}
Vrole2  role2   0  {vdd*speed}
Vrole2b role2_b 0  {vdd*(1 - speed)}
Vrole4  role4   0  {vdd*speed*double_speed}
Vrole4b role4_b 0  {vdd*(1 - speed*double_speed)}

* Reset stays low. With the bias's high-impedance vcm divider, a reset that ties the outputs
* to vcm drags vcm by hundreds of mV at ss, -40 C and it takes microseconds to come back, so
* the transient starts from a frozen p1 op trimmed to vxcm and vcm instead.
Vrst    reset   0  0
Vrstb   reset_b 0  {vdd}

* zero differential input, 1 kohm source
Vinp    src_p   0  DC {vdd/2} AC {input_ac}
Vinn    src_n   0  DC {vdd/2}
Rinp    src_p   vin_p  1k
Rinn    src_n   vin_n  1k

* core from its leaves, broken at the OTA outputs for the Tian probes
Xsampler vdd 0 vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
+        p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b lavets_sampler
Xota     vdd 0 sum_p sum_n ota_p ota_n cmfb iref_p iref_n enable reset reset_b lavets_ota
Xcmfb    vdd 0 out_p out_n cmfb vcm vbref reset reset_b p1 p1_b p2 p2_b lavets_cmfb
Vtp      out_p  ota_p  DC 0 AC {vtp}
Vtn      out_n  ota_n  DC 0 AC {vtn}
Itp      0      out_p  DC 0 AC {itp}
Itn      0      out_n  DC 0 AC {itn}
Cloadp   out_p  0  0.5p
Cloadn   out_n  0  0.5p

* bench-only bleeds for the nodes that the frozen switches leave floating
* 1 Gohm, not 1 Tohm: about 0.1 pA of off-switch leakage at cmfb and a few fA of gate
* leakage at the summing nodes leave the 1 Tohm operating point tens of mV off. The
* bleed corner stays near 200 Hz, three decades under the gain reading at 10 kHz.
Rbleedp  sum_p  bleed_p  1e9  noisy=0
Rbleedn  sum_n  bleed_n  1e9  noisy=0
Rbleedc  cmfb   bleed_c  1e9  noisy=0
Bbleedp  bleed_p  0  V={hold_sum_p}+v(odm_servo)/2
Bbleedn  bleed_n  0  V={hold_sum_n}-v(odm_servo)/2
Bbleedc  bleed_c  0  V={hold_cmfb}+v(ocm_servo)

* DC-only servo of the output common mode onto the cmfb bleed. Frozen, the switched-capacitor
* CMFB has no DC path, so the output common mode moves over 2000 times the cmfb bleed's
* source, and the secant trim of that source that stood here stopped with both outputs railed
* at 1.557 V at ff_1v98_85C (0.55 V off their running value, p-cascodes in triode), which read
* a 28.7 dB loop gain (doc/failures/ota-gain-hot.md). The 1e6 F capacitor holds the servo's
* output through the transient and shorts it in every AC and noise analysis, so the loops
* under test are not touched.
Bocmerr  ocm_err    0  V=10*((v(out_p)+v(out_n))/2-{hold_ocm})
Rocm     ocm_err    ocm_servo  1  noisy=0
Cocm     ocm_servo  0  1e6

* DC-only servo of the differential output onto the summing-node bleeds, held and shorted in
* the same way. Frozen, the OTA's open-loop gain multiplies the few uV of settling residue that
* the summing nodes carry at the end of the running p1, and at ss_1v62_m40C with 63 dB of gain
* that put the outputs 7 mV off their running values with the summing nodes trimmed to 27 uV.
Bodmerr  odm_err    0  V=v(out_p)-v(out_n)-{hold_odm}
Rodm     odm_err    odm_servo  1  noisy=0
Codm     odm_servo  0  1e6
