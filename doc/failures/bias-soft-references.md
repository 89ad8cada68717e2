# Reference dividers too soft for the core

vcm and vxcm came from separate res_high_po dividers of about 360 kohm and 290 kohm. The Cs top
plates return about 0.5 uA into vxcm, which lifted it by about 150 mV at ss_1v62_m40C, and reset
pulled vcm from 0.80 V to 0.19 V (see noise-reset-drags-vcm.md). Both references now come from one
string of ten 5 kohm units, 36 uA at tt, switched at the top by MV1, which leaves them at vss in
power-down. The fast dividers and boost logic are gone, but 2 pF still takes 115 ns (tt) to 140 ns
(ss) to settle from zero, so the timer stays, now cleared by MT when enable falls. The timer alone
let bias_ready rise 146 ns before the end of a supply ramp, with references 17 % low at tt and 30 %
at ff. A ramp detector (CR, MC, MK) now holds the timer while vdd rises.
Shown by `signoff sim /tmp/lavets/bias.toml bias_start` at tt, ss_1v62_m40C and ff_1v98_85C:
vxcm_rout_kohm 8.0 / 8.7 / 7.2, vcm_rout_kohm 12.6 / 13.7 / 11.2, ref_error_ready_ramp_pct under 0.03.
