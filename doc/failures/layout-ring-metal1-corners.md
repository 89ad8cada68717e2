# Guard-ring contacts meeting at the corners

The rings were first strapped in metal1 by the kit's `sky130::guard_ring` with a contact row along all
four sides (viagb, viagt, viagl and viagr at 100 %). `signoff run signoff/lavets_core.toml --only drc`
on the working tree before 39ef7c1 failed ct.2 (64 places in the KLayout deck) and mcon.2 (68 in Magic)
at every ring corner, where the side rows run into the top and bottom rows, and m1.1 (36 and 18) where
each side's metal1 stops 0.025 um short of the corner. The side rows now stop 0.5 um short of each
corner, and the script paints the metal1 strap itself, continuous around the ring. The same run passed
DRC on 39ef7c1.
