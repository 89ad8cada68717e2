# Output common mode off at the end of reset

During reset the outputs are tied to vcm and cmfb to vbref, so the OTA's common-mode current
imbalance at cmfb = vbref flows into vcm (about 13.7 kohm). iref_p comes from MO2 in the bias,
whose drain is the OTA's iref_p node: 0.16 V at ss_1v62_m40C, where MO2 runs near triode and gives
5.8 uA against 6.6 uA in the vbref diode. The sinks then take about 6 uA more than the sources
give, the outputs sit about 65 mV under vcm at the end of reset and recover over a few periods
after ready. wake cm_error_mv at tt / ss_1v62_m40C / ff_1v98_85C: 9.8 / 64.8 / 6.7.

Attempt 1, not kept: a replica of MO2 and of the OTA's PMOS reference (same drain voltage) fed
the vbref diode through a cascode, 7.5 % over one OTA source unit. In a scratch deck of bias and
OTA with the outputs held at vcm the imbalance fell from -0.02 / 6.07 / -0.94 uA to
-0.22 / -0.19 / 1.05 uA, but `signoff sim` of wake gave 10.0 / 33.7 / 17.2 mV. With the reset
balance fixed, two other causes show: at ss the outputs still come down from above through
vcm's 13.7 kohm during reset, worst after the 50 ns enable-low pulse, and at ff the CMFB's own
steady state sits about 25 mV under vcm, so the common mode steps by that much when reset is
released. The bias was returned to the previous version, which meets the row at tt and ff.
The next attempt has to remove the CMFB's steady-state offset and settle vcm within reset.
