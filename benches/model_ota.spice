* ------------------------------------------------------------------------
* model_ota.spice   OTA output transfer curve in feedback
* ------------------------------------------------------------------------
* The outputs feed back to the summing nodes through the bench sources
* with the forcing voltage added, so vid = vod + vforce and the OTA holds
* vod near -vforce until its output stage runs out of swing. The bench's
* common-mode loop holds the outputs at vcm and does not load vbref. It
* has the switched-capacitor CMFB's unity transfer from output common mode
* to cmfb, which keeps the loop stable, and an integral term from 300 ns on
* (20 ns time constant). The sinks can need cmfb tens of mV from vbref (21 mV
* at ff_1v62_85C), and a proportional loop of gain 0.05 turned that into
* 0.4 V of output common-mode error.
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
Ecmfb   cmfb    vbref   vol='(v(out_p)+v(out_n))/2 - v(vcm) + v(cm_integral)'
Gcmi    0       cm_integral  cur='(time > 300n ? (v(out_p)+v(out_n))/2 - v(vcm) : 0)*1e-3'
Ccmi    cm_integral  0  20p
Rcmi    cm_integral  0  1e12

Xota    vdd 0 sum_p sum_n out_p out_n cmfb iref_p iref_n enable 0 vdd lavets_ota
* Ci and the ADC in p1
Cloadp  out_p   0       1.3p
Cloadn  out_n   0       1.3p
