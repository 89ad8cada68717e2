lavets common-mode loop gain
* ------------------------------------------------------------------------
* cmfb_loop.sp   common-mode loop gain of the frozen core
* ------------------------------------------------------------------------

.param s1=1 s2=0 fast=1 vtp=0 vtn=0 itp=0 itn=0
.param hold_sum_p={0.2*vdd} hold_sum_n={0.2*vdd} hold_cmfb=0.78

* Junction gmin must stay well under the bleed conductance, or it sets the floating nodes.
.option gmin=1e-18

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
Vp1g    p1g     0  DC {vdd*s1*fast}     PULSE({vdd*fast} 0 48n  0.5n 0.5n 51n   100n)
Vp1gb   p1g_b   0  DC {vdd*(1-s1*fast)} PULSE({vdd*(1-fast)} {vdd} 48n  0.5n 0.5n 51n   100n)
Vp1eg   p1eg    0  DC {vdd*s1*fast}     PULSE({vdd*fast} 0 47n  0.5n 0.5n 52n   100n)
Vp2g    p2g     0  DC {vdd*s2*fast}     PULSE(0 {vdd*fast} 50n  0.5n 0.5n 47.5n 100n)
Vp2gb   p2g_b   0  DC {vdd*(1-s2*fast)} PULSE({vdd} {vdd*(1-fast)} 50n  0.5n 0.5n 47.5n 100n)
Vp2eg   p2eg    0  DC {vdd*s2*fast}     PULSE(0 {vdd*fast} 50n  0.5n 0.5n 46.5n 100n)
Vhold   hold    0  {vdd*(1-fast)}
Vholdb  hold_b  0  {vdd*fast}

* Reset stays low. With the bias's high-impedance vcm divider, a reset that ties the outputs
* to vcm drags vcm by hundreds of mV at ss, -40 C and it takes microseconds to come back, so
* the transient starts from a frozen p1 op trimmed to vxcm and vcm instead.
Vrst    reset   0  0
Vrstb   reset_b 0  {vdd}

* zero differential input, 1 kohm source
Vinp    src_p   0  {vdd/2}
Vinn    src_n   0  {vdd/2}
Rinp    src_p   vin_p  1k
Rinn    src_n   vin_n  1k

* core from its leaves, broken at the OTA outputs for the Tian probes
Xsampler vdd 0 vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
+        p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b lavets_sampler
Xota     vdd 0 sum_p sum_n ota_p ota_n cmfb iref_p iref_n enable lavets_ota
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
Vbleedp  bleed_p  0  {hold_sum_p}
Vbleedn  bleed_n  0  {hold_sum_n}
Vbleedc  bleed_c  0  {hold_cmfb}

.control
set num_threads=1
save v(sum_p) v(sum_n) v(cmfb) v(out_p) v(out_n)
save v(vcm) v(vxcm) v(vbref) v(bias_ready) virefp#branch virefn#branch

* start targets from the bias's own operating point
op
set opplot = $curplot
setplot const
let run_sum_p = {$opplot}.v(vxcm)
let run_sum_n = run_sum_p
let run_cmfb  = {$opplot}.v(vbref)
let run_out_p = {$opplot}.v(vcm)
let run_out_n = run_out_p
let worst_pm = 1000
let worst_op = 0
let worst_out = 0
let worst_bias = 0

