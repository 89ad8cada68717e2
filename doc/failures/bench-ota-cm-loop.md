# OTA common-mode sweep held by an oscillating loop

The ota_cm bench holds the OTA's outputs with a bench source on cmfb. It had a gain of 20
from the output common mode, clamped to 0.3 V about vbref. At ss_1v62_m40C cmfb jumped
between the clamps (0.55 and 1.16 V) every few hundred ns, the output common mode moved
between 0.68 and 0.98 V, and the folded nodes swung with it, so the pair read a margin of
-79 mV that the circuit never sees. The outputs integrate the sinks' current into their
0.5 pF loads, and a gain of 20 puts the loop's crossing near 2 GHz, far above the OTA's
other poles.

Fix: the source has the switched-capacitor CMFB's static transfer, unity from output common
mode to cmfb, with no clamp, and the bench fails if the output common mode leaves vcm by
more than 50 mV. `signoff sim signoff/lavets.toml ota_cm --corner ss_1v62_m40C --schematic`
then held the output common mode at 0.772 V (vcm 0.805 V) over the whole sweep and printed
a pair margin of 609.5 mV and a tail margin of 289.7 mV.
