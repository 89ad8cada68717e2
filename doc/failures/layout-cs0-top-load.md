# Cs0 top-plate load over 10 fF

With the bank's first routing (b048cb9), the extracted core (`signoff extract
signoff/lavets_core.toml lavets_core`, then `tclsh tools/coupling.tcl` on build/extracted/lavets_core.spice)
gave 17.3 fF on the Cs0 top plate of the p half and 15.9 fF on the n half, against a limit of 10 fF.
Most of it was the metal5 shield over the Cs0 units and their lines (about 6.5 fF: 10.5 fF with the
shield taken off), metal2 stubs about 6 um long beside the vxcm and summing-node stubs of the same
switches (1.7 fF to vxcm), and 1 um spacing to the neighbouring top-plate lines.

The shield now leaves the Cs0 units and their lines open, a flipped row aligns its switches at the top
so that their stubs into the channel are short, the groups' series nodes are joined in the row rather
than on tracks, the Cs0 tracks sit next to their switches, and the Cs0 lines keep 3 um from their
neighbours. The same extraction gave 9.96 and 9.70 fF on 39afbf3 and 9.82 and 9.56 fF on 6d33561.
