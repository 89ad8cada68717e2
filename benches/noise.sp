lavets output noise at the 1/16 speed
* ------------------------------------------------------------------------
* noise.sp   output noise estimate of the frozen core
* ------------------------------------------------------------------------

.param s1=1 s2=0 fast=0
.param hold_sum_p={0.2*vdd} hold_sum_n={0.2*vdd} hold_cmfb=0.78

* Junction gmin must stay well under the bleed conductance, or it sets the floating nodes.
.option gmin=1e-18

* supplies and bias
Vdd     vdd     0       {vdd}
Ven     enable  0       {vdd}
Xbias   vdd 0 enable iref_p iref_n vcm vxcm vbref bias_ready lavets_bias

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
Vinp    src_p   0  DC {vdd/2} AC 1
Vinn    src_n   0  DC {vdd/2}
Rinp    src_p   vin_p  1k
Rinn    src_n   vin_n  1k

* core from its leaves, slow speed, loaded as by the ADC
Xsampler vdd 0 vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
+        p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b lavets_sampler
Xota     vdd 0 sum_p sum_n out_p out_n cmfb iref_p iref_n enable lavets_ota
Xcmfb    vdd 0 out_p out_n cmfb vcm vbref reset reset_b p1 p1_b p2 p2_b lavets_cmfb
Cloadp   out_p  0  0.5p
Cloadn   out_n  0  0.5p

* bench-only bleeds for the nodes that the frozen switches leave floating
* 1 Gohm, not 1 Tohm: off-switch and gate leakage leave the 1 Tohm operating point tens of
* mV off. The bleed corner stays near 200 Hz, under the 10 kHz start of the integration.
Rbleedp  sum_p  bleed_p  1e9  noisy=0
Rbleedn  sum_n  bleed_n  1e9  noisy=0
Rbleedc  cmfb   bleed_c  1e9  noisy=0
Vbleedp  bleed_p  0  {hold_sum_p}
Vbleedn  bleed_n  0  {hold_sum_n}
Vbleedc  bleed_c  0  {hold_cmfb}

* probes: one unit capacitor, one poly resistor, the corner temperature
Vunit    unit_top  0  DC {0.3*vdd} AC 1
Xunit    unit_top  0  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
Ipoly    0  poly_top  DC 0 AC 1
Xpoly    poly_top  0  0  sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
Btemp    temp_c  0  V=temper
Rtemp    temp_c  0  1k

.control
set num_threads=1

* start targets from the bias's own operating point
op
set opplot = $curplot
setplot const
let run_sum_p = {$opplot}.v(vxcm)
let run_sum_n = run_sum_p
let run_cmfb  = {$opplot}.v(vbref)
let run_out_p = {$opplot}.v(vcm)
let run_out_n = run_out_p
let temp_k = {$opplot}.v(temp_c) + 273.15

* unit capacitance and poly resistance from one AC point, poly noise against 4kTR
ac lin 1 1meg 1meg
set acplot = $curplot
setplot const
let unit_f = 1e-6*mag({$acplot}.vunit#branch)/(2*pi)
let poly_ohm = mag({$acplot}.v(poly_top))
let unit_ff = unit_f*1e15
echo "unit_ff = $&unit_ff"
noise v(poly_top) Ipoly lin 1 1meg 1meg
set noiseplot = $curplot
setplot const
let poly_noise_ratio = {$noiseplot}.onoise_spectrum^2/(4*1.380649e-23*temp_k*poly_ohm)
echo "poly_noise_ratio = $&poly_noise_ratio"
if poly_noise_ratio < 0.9
  echo "noise: poly resistors make no noise"
  echo "output_uv = 99999"
  quit 1
end
let worst_op = 0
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
    * A save list leaves .noise with no data, so it is dropped again after the transient.
    save v(sum_p) v(sum_n) v(cmfb) v(out_p) v(out_n) v(vcm) v(vxcm) v(vbref) v(bias_ready)
    tran 0.1n 750n
    delete all
    meas tran run_sum_p find v(sum_p) at=746.5n
    meas tran run_sum_n find v(sum_n) at=746.5n
    meas tran run_cmfb  find v(cmfb)  at=746.5n
    meas tran run_out_p find v(out_p) at=746.5n
    meas tran run_out_n find v(out_n) at=746.5n
    meas tran run_vcm   find v(vcm)   at=746.5n
    meas tran run_vxcm  find v(vxcm)  at=746.5n
    meas tran run_vbref find v(vbref) at=746.5n
    meas tran run_ready find v(bias_ready) at=746.5n
    if run_cmfb = 0 or run_out_p = 0 or run_vcm = 0
      echo "noise: running values not found"
      echo "output_uv = 99999"
      quit 1
    end
    if run_ready < run_vcm
      echo "noise: bias not running in the transient"
      echo "output_uv = 99999"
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
    let err_mv = err*1000
    echo "op_error_mv_p$state = $&err_mv"
    if err > worst_op
      let worst_op = err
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
    let bias_err_mv = bias_err*1000
    echo "bias_op_error_mv_p$state = $&bias_err_mv"
    if bias_err > worst_bias
      let worst_bias = bias_err
    end

    * differential noise, 10 kHz to 1 GHz
    if $state = 1
      noise v(out_p, out_n) Vinp dec 20 10k 1g
    else
      noise v(sum_p, sum_n) Vinp dec 20 10k 1g
    end
    set totalplot = $curplot
    setplot const
    if $state = 1
      let hold_v = {$totalplot}.onoise_total
    else
      let sum_v = {$totalplot}.onoise_total
    end
  end
end

let worst_op_mv = worst_op*1000
let worst_bias_mv = worst_bias*1000
echo "op_error_mv = $&worst_op_mv"
echo "bias_op_error_mv = $&worst_bias_mv"

* terms at a = 1/16
let a = 1/16
let ota_hold_uv = hold_v*1e6
let sampled_uv = 1e6*sqrt(4*1.380649e-23*temp_k/unit_f*a/(2 - a))
* Cs carries away a share a of the summing-node noise left when p2e opens, and the averager sums that over periods as 1/sqrt(2a - a^2).
let frozen_uv = 1e6*sum_v*a/sqrt(2*a - a^2)
let sum_uv = sum_v*1e6

* total, an estimate: the terms are added as if uncorrelated
let output_uv = sqrt(ota_hold_uv^2 + sampled_uv^2 + frozen_uv^2)
let temp_c = temp_k - 273.15
echo "temp_c = $&temp_c"
echo "sum_noise_uv = $&sum_uv"
echo "ota_hold_uv = $&ota_hold_uv"
echo "sampled_uv = $&sampled_uv"
echo "frozen_uv = $&frozen_uv"
echo "estimate = 1"
if worst_op_mv > 5 or worst_bias_mv > 5
  echo "noise: frozen operating point off the running values"
  echo "output_uv = 99999"
  quit 1
end
echo "output_uv = $&output_uv"
.endc
.end