* State 0 trims the start of the transient; states 1 and 2 are the frozen p1 and p2 states.
foreach state 0 1 2
  if $state = 2
    alterparam s1 = 0
    alterparam s2 = 1
  else
    alterparam s1 = 1
    alterparam s2 = 0
  end
  alterparam vtp = 0
  alterparam vtn = 0
  alterparam itp = 0
  alterparam itn = 0

  * The summing-node bleeds are trimmed by the op's own error. The output common mode
  * moves about 1000 times cmfb, so the cmfb bleed is then trimmed by secant steps on
  * the output common mode, keeping the best pass. Twelve passes in all.
  let hold_sum_p = run_sum_p
  let hold_sum_n = run_sum_n
  let hold_cmfb = run_cmfb
  let run_ocm = (run_out_p + run_out_n)/2
  let last_cmfb = 0
  let last_ocm_err = 0
  let best_cmfb = run_cmfb
  let best_ocm_err = 10
  let pass = 0
  while pass < 12
    alterparam hold_sum_p = $&hold_sum_p
    alterparam hold_sum_n = $&hold_sum_n
    alterparam hold_cmfb = $&hold_cmfb
    reset
    op
    set opplot = $curplot
    setplot const
    let hold_sum_p = hold_sum_p + run_sum_p - {$opplot}.v(sum_p)
    let hold_sum_n = hold_sum_n + run_sum_n - {$opplot}.v(sum_n)
    let ocm_err = ({$opplot}.v(out_p) + {$opplot}.v(out_n))/2 - run_ocm
    if pass >= 3 and abs(ocm_err) < best_ocm_err
      let best_ocm_err = abs(ocm_err)
      let best_cmfb = hold_cmfb
    end
    if pass < 3
      let hold_cmfb = hold_cmfb + run_cmfb - {$opplot}.v(cmfb)
    else
      if pass = 3
        let step = 1e-4
      else
        let step = 0
        if abs(hold_cmfb - last_cmfb) > 1e-9
          let slope = (ocm_err - last_ocm_err)/(hold_cmfb - last_cmfb)
          if abs(slope) > 1
            let step = -ocm_err/slope
          end
        end
      end
      let last_cmfb = hold_cmfb
      let last_ocm_err = ocm_err
      let hold_cmfb = hold_cmfb + step
    end
    let pass = pass + 1
  end
  alterparam hold_sum_p = $&hold_sum_p
  alterparam hold_sum_n = $&hold_sum_n
  alterparam hold_cmfb = $&best_cmfb
  reset

  if $state = 0
    * running values, time step 0.1 ns, end of p1 in the eighth period
    tran 0.1n 750n
    meas tran run_sum_p find v(sum_p) at=746.5n
    meas tran run_sum_n find v(sum_n) at=746.5n
    meas tran run_cmfb  find v(cmfb)  at=746.5n
    meas tran run_out_p find v(out_p) at=746.5n
    meas tran run_out_n find v(out_n) at=746.5n
    meas tran last_out_p find v(out_p) at=646.5n
    meas tran run_vcm   find v(vcm)   at=746.5n
    meas tran run_vxcm  find v(vxcm)  at=746.5n
    meas tran run_vbref find v(vbref) at=746.5n
    meas tran run_ready find v(bias_ready) at=746.5n
    meas tran run_iref_p find i(virefp) at=746.5n
    meas tran run_iref_n find i(virefn) at=746.5n
    if run_cmfb = 0 or run_out_p = 0 or last_out_p = 0 or run_vcm = 0 or run_iref_p = 0
      echo "cmfb_loop: running values not found"
      quit 1
    end

    * The bias runs from the operating point with enable high; its start-up is not exercised here.
    if run_ready < run_vcm or run_iref_p < 1u or run_iref_n < 1u
      echo "cmfb_loop: bias not running in the transient"
      quit 1
    end
    set tranplot = $curplot
    setplot const
    let run_sum_p = {$tranplot}.run_sum_p
    let run_sum_n = {$tranplot}.run_sum_n
    let run_cmfb  = {$tranplot}.run_cmfb
    let run_out_p = {$tranplot}.run_out_p
    let run_out_n = {$tranplot}.run_out_n
    let run_vcm   = {$tranplot}.run_vcm
    let run_vxcm  = {$tranplot}.run_vxcm
    let run_vbref = {$tranplot}.run_vbref
    let run_iref_p_ua = {$tranplot}.run_iref_p*1e6
    let run_iref_n_ua = {$tranplot}.run_iref_n*1e6
    let run_drift_mv = abs(run_out_p - {$tranplot}.last_out_p)*1000
    echo "run_iref_p_ua = $&run_iref_p_ua"
    echo "run_iref_n_ua = $&run_iref_n_ua"
    echo "run_vcm = $&run_vcm"
    echo "run_vxcm = $&run_vxcm"
    echo "run_drift_mv = $&run_drift_mv"
  else
    op
    set opplot = $curplot
    setplot const

    * frozen operating point against the running values
    let err = abs({$opplot}.v(sum_p) - run_sum_p)
    let err_n = abs({$opplot}.v(sum_n) - run_sum_n)
    let err_c = abs({$opplot}.v(cmfb) - run_cmfb)
    if err_n > err
      let err = err_n
    end
    if err_c > err
      let err = err_c
    end
    let err_out = abs({$opplot}.v(out_p) - run_out_p)
    let err_out_n = abs({$opplot}.v(out_n) - run_out_n)
    if err_out_n > err_out
      let err_out = err_out_n
    end
    let err_mv = err*1000
    let err_out_mv = err_out*1000
    let trim_mv = (best_cmfb - run_cmfb)*1000
    echo "op_error_mv_p$state = $&err_mv"
    echo "op_out_error_mv_p$state = $&err_out_mv"
    echo "bleed_trim_cmfb_mv_p$state = $&trim_mv"
    if err > worst_op
      let worst_op = err
    end
    if err_out > worst_out
      let worst_out = err_out
    end

    * bias operating point against its running values
    let bias_err = abs({$opplot}.v(vcm) - run_vcm)
    let bias_err_x = abs({$opplot}.v(vxcm) - run_vxcm)
    let bias_err_b = abs({$opplot}.v(vbref) - run_vbref)
    if bias_err_x > bias_err
      let bias_err = bias_err_x
    end
    if bias_err_b > bias_err
      let bias_err = bias_err_b
    end
    let iref_p_ua = {$opplot}.i(virefp)*1e6
    let iref_n_ua = {$opplot}.i(virefn)*1e6
    let iref_err = abs(iref_p_ua/run_iref_p_ua - 1)
    let iref_err_n = abs(iref_n_ua/run_iref_n_ua - 1)
    if iref_err_n > iref_err
      let iref_err = iref_err_n
    end
    let bias_err_mv = bias_err*1000
    echo "bias_op_error_mv_p$state = $&bias_err_mv"
    echo "op_iref_p_ua_p$state = $&iref_p_ua"
    echo "op_iref_n_ua_p$state = $&iref_n_ua"
    if iref_err > 0.02
      let bias_err = 1
    end
    if bias_err > worst_bias
      let worst_bias = bias_err
    end

    * Tian probes, common-mode injection
    alterparam vtp = 0.5
    alterparam vtn = 0.5
    reset
    ac dec 20 1k 10g
    set acv = $curplot
    alterparam vtp = 0
    alterparam vtn = 0
    alterparam itp = 0.5
    alterparam itn = 0.5
    reset
    ac dec 20 1k 10g
    set aci = $curplot
    let v1 = {$acv}.v(out_p) + {$acv}.v(out_n)
    let i1 = {$acv}.i(vtp) + {$acv}.i(vtn)
    let v2 = v(out_p) + v(out_n)
    let i2 = i(vtp) + i(vtn)
    let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    meas ac gain_db find loop_db at=10k
    meas ac ugf when loop_db=0
    meas ac ph_ugf find loop_ph when loop_db=0
    if ugf = 0
      echo "cmfb_loop: no unity-gain crossing"
      quit 1
    end
    let pm = 180 + ph_ugf
    let ugf_mhz = ugf/1e6
    echo "loop_gain_db_p$state = $&gain_db"
    echo "unity_gain_mhz_p$state = $&ugf_mhz"
    echo "phase_margin_deg_p$state = $&pm"
    setplot const
    let pm_state = {$aci}.pm
    if pm_state < worst_pm
      let worst_pm = pm_state
    end
  end
end

let worst_op_mv = worst_op*1000
let worst_out_mv = worst_out*1000
let worst_bias_mv = worst_bias*1000
echo "op_error_mv = $&worst_op_mv"
echo "op_out_error_mv = $&worst_out_mv"
echo "bias_op_error_mv = $&worst_bias_mv"
if worst_bias_mv > 5
  echo "cmfb_loop: bias operating point off its running state"
  echo "phase_margin_deg = -1"
  quit 1
end
if worst_op_mv > 5
  echo "cmfb_loop: frozen operating point off the running values"
  echo "phase_margin_deg = -1"
  quit 1
end
echo "phase_margin_deg = $&worst_pm"
.endc
.end
