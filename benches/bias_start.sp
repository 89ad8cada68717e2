lavets_bias start-up from enable and from a supply ramp
* ------------------------------------------------------------------------
* bias_start.sp   bias start-up into the core's loads
* ------------------------------------------------------------------------

.include $ROOT/spice/lavets_core.spice

* ---------------------------------------------------------------- load
* The core as it sits while the bias starts: clock generator stopped
* (run low), reset asserted, so the OTA runs with its outputs tied to vcm
* and its inputs to vxcm, and the CMFB preset loads vcm and vbref.
* The iref pins reach the OTA's bias branch through 0 V ammeters.
.subckt bias_load vdd enable iref_p iref_n vcm vxcm vbref in_cm
Viref_p  iref_load_p  iref_p  0
Viref_n  iref_n  iref_load_n  0
Xclock   vdd 0 0 0 vdd 0 vdd reset reset_b
+        p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b  lavets_clkgen
Xcore    vdd 0 vin_p vin_n vout_p vout_n vcm vxcm vbref iref_load_p iref_load_n enable
+        reset reset_b p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b
+        lavets_core
Rsrc_p   in_cm   vin_p   1k
Rsrc_n   in_cm   vin_n   1k
Cadc_p   vout_p  0  0.5p
Cadc_n   vout_n  0  0.5p
.ends bias_load

* ---------------------------------------------------------------- cases
* case a: supply steady, enable rises at 200 ns
Vdda    vdda   0      {vdd}
Vena    ena    0      pulse(0 {vdd} 200n 0.5n 0.5n 10u 20u)
Vcma    cma    0      {vdd/2}
Xa      vdda   0      ena    ipa    ina    vcma   vxcma  vbrefa rdya   lavets_bias
XLa     vdda   ena    ipa    ina    vcma   vxcma  vbrefa cma    bias_load

* case b: enable tied high, supply ramps in 200 ns from 200 ns
Vddb    vddb   0      pwl(0 0 200n 0 400n {vdd})
Vcmb    cmb    0      pwl(0 0 200n 0 400n {vdd/2})
Xb      vddb   0      vddb   ipb    inb    vcmb   vxcmb  vbrefb rdyb   lavets_bias
XLb     vddb   vddb   ipb    inb    vcmb   vxcmb  vbrefb cmb    bias_load

* case c: enabled from 200 ns to 1200 ns, then powered down
Vddc    vddc   0      {vdd}
Venc    enc    0      pulse(0 {vdd} 200n 0.5n 0.5n 1u 20u)
Vcmc    cmc    0      {vdd/2}
Xc      vddc   0      enc    ipc    inc    vcmc   vxcmc  vbrefc rdyc   lavets_bias
XLc     vddc   enc    ipc    inc    vcmc   vxcmc  vbrefc cmc    bias_load

* case a probes, 1 uA into vxcm then into vcm
Ixa     0      vxcma  pulse(0 1u 2.2u 1n 1n 0.5u 20u)
Ica     0      vcma   pulse(0 1u 2.8u 1n 1n 0.5u 20u)

.control
set num_threads=1
save v(ena) v(vdda) v(vddb) v(rdya) v(rdyb) v(vcma) v(vxcma) v(vbrefa) v(vcmb) v(vxcmb) v(vbrefb)
+ v(xa.ns) v(xb.ns) i(Vdda) i(Vddc) i(v.xla.viref_p) i(v.xla.viref_n)
+ @m.xa.xms1.msky130_fd_pr__nfet_01v8[id] @m.xb.xms1.msky130_fd_pr__nfet_01v8[id]
* time step: 1 ns at most
tran 1n 4u

* sentinels, left in place by any measure that misses its event
let vdd_fin = -1
let core_a = -1
let core_b = -1
let vcm_end = -1
let vxcm_end = -1
let vbref_end = -1
let vcm_b = -1
let vxcm_b = -1
let vbref_b = -1
let idd_a = 1
let idd_c = 1
let ip_a = -1
let in_a = -1
let su_a = 1
let su_b = 1
let t_en = -1
let t_set_a = -1
let t_set_b = -1
let t_rdy_a = -1
let t_rdy_b = -1
let t_ref = -1
let ref_err_rdy = -1
let ref_err_rdy_b = -1
let t_ref_b = -1
let vx_base = -1
let vx_probe = -1
let vc_base = -1
let vc_probe = -1

* final values, last 400 ns
meas tran vdd_fin  avg v(vdda)    from=3.6u to=4u
meas tran core_a   avg v(xa.ns)   from=3.6u to=4u
meas tran core_b   avg v(xb.ns)   from=3.6u to=4u
meas tran vcm_end  avg v(vcma)    from=3.6u to=4u
meas tran vxcm_end avg v(vxcma)   from=3.6u to=4u
meas tran vbref_end avg v(vbrefa) from=3.6u to=4u
meas tran vcm_b    avg v(vcmb)    from=3.6u to=4u
meas tran vxcm_b   avg v(vxcmb)   from=3.6u to=4u
meas tran vbref_b  avg v(vbrefb)  from=3.6u to=4u
meas tran idd_a    avg i(Vdda)    from=3.6u to=4u
meas tran idd_c    avg i(Vddc)    from=3.6u to=4u
meas tran ip_a     avg i(v.xla.viref_p) from=3.6u to=4u
meas tran in_a     avg i(v.xla.viref_n) from=3.6u to=4u
meas tran su_a     find @m.xa.xms1.msky130_fd_pr__nfet_01v8[id] at=4u
meas tran su_b     find @m.xb.xms1.msky130_fd_pr__nfet_01v8[id] at=4u

