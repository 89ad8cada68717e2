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

## The common-mode loop at the hot, low-supply crossings

With that loop the model bench failed at the crossings ss_1v62_85C and ff_1v62_85C (`signoff sim
signoff/crossings.toml model`, revision 054ba5b, leaves extracted). The OTA's fitted gain was 42.2
and 25.0 dB and its swing 9.6 V at ff_1v62_85C, so the model missed 1 % agreement there (2.13 %),
although the OTA's own loop bench read more than 48 dB of p1 loop gain at both. The sinks balance
at a cmfb some tens of mV from vbref at those corners (21 mV below it at ff_1v62_85C in ota_loop's
running transient on revision a3d30e6), and the loop's gain of 0.05 turned that into several
hundred mV of output common-mode error, so the staircase ran with the outputs near a rail.

Fix: the bench source has the switched-capacitor CMFB's unity transfer from output common mode
to cmfb and adds an integral of the error from 300 ns on, with a 20 ns time constant, so the
outputs sit at vcm at every level. A hand run of the staircase at ss_1v62_85C held the output
common mode at 0.805 V (vcm 0.805 V) over both halves. `signoff sim signoff/crossings.toml model
--corner tt,ss_1v62_85C,ff_1v62_85C -j 3` (leaves extracted, revision a3d30e6 with the bench
change) then fitted 68.44, 66.38 and 64.63 dB and printed a step error of 0.0792, 0.0477 and
0.0587 %.
