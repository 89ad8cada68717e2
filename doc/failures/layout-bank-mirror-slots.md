# Bank columns without a slot for their own net

The bank's right-hand columns take their bottom-plate slots from their mirror columns, p and n
exchanged. With the planted fault tests/faults/ci_unit_missing.patch applied, the map is no longer
point-symmetric, and a column whose mirror lacked one of its nets drew that net's line at slot -1, into
its neighbours: `signoff run signoff/lavets_core.toml --only drc,lvs` on the patched tree of fdb94b1
failed LVS with 26 MIM units in the layout against 14 in the schematic, though schematic and layout
differed in no unit. A mirror column now adds a slot for every net of its own (6e6ad6f), and the same
run on the patched tree passed DRC and LVS.
