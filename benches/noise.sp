lavets output noise at the 1/16 speed
* ------------------------------------------------------------------------
* noise.sp   output noise estimate of the frozen core
* ------------------------------------------------------------------------

.param speed=0 double_speed=0 input_ac=1 probe_ac=0

.include $ROOT/benches/frozen_core_fixture.spice


* Two more samplers, frozen in p1 and in p2 at the deck's speed, give Cs
* and Ci from the netlist as it is simulated: seen from out_p, the summing
* node carries Ci in p1 and Ci plus Cs in p2.
Xcap1   vdd 0 vcm vcm cap1_sum_p cap1_sum_n cap1_out_p cap1_out_n vcm vxcm 0 vdd
+       vdd 0 vdd 0 vdd 0 role1 role1_b role2 role2_b role4 role4_b lavets_sampler
Xcap2   vdd 0 vcm vcm cap2_sum_p cap2_sum_n cap2_out_p cap2_out_n vcm vxcm 0 vdd
+       0 vdd 0 vdd 0 vdd role1 role1_b role2 role2_b role4 role4_b lavets_sampler
Vcap1s  cap1_sum_p 0 {0.2*vdd}
Vcap1t  cap1_sum_n 0 {0.2*vdd}
Vcap1o  cap1_out_p 0 DC {vdd/2} AC {probe_ac}
Vcap1u  cap1_out_n 0 {vdd/2}
Vcap2s  cap2_sum_p 0 {0.2*vdd}
Vcap2t  cap2_sum_n 0 {0.2*vdd}
Vcap2o  cap2_out_p 0 DC {vdd/2} AC {probe_ac}
Vcap2u  cap2_out_n 0 {vdd/2}

* poly resistor noise probe and corner temperature
Ipoly    0  poly_top  DC 0 AC 1
Xpoly    poly_top  0  0  sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
Btemp    temp_c  0  V=temper
Rtemp    temp_c  0  1k

.control
set num_threads=1

foreach state 0 1 2
  .include $ROOT/benches/frozen_core_fixture.control

  * differential noise, 10 kHz to 10 GHz: output in hold (p1), summing node in p2
  * The band reaches 10 GHz because the role switches' pole lies near 1 GHz.
  if $state > 0
    if $state = 1
      noise v(out_p, out_n) Vinp dec 20 10k 10g 1
    else
      noise v(sum_p, sum_n) Vinp dec 20 10k 10g 1
    end
    set totalplot = $curplot

    * per-device totals for the role-switch share (tools/noise_roles.tcl)
    if $state = 1
      write noise_hold.raw
    else
      write noise_sum.raw
    end
    setplot const
    if $state = 1
      let hold_v = {$totalplot}.onoise_total
      let temp_k = {$frozen_op}.v(temp_c) + 273.15
    else
      let sum_v = {$totalplot}.onoise_total
    end
  end
end

* Cs and Ci at 1 MHz from the frozen samplers
alterparam probe_ac = 1
alterparam input_ac = 0
reset
ac lin 1 1meg 1meg
set capplot = $curplot
setplot const
let ci_f = abs(imag({$capplot}.vcap1s#branch))/(2*pi*1e6)
let cs_f = abs(imag({$capplot}.vcap2s#branch))/(2*pi*1e6) - ci_f
alterparam probe_ac = 0
alterparam input_ac = 1
reset
let a = cs_f/(cs_f + ci_f)
let cs_ff = cs_f*1e15
let ci_ff = ci_f*1e15
echo "cs_ff = $&cs_ff"
echo "ci_ff = $&ci_ff"
echo "coefficient = $&a"
if cs_f < 10f or ci_f < 100f
  echo "noise: sampler capacitors not found"
  echo "output_uv = 99999"
  quit 1
end

* poly resistance and its noise against 4kTR at 1 MHz
ac lin 1 1meg 1meg
set acplot = $curplot
setplot const
let poly_ohm = mag({$acplot}.v(poly_top))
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

* terms
* The post script splits the role switches' share out of the hold and
* frozen terms, so the sum of squares below is unchanged by it.
let hold_total_uv = 1e6*hold_v
let sampled_uv = 1e6*sqrt(4*1.380649e-23*temp_k/cs_f*a/(2 - a))
* Cs carries away a share a of the summing-node noise left when p2e opens, and the averager sums that over periods as 1/sqrt(2a - a^2).
let frozen_total_uv = 1e6*sum_v*a/sqrt(2*a - a^2)
let sum_uv = sum_v*1e6

* total, an estimate: the terms are added as if uncorrelated
let output_uv = sqrt(hold_total_uv^2 + sampled_uv^2 + frozen_total_uv^2)
let temp_c = temp_k - 273.15
echo "temp_c = $&temp_c"
echo "sum_noise_uv = $&sum_uv"
echo "hold_total_uv = $&hold_total_uv"
echo "sampled_uv = $&sampled_uv"
echo "frozen_total_uv = $&frozen_total_uv"
echo "estimate = 1"

* frozen operating point within 5 mV of the transient's end of p1
echo "op_error_mv = $&op_error_mv"
echo "bias_op_error_mv = $&bias_op_error_mv"
if op_error_mv > 5 or bias_op_error_mv > 5
  echo "noise: frozen operating point off the running values"
  echo "output_uv = 99999"
  quit 1
end
echo "output_uv = $&output_uv"
.endc
.end
