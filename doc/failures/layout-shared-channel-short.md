# Two rows' stubs meeting in a shared channel

To save a channel, the sampler's p-channel bottom-plate switches and the flipped n-channel ones below
them were given one channel between them. Both rows reached it on metal2, one from above and one from
below, and where two stubs stood at the same x they met: `signoff run signoff/lavets_core.toml --only
drc,lvs,pex` on the working tree after ac00758 reported the ports vin_p and out_p shorted, met2.2 at 76
places in Magic and via2.2 at 3. The upper row now reaches a shared channel on metal4 (0127f2f), and the
same run passed DRC and LVS.

A ring gap of 0.8 um in place of 1.0 um then put the last device's metal4 stub 0.03 um from its ring
tie's (met4.2, 41 places in Magic, working tree after 5eb6789), so the gap stays at 1.0 um.
