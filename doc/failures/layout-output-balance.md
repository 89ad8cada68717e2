# Outputs of unequal capacitance

After the OTA's rows were drawn in mirror order (60761c9), the extracted core still gave 287.6 fF on
out_p and 348.7 fF on out_n (`signoff extract signoff/lavets_core.toml lavets_core` and
`tclsh tools/coupling.tcl`). Every spine of the outputs stood on the left, so the n half's tracks crossed
the p half to reach it; the channels took their tracks in the order of first use, so the p half's nets
got the far tracks; out_p and out_n took 31.9 fF from each other where their tracks and lines ran side
by side; and the OTA's and CMFB's rows stood at the left edge, far from the right field.

out_n's spine now stands on the right, nearest the devices, as out_p's does on the left; every row is
centred between the fields; each n net's track follows its p net's; the outputs have vss tracks on
either side in every channel; and the bank's right-hand columns take their mirror columns' slots. On
b16e566 the same extraction gave 264.6 and 253.5 fF, and on 6d33561 237.9 and 233.2 fF. The 4.7 fF that
remain are spread over many nets, the largest share about 1 fF from the groups' input series nodes.
