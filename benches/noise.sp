lavets output noise at the 1/16 speed
* ------------------------------------------------------------------------
* noise.sp   output noise estimate of the frozen core
* ------------------------------------------------------------------------

.param fast=0 input_ac=1

.include $ROOT/benches/frozen_core_fixture.spice

* poly resistor noise probe and corner temperature
Ipoly    0  poly_top  DC 0 AC 1
Xpoly    poly_top  0  0  sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
Btemp    temp_c  0  V=temper
Rtemp    temp_c  0  1k

.control
set num_threads=1

foreach state 0 1 2
  .include $ROOT/benches/frozen_core_fixture.control

  * differential noise, 10 kHz to 1 GHz: output in hold (p1), summing node in p2
  if $state > 0
    if $state = 1
      noise v(out_p, out_n) Vinp dec 20 10k 1g
    else
      noise v(sum_p, sum_n) Vinp dec 20 10k 1g
    end
    set totalplot = $curplot
    setplot const
    if $state = 1
      let hold_v = {$totalplot}.onoise_total
      let temp_k = {$frozen_op}.v(temp_c) + 273.15
      let hold_level = {$frozen_op}.v(hold_b)
      let supply = {$frozen_op}.v(vdd)
      let fast_units = hold_level gt supply/2
    else
      let sum_v = {$totalplot}.onoise_total
    end
  end
end

* Cs and Ci from the sampler's own capacitors, Cs with the four switched
* units only where the deck runs at the fast speed
let ci_f = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set device = "@c.xsampler.xcip{$unit}.c1[capacitance]"
  let unit_f = $device
  let ci_f = ci_f + unit_f
end
let cs_f = @c.xsampler.xcsp0.c1[capacitance]
foreach unit 1 2 3 4
  set device = "@c.xsampler.xcsp{$unit}.c1[capacitance]"
  let unit_f = $device
  let cs_f = cs_f + fast_units*unit_f
end
let a = cs_f/(cs_f + ci_f)
let cs_ff = cs_f*1e15
let ci_ff = ci_f*1e15
echo "cs_ff = $&cs_ff"
echo "ci_ff = $&ci_ff"
echo "coefficient = $&a"
echo "fast_units = $&fast_units"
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
let ota_hold_uv = hold_v*1e6
let sampled_uv = 1e6*sqrt(4*1.380649e-23*temp_k/cs_f*a/(2 - a))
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
