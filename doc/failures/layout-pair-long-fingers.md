# Input pair fingers too far from their tap

The extracted netlist holds one device for every finger, and with the pair in four segments
a side of six fingers the three leaves held 207 transistors, where the schematics hold 92.
Each transistor run of the channel spends most of its time in the device equations, so
the fingers were made longer: the pair at two fingers a segment (30 um each), the tail,
the mirrors and the cascodes at two, and the sampler's grouped switches at two or one.
Magic's full DRC of lavets_core then reported four LU.3 errors (P-diffusion more than
15 um from an N-tap) in the middle of the pair's 30 um fingers, whose n-well ring taps
only above and below the row.

Fix: three fingers of 20 um a segment, so no point of the pair's diffusion lies more than
15 um from the ring. `signoff run signoff/lavets_core.toml --only drc,lvs,pex` then passed,
with an area of 56103 um2 against 50802 um2, and the leaves hold 135 transistors.
