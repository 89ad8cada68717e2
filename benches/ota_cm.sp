lavets ota input common-mode range
* ------------------------------------------------------------------------
* ota_cm.sp   tail and pair headroom over input common mode
* ------------------------------------------------------------------------

* supplies and bias
Vdd     vdd     0       {vdd}
Ven     enable  0       {vdd}
Xbias   vdd 0 enable iref_p iref_n vcm vxcm vbref bias_ready  lavets_bias

* input common mode, vxcm plus an offset ramped from -0.15 to 0.15 V
* The beta-multiplier bias has a zero-current operating point, where a
* DC sweep leaves the OTA unbiased, so the bias starts in a transient and
* the input common mode is ramped slowly once it has settled.
Vicm    vicm    vxcm    pwl(0 -0.15 1.5u -0.15 4.5u 0.15)

* bench feedback holds the outputs near vcm
* The common-mode source has the switched-capacitor CMFB's static transfer,
* unity from output common mode to cmfb. A gain of 20 oscillated between
* its clamps, because the outputs integrate the sinks' current into 0.5 pF.
Esump   sum_p   vicm    out_p   out_n   0.5
Esumn   sum_n   vicm    out_n   out_p   0.5
Ecmfb   cmfb    vbref   vol='(v(out_p)+v(out_n))/2 - v(vcm)'

Xota    vdd 0 sum_p sum_n out_p out_n cmfb iref_p iref_n enable 0 vdd lavets_ota
Cloadp  out_p   0       0.5p
Cloadn  out_n   0       0.5p

.control
set num_threads=1
save v(out_p) v(out_n) v(vcm) v(xota.tail) v(xota.fold_p)
save @m.xota.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* time step: 5 ns at most, against a 3 us ramp
tran 1n 4.5u 0 5n
let window = time ge 1.5e-6
let tail_margin = abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let pair_p = abs(@m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_n = abs(@m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if vecmax(window) < 1
  echo "ota_cm: run ended before the ramp"
  quit 1
end

* margins over the ramp alone
let tail_mv = vecmin(tail_margin*window + (1 - window))*1000
let pair_mv = vecmin(pair_p*window + (1 - window))*1000
let pair_n_mv = vecmin(pair_n*window + (1 - window))*1000
if pair_n_mv < pair_mv
  let pair_mv = pair_n_mv
end
let ocm = (v(out_p) + v(out_n))/2
let ocm_min = vecmin(ocm*window + 10*(1 - window))
let ocm_max = vecmax(ocm*window)
let cm_off = vecmax(abs(ocm - v(vcm))*window)*1000
if cm_off > 50
  echo "ota_cm: output common mode $&cm_off mV off vcm, the loop does not hold"
  quit 1
end
echo "tail_vds_margin_mv = $&tail_mv"
echo "pair_vds_margin_mv = $&pair_mv"
echo "out_cm_min_v = $&ocm_min"
echo "out_cm_max_v = $&ocm_max"
.endc
.end
