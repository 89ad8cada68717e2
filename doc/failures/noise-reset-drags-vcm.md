# Bench reset drags the bias's vcm and vxcm

With lavets_bias in place of ideal vcm and vxcm sources, the loop benches' reset (outputs tied to
vcm, cmfb to vbref) pulled vcm from 0.80 V to 0.19 V at ss_1v62_m40C: the OTA's output current
with cmfb at vbref goes into the vcm divider, which has about 0.3 Mohm and 2 pF. After reset vcm
came back with a time constant near 1.1 us, so the running values at 746.5 ns were far off.
The benches now keep reset low and start the transient from a frozen p1 op trimmed to the bias's
own vxcm, vcm and vbref. At tt the bias op error is then 2.6 mV (loops) and 0.14 mV (noise).
Not fixed: at ss the first periods still kick vxcm up by about 150 mV (fast) and 85 mV (slow),
and ota_loop, cmfb_loop and noise fail their 5 mV bias check there. Shown by `signoff sim
/tmp/lavets/noise.toml ota_loop --corner ss_1v62_m40C`; a 3 us run showed vxcm 46 mV high.
