# Drain and source bars too close on one-finger switches

The CMFB's switches went to 0.42 um, whose contact strips are too short for a drain via near one end and a
source via near the other. The first version put both vias of a one-finger device at the middle of its
strips, but kept bars that overhung each via by 0.16 um, so the drain and source metal2 of every such
device lay 0.12 um apart. `signoff run signoff/lavets_core.toml --only drc,lvs` failed m2.2 (34 places in
the KLayout deck) and met2.2 (68 in Magic) while LVS matched. The via's metal1 and metal2 are now 0.26 um
wide across the strip and 0.32 and 0.36 um along it, and the bars end flush with them, which leaves
0.18 um. The same run then passed DRC.
