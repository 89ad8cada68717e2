lavets core quick transient
* ------------------------------------------------------------------------
* core_quick.sp   core averaging check with bench phases
* ------------------------------------------------------------------------

.include spice/lavets_core.spice
.param fast=1

* supplies and bias stand-ins
Vdd     vdd     0       {vdd}
Ven     enable  0       {vdd}
Iirefp  iref_p  0       10u
Iirefn  vdd     iref_n  10u
Vvcm    vcm     0       {vdd/2}
Vvxcm   vxcm    0       {0.2*vdd}
Ivbref  vdd     vbref   10u
Xvbref  vbref   vbref   0  0  sky130_fd_pr__nfet_01v8  L=1  W=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* bench phases, p1 first, 100 ns period, 0.5 ns edges
Vp1     p1      0  PULSE({vdd} 0 48n  0.5n 0.5n 51n   100n)
Vp1b    p1_b    0  PULSE(0 {vdd} 48n  0.5n 0.5n 51n   100n)
Vp1e    p1e     0  PULSE({vdd} 0 47n  0.5n 0.5n 52n   100n)
Vp2     p2      0  PULSE(0 {vdd} 50n  0.5n 0.5n 47.5n 100n)
Vp2b    p2_b    0  PULSE({vdd} 0 50n  0.5n 0.5n 47.5n 100n)
Vp2e    p2e     0  PULSE(0 {vdd} 50n  0.5n 0.5n 46.5n 100n)
Vp1g    p1g     0  PULSE({vdd*fast} 0 48n  0.5n 0.5n 51n   100n)
Vp1gb   p1g_b   0  PULSE({vdd*(1-fast)} {vdd} 48n  0.5n 0.5n 51n   100n)
Vp1eg   p1eg    0  PULSE({vdd*fast} 0 47n  0.5n 0.5n 52n   100n)
Vp2g    p2g     0  PULSE(0 {vdd*fast} 50n  0.5n 0.5n 47.5n 100n)
Vp2gb   p2g_b   0  PULSE({vdd} {vdd*(1-fast)} 50n  0.5n 0.5n 47.5n 100n)
Vp2eg   p2eg    0  PULSE(0 {vdd*fast} 50n  0.5n 0.5n 46.5n 100n)
Vhold   hold    0  {vdd*(1-fast)}
Vholdb  hold_b  0  {vdd*fast}

* reset for two periods, released just after p1 rises
Vrst    reset   0  PWL(0 {vdd} 200.5n {vdd} 201n 0)
Vrstb   reset_b 0  PWL(0 0 200.5n 0 201n {vdd})

* differential 0.4 V step during p2, 1 kohm source
Vinp    src_p   0  PWL(0 {vdd/2} 250n {vdd/2} 250.5n {vdd/2+0.2})
Vinn    src_n   0  PWL(0 {vdd/2} 250n {vdd/2} 250.5n {vdd/2-0.2})
Rinp    src_p   vin_p  1k
Rinn    src_n   vin_n  1k

* core and ADC load
Xcore   vdd 0 vin_p vin_n out_p out_n vcm vxcm vbref iref_p iref_n enable
+       reset reset_b p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b lavets_core
Cloadp  out_p   0  0.5p
Cloadn  out_n   0  0.5p

.control
set num_threads=1
save v(out_p) v(out_n) v(vin_p) v(vin_n) v(xcore.sum_p) v(xcore.sum_n) v(xcore.cmfb) i(Vdd)
let failed = 0

* time step 0.1 ns
foreach speed 1 0
  alterparam fast=$speed
  reset
  tran 0.1n 1.2u
  let vod = v(out_p) - v(out_n)
  let vid = v(vin_p) - v(vin_n)
  let ocm = (v(out_p) + v(out_n))/2
  meas tran y0   find vod at=347n
  meas tran y1   find vod at=447n
  meas tran y2   find vod at=547n
  meas tran y3   find vod at=647n
  meas tran y7   find vod at=1047n
  meas tran x7   find vid at=1047n
  meas tran cm7  find ocm at=1047n
  meas tran vcm7 find v(vcm) at=1047n
  meas tran scm7 find v(xcore.sum_p) at=1047n
  meas tran idd  avg i(Vdd) from=800n to=1000n
  if (y1 = 0) or (x7 = 0) or (idd = 0)
    let failed = 1
  end
  let a1 = (y1 - y0)/(x7 - y0)
  let a2 = (y2 - y1)/(x7 - y1)
  let a3 = (y3 - y2)/(x7 - y2)
  let gain7 = y7/x7
  let cmerr = (cm7 - vcm7)*1000
  let idd_ua = -idd*1e6
  echo "coefficient_1_$speed = $&a1"
  echo "coefficient_2_$speed = $&a2"
  echo "coefficient_3_$speed = $&a3"
  echo "out_over_in_p7_$speed = $&gain7"
  echo "out_cm_error_mv_$speed = $&cmerr"
  echo "sum_p_v_$speed = $&scm7"
  echo "supply_ua_$speed = $&idd_ua"
end
if failed
  echo "core_quick_failed = 1"
  quit 1
end
.endc
.end
