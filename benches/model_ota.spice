* ------------------------------------------------------------------------
* model_ota.spice   OTA output transfer curve in feedback
* ------------------------------------------------------------------------
* The outputs feed back to the summing nodes through the bench sources
* with the forcing voltage added, so vid = vod + vforce and the OTA holds
* vod near -vforce until its output stage runs out of swing. The bench's
* common-mode loop holds the outputs near vcm. Its gain is 0.05, which
* keeps the loop through the OTA's common-mode path stable, its swing is
* clamped to 0.2 V about vbref, and it does not load vbref.
*
* The curve is swept as a staircase in a transient and read at the end of
* each 100 ns level. A .dc sweep needs gmin or source stepping at every
* point under the flow's HSPICE compatibility, and at ss_1v62_m40C it fell
* back to a transient operating point at every point and ran for minutes.
* The bias starts from enable in the first 400 ns, then vforce climbs from
* 0 to 1 V in 50 mV levels, returns to zero and falls to -1 V.


* supplies and bias
Vdd     vdd     0       {vdd}
Ven     enable  0       pwl(0 0 5n 0 5.5n {vdd})
Xbias   vdd 0 enable iref_p iref_n vcm vxcm vbref bias_ready  lavets_bias

* bench feedback with the forcing voltage
Vforce  force_p out_p   pwl(STAIRCASE)
Esump   sum_p   vxcm    force_p out_n   0.5
Esumn   sum_n   vxcm    out_n   force_p 0.5
Ecmfb   cmfb    0       vol='v(vbref) + max(-0.2, min(0.2, 0.05*((v(out_p)+v(out_n))/2 - v(vcm))))'

Xota    vdd 0 sum_p sum_n out_p out_n cmfb iref_p iref_n enable 0 vdd lavets_ota
* Ci and the ADC in p1
Cloadp  out_p   0       1.3p
Cloadn  out_n   0       1.3p
