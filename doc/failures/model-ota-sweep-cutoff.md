# OTA transfer sweep settles with the OTA cut off

The first DC sweep of the OTA for the channel model (benches/model_ota.spice) held the output
common mode with an unclamped bench source, `Ecmfb cmfb vbref vol='20*(ocm - vcm)'`, and
swept the forcing voltage from -0.9 V to 0.9 V. Run by hand it gave a gain of 1476, but inside
`signoff sim signoff/lavets.toml model --corner tt` every point read vod = 0, with vbref at
2.02 V and cmfb at -0.64 V. The flow's .spiceinit sets `ngbehavior=hsa`, and under it the
operating point settles with the CMFB input far below ground, where the OTA's sinks are off
and the output common mode no longer answers the bench loop. A .nodeset on vbref had no
effect under that setting. The bench source now takes vbref as an input without loading it
and clamps its swing to 0.2 V about vbref, and each half of the curve is swept out from zero,
because a sweep that starts in saturation falls into the same state. The operating point then
matches the transient's vbref (0.8597 V) and the gain at tt is 2027. Under `ngbehavior=hsa`
every point of the sweep needs gmin stepping (about 0.3 s a point), so the sweep is 50 mV
steps up to 1 V. Decks run by hand must carry the flow's .spiceinit to see either effect.