* output resistance, each probe settled against the level before it
meas tran vx_base  avg v(vxcma)   from=2.0u to=2.2u
meas tran vx_probe avg v(vxcma)   from=2.5u to=2.7u
meas tran vc_base  avg v(vcma)    from=2.0u to=2.2u
meas tran vc_probe avg v(vcma)    from=3.1u to=3.3u

* event times
let half = vdd_fin / 2
meas tran t_en     when v(ena)=$&half   rise=1
meas tran t_rdy_a  when v(rdya)=$&half  rise=1
meas tran t_rdy_b  when v(rdyb)=$&half  rise=1

* core current settling, taken on the drop across the core resistor
let err_a = abs(v(xa.ns) / core_a - 1)
let err_b = abs(v(xb.ns) / core_b - 1)
meas tran t_set_a  when err_a=0.05      cross=last
meas tran t_set_b  when err_b=0.05      cross=last

* reference settling, worst of the three
let err_v = abs(v(vcma) / vcm_end - 1)
let err_x = abs(v(vxcma) / vxcm_end - 1)
let err_q = abs(v(vbrefa) / vbref_end - 1)
let err_vx = (err_v + err_x + abs(err_v - err_x)) / 2
let err_r = (err_vx + err_q + abs(err_vx - err_q)) / 2
meas tran t_ref    when err_r=0.05      cross=last
meas tran ref_err_rdy find err_r        at=t_rdy_a
let err_vb = abs(v(vcmb) / vcm_b - 1)
let err_xb = abs(v(vxcmb) / vxcm_b - 1)
let err_qb = abs(v(vbrefb) / vbref_b - 1)
let err_vxb = (err_vb + err_xb + abs(err_vb - err_xb)) / 2
let err_rb = (err_vxb + err_qb + abs(err_vxb - err_qb)) / 2
meas tran ref_err_rdy_b find err_rb     at=t_rdy_b
meas tran t_ref_b  when err_rb=0.05     cross=last

* figures, the ramp case timed from the start of the ramp
let ramp_from = 200e-9
let settle_a_ns = (t_set_a - t_en) * 1e9
let settle_b_ns = (t_set_b - ramp_from) * 1e9
let settle_ns = settle_a_ns
if settle_b_ns > settle_a_ns
  let settle_ns = settle_b_ns
end
let bias_ready_ns = (t_rdy_a - t_en) * 1e9
let bias_ready_ramp_ns = (t_rdy_b - ramp_from) * 1e9
let ref_settle_ns = (t_ref - t_en) * 1e9
let ref_settle_ramp_ns = (t_ref_b - ramp_from) * 1e9
let ref_error_ready_pct = ref_err_rdy * 100
let ref_error_ready_ramp_pct = ref_err_rdy_b * 100
let startup_na = abs(su_a) * 1e9
if abs(su_b) > abs(su_a)
  let startup_na = abs(su_b) * 1e9
end
let startup_off = 1
if startup_na > 10
  let startup_off = 0
end
let supply_active_ua = -idd_a * 1e6
let powerdown_ua = -idd_c * 1e6
let iref_p_ua = ip_a * 1e6
let iref_n_ua = in_a * 1e6
let vxcm_rout_kohm = (vx_probe - vx_base) / 1e-6 / 1e3
let vcm_rout_kohm = (vc_probe - vc_base) / 1e-6 / 1e3

* A missed event, a settling time that is not positive or a conducting
* start-up branch fails the bench.
let missed = 0
if vdd_fin < 0 | core_a <= 0 | core_b <= 0 | vcm_end < 0 | vxcm_end < 0 | vbref_end < 0
  let missed = 1
end
if vcm_b < 0 | vxcm_b < 0 | vbref_b < 0 | idd_a > 0 | idd_c > 0 | ip_a < 0 | in_a < 0
  let missed = 1
end
if t_en < 0 | t_set_a < 0 | t_set_b < 0 | t_rdy_a < 0 | t_rdy_b < 0 | t_ref < 0
  let missed = 1
end
if t_ref_b < 0 | ref_err_rdy < 0 | ref_err_rdy_b < 0 | su_a = 1 | su_b = 1
  let missed = 1
end
if vx_base < 0 | vx_probe < 0 | vc_base < 0 | vc_probe < 0
  let missed = 1
end
if settle_a_ns <= 0 | settle_b_ns <= 0
  let missed = 1
end
if missed > 0 | startup_off < 1
  let settle_ns = 1e9
end

echo "settle_ns = $&settle_ns"
echo "settle_enable_ns = $&settle_a_ns"
echo "settle_ramp_ns = $&settle_b_ns"
echo "bias_ready_ns = $&bias_ready_ns"
echo "bias_ready_ramp_ns = $&bias_ready_ramp_ns"
echo "startup_off = $&startup_off"
echo "startup_na = $&startup_na"
echo "missed_events = $&missed"
echo "vcm = $&vcm_end"
echo "vxcm = $&vxcm_end"
echo "vbref = $&vbref_end"
echo "ref_settle_ns = $&ref_settle_ns"
echo "ref_settle_ramp_ns = $&ref_settle_ramp_ns"
echo "ref_error_ready_pct = $&ref_error_ready_pct"
echo "ref_error_ready_ramp_pct = $&ref_error_ready_ramp_pct"
echo "iref_p_ua = $&iref_p_ua"
echo "iref_n_ua = $&iref_n_ua"
echo "supply_active_ua = $&supply_active_ua"
echo "powerdown_ua = $&powerdown_ua"
echo "vxcm_rout_kohm = $&vxcm_rout_kohm"
echo "vcm_rout_kohm = $&vcm_rout_kohm"
.endc
.end
