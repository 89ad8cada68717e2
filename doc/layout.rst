Lavets integrator core layout
=============================

1 Design
--------

The integrator core (lavets_core) is drawn by one Magic Tcl script,
layout/lavets_core.tcl, which `make layout` runs in batch and which writes
build/layout. It draws the sampler, the OTA and the CMFB as subcells and
stacks them in the core, sampler on top, so that the summing nodes run only
from the sampler to the OTA below it. Every transistor, MIM unit and poly
resistor comes from Magic's own sky130 generators, each size drawn once as
a cell. The enable inverter of the OTA is the kit's sky130_fd_sc_hd__inv_1
with a tap cell beside it.

Devices sit in rows, each type in a guard ring of its own. Gates go up on
metal2 stubs to metal3 tracks in the channel above the row, and drains,
sources and the ring down to the channel below, so no gate track shares a
channel with a quiet net. A row whose channel terminals are all quiet (the
top-plate switches), or which shares its channel with the row above (the
sampler's n-channel bottom-plate switches, the OTA's sinks, the CMFB's
switches), is flipped, with its gates below and its drains and sources
above. A row that shares its lower channel with a flipped row reaches it
on metal4, so that the two rows' stubs never meet.

Each track runs sideways to the metal2 spine of its net. The summing nodes,
the CMFB node, the sinks' gate node (cmg) and the CMFB's refresh top plates
have their spines on the right, between vss spines, with out_n's spine
nearest the devices; every other net has its spine on the left, with
out_p's nearest the devices. The spines stand at the same x in all three
leaves, so in the core every net is one metal2 line through them, and the
core's ports are labelled on these lines. A left spine slot is shared by
nets that never meet in one leaf (vin_p in the sampler, iref_p in the OTA,
vbref in the CMFB), and a net that lies in one channel alone (a top plate,
a series node of the role switches, the OTA's ota_top and ref nodes) has
no spine at all.

Every row is drawn one half, the shared devices, then the other half in
mirror order, and is centred between the two spine fields, so that the p
half's wiring to the left field mirrors the n half's to the right. In each
channel the n net's track follows its p net's, and out_p and out_n have
vss tracks on either side.

.. image:: lavets_core.png
   :width: 60 %

The image above was made by `make plot` (layout/plot_core.py through
KLayout) from the GDS that `make layout` writes on revision 6d33561.

2 Size
------

The table below gives the bounding boxes of the cells in the GDS that
`make layout` writes on revision 6d33561. The core's area is the figure
lavets_core.area_um2 of `signoff run signoff/lavets_core.toml --only
drc,lvs,pex -j 2` on the same revision, which includes the metal5 shield
drawn in the core beside the sampler.

==============  ==========  ===========  ==========
Cell            Width, um   Height, um   Area, um2
==============  ==========  ===========  ==========
lavets_sampler  125.5       129.0        16186
lavets_ota      126.1       103.8        13093
lavets_cmfb     126.8        38.9         4932
lavets_core     127.0       274.0        34784
==============  ==========  ===========  ==========

The left spine field holds 29 slots and the right one 10, both at 0.6 um
pitch, and the metal3 tracks lie at 0.7 um pitch (1.0 um on metal4).

Magic extracts one transistor for every finger, and each transistor of
the channel costs simulation time, so every switch has as few fingers as
rule LU.3 allows: one finger up to 15 um, two for the 16 um p-channel
switches of G4. The core extracts to 201 transistors, 70 MIM units (28 of
them dummies of the bank and 2 of the CMFB) and 2 poly resistors
(`signoff extract signoff/lavets_core.toml lavets_core` on 6d33561),
against 137 before the binary bank. The sampler's 90 switches take 98 of
them, and the OTA's split sources, sinks and tail and its two dummy
segments take 12 more than before.

3 Capacitor bank
----------------

The sampler holds both halves' 32 units in one bank of 5 x 5 um
cap_mim_m3_1 units, 4 rows by 8 columns, inside a ring of 28 dummies. The
map below lists the units by row (I and i are the fixed Ci, S and s Cs0, A
and a G1, B and b G2, C and c G4, of the p and n halves, D a dummy).

::

    D D D D D D D D D D
    D I i I C c i I i D
    D I C B S a b c i D
    D i c b A s B C I D
    D i I i c C I i I D
    D D D D D D D D D D

The groups are point-symmetric about the centre in the order of their
weight. Cs0 of the two halves takes two diagonal centre positions and G1
the other two, so each of these pairs has its centroid at the centre. G2,
G4 and the fixed Ci of each half are each point-symmetric on their own, so
every group of either half has its centroid at the centre.

Columns alternate in mirror image, so top plates face top plates across a
wide gap and bottom-plate strips face strips across a 0.5 um one. Each top
plate is strapped on metal4 to a vertical line in the gap beside it, one
line a run of units of one net in a column, and every line runs down out
of the bank to the channel under it. The runs nearest a column start
lowest, so no strap crosses another line. Each bottom plate takes a via at
one of nine slots along its upper edge to a metal2 line under its column,
one slot a net, and every such line runs up out of the bank to the
channel above it. The via and its metal3 tab sit inside the unit cell,
because Magic counts metal3 painted over a plate from the parent as
unrelated to its MIM (capm.11), and the rows stand at 6.8 um pitch so that
the tab keeps 1.34 um from the next unit's MIM. No bottom-plate wire runs
beside or under a top-plate wire, and no switched net crosses a top plate
or summing track anywhere in the sampler. The right-hand columns take the
slots of their mirror columns with p and n exchanged, so the p and n lines
meet the same neighbours.

A dummy's top plate is shorted to its bottom plate, both on vss, and it
carries a via4 to the shield.

4 Summing nodes and top plates
------------------------------

The top-plate switches stand in a flipped row under the bank, aligned at
the top of the row, with the two Cs0 halves' switches under the bank's
centre. The Cs0 top plates run straight down the centre gap, 3 um from
their neighbouring lines, to short tracks next to their switches; the
groups' top plates, the summing nodes and vxcm have tracks in the same
channel, which holds no other net, and the series nodes between the role
and phase switches are joined on metal2 above the row.

The table below gives the extracted capacitance of each summing node and
top plate (the whole net, wiring and devices' diffusion included, not the
MIM units themselves) and its coupling from other nets, in fF. The netlist
is the one that `signoff extract signoff/lavets_core.toml lavets_core`
wrote on revision 6d33561 (build/extracted/lavets_core.spice, capacitance
only), and the figures are sums of those printed by `tclsh
tools/coupling.tcl build/extracted/lavets_core.spice NET`.

==============  ======  =====  ======  ======  ========  ======  =====
Net             Total   vss    Own     Phases  Bottom    Inputs  Other
                               plates          plates            half
==============  ======  =====  ======  ======  ========  ======  =====
sum_p           177.3   74.6   22.21   1.28    0.07      0.000   31.1
sum_n           178.4   71.9   22.29   0.97    0.09      0.000   28.7
top_p (Cs0)       9.82   2.83   2.69   0.14    0.04      0.000    0.85
top_n (Cs0)       9.56   2.63   2.69   0.26    0.01      0.000    1.47
top_g1_p         15.3    6.57   2.73   0.21    0.34      0.000    1.89
top_g1_n         19.1    8.23   2.69   0.38    0.36      0.000    1.53
top_g2_p         37.5   12.1    5.43   0.29    0.53      0.000   10.5
top_g2_n         39.3   10.8    5.43   0.45    0.53      0.000   13.9
top_g4_p         66.3   23.4   10.91   0.45    0.95      0.000   23.6
top_g4_n         66.9   23.2   10.91   0.60    0.95      0.000   22.3
==============  ======  =====  ======  ======  ========  ======  =====

Own plates is the coupling to the same units' bottom plates outside the
MIM area (out_p for sum_p), about 2.7 fF a unit, which adds to every unit
alike and leaves the ratio Cs/(Cs+Ci) unchanged. Phases sums p1, p2, p1e,
p2e, their complements, reset, reset_b and the six role lines. Bottom
plates sums the other bottom plates and series nodes of the same half.
Other half sums every net of the other half. The rest of each total is to
the same half's quiet nets and the OTA's own nodes.

The Cs0 top plates carry 9.82 and 9.56 fF (7.13 and 6.87 fF without their
own plates), against 31.2 fF before. Their largest coupling from a switched
net is 0.13 fF from p1e into top_n. The largest into a summing node from a
switched net is p2e into sum_p (0.60 fF, from the switches' own wiring),
and from the other half's output out_n into sum_p (0.24 fF). The summing
nodes take 22.8 fF from each other, mostly where their lines and tracks run
side by side in the bank and its channel. That coupling and the group top
plates' coupling between halves (13.1 fF for G4) join nets that move
together or sit at the summing nodes, and add to the input pair's gate
capacitance like the vss load.

The sinks' gate node of the OTA (cmg) is kept with these nets, between vss
tracks, and takes 1.45 fF from reset and 0.66 fF from reset_b of 109.8 fF
in all (same extraction).

5 Outputs and the OTA
---------------------

The OTA's input pair is split into four segments a side of three 20 um
fingers each, interdigitated ABBA ABBA between two dummy segments of one
20 um finger, whose every terminal is on vdd (MDummyL and MDummyR, also in
xschem/lavets_ota.sch). The pair stands in its own n-well ring on vdd,
inside a p+ ring on vss. The folded cascode's current sources (MTopP and
MTopN, four 8 um segments each) stand in the row above, in two ABBA blocks
either side of the bias devices and the tail, and the sinks (MSinkP and
MSinkN, four 10.5 um segments each) in the row below, in two ABBA blocks
either side of the shared devices. The body effect lifts the tail, which
keeps the pair out of triode at ff_1v98_85C (doc/failures/ota-gain-hot.md).

The table below gives the outputs' extracted capacitance and their largest
couplings, in fF, from the same extraction of revision 6d33561, with each
net of one half set beside its mirror in the other.

========================  ======  ======
Coupling                  out_p   out_n
========================  ======  ======
Total                     237.9   233.2
vss                       127.4   126.0
Own summing node           22.2    22.3
The other output           12.8    12.8
Own G4 bottom plate        15.3    16.6
Own G2 bottom plate        11.5    12.8
Own G1 bottom plate         5.0     5.9
Own branch node (OTA)       2.8     3.3
Own input series nodes      3.6     1.0
========================  ======  ======

The outputs differ by 4.7 fF (2 %), spread over many nets, against 331.6
and 352.9 fF before. p2 couples 0.64 fF into out_p and 0.60 fF into out_n,
against 0.50 and 5.08 fF before.

6 Guard rings and shield
------------------------

Every guard ring carries metal1 over its whole length and is tied to its
net by a metal2 stub at each lower corner, so no ring hangs on one tie.
The pair's n-well lies 42.2 um below the lowest diffusion of the sampler,
with the OTA's current-source row between them.

A metal5 shield on vss covers the bank, the channel of top-plate and
summing-node tracks under it, the right spine field from the bank down to
the OTA's pair, and the pair's channel of summing-node tracks. It is tied
to vss through a via4 on each of the 28 dummy units. It leaves two
openings over the Cs0 units and their lines, because over them it would
add about 6.5 fF to each Cs0 top plate (doc/failures/layout-cs0-top-load.md).
In core coordinates, with the core's upper left corner at (-18.6, -0.51),
the openings span x = 35.97 to 49.00 um, y = -110.81 to -75.61 um, and
x = 53.00 to 65.33 um, y = -110.81 to -82.42 um. Chip wiring must keep out
of both openings on every metal, and doc/datasheet.rst section 7 states
this keep-out.

7 Sign-off
----------

`signoff run signoff/lavets_core.toml --only drc,lvs,pex -j 2` on revision
6d33561 printed the results below.

=====  ==============================================  ===================
Check  Scope                                           Result
=====  ==============================================  ===================
drc    Magic's full rules and the kit's KLayout deck   zero errors
lvs    whole core against its schematic                match
pex    capacitance only                                written
=====  ==============================================  ===================

Antenna and density rules are not run. Revision f9997b7 tidied the script
without changing the drawing, and its extraction gives the same figures. The schematic is the xschem
netlists of the sampler (from the merged bank), the OTA and the CMFB under
spice/lavets_core.spice. LVS merges parallel fingers, so the split sources,
sinks and tail match the schematic's single devices.

The planted fault tests/faults/layout_via.patch leaves out the via1 that
ties the enable inverter's VPWR rail to vdd. On a copy of revision 186af35
with it applied, the same run failed LVS on the extra well net.
tests/faults/ci_unit_missing.patch leaves one fixed Ci unit out of each
half (CIP_8 and CIN_8) in the schematic and two dummies in their places in
the bank's map. On a patched copy LVS matched, so coefficient_slow must
catch it (Ci of 14 units at 1/16).

`signoff sim signoff/lavets_core.toml step_slow --corner tt` on revision
6e6ad6f (same drawing of the bank and switches, before the shield over the
right field) printed the figures below. The extracted core and its
schematic agree within 0.2 %, and both miss coefficient_slow with a fit
residual of about 25 mV, so the miss lies in the merged circuit and bench
rather than in the layout. The patched copy of ci_unit_missing moved the
coefficient further from 1/16.

The table gives the bench's figures for each netlist.

=======================  ===========  ==================  ========  ==========
Netlist                  coefficient  coefficient_before  dc_gain   fit_rms_mv
=======================  ===========  ==================  ========  ==========
extracted core           0.077159     0.24981             0.99302   24.8
schematic                0.077309     0.24990             0.99326   24.8
extracted, fault         0.084872     0.26647             0.99290   25.9
=======================  ===========  ==================  ========  ==========
