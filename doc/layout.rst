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

The OTA's input pair is split into four segments a side of three 20 um
fingers each, interdigitated ABBA ABBA, so that both halves share one centroid, in
a row of its own whose n-well ring is tied to vdd. The body effect lifts
the tail, which keeps the pair out of triode at ff_1v98_85C
(doc/failures/ota-gain-hot.md). The CMFB's four sense units and four
refresh units lie in one row between two dummies, refresh units outside
and sense units inside, each pair of units placed
symmetrically about the centre of the row.

Devices sit in rows, one guard ring to a row, tied to the row's body net.
Gates and drains are carried up on metal2 stubs to metal3 tracks in the
channel above the row, sources and the ring down to the channel below. Each
track runs sideways to the metal2 spine of its net. The spines sit at the
same x in all three leaves, so in the core every net is one metal2 line
through them, and the core's ports are labelled on these lines.

.. image:: lavets_core.png
   :width: 60 %

The image above was made by `make plot` (layout/plot_core.py through
KLayout) from the GDS that `make layout` writes.

2 Size
------

The table below gives the bounding boxes of the cells in the GDS written by
`make layout` on revision ee4a2b7, whose layout script is unchanged at
b747d0d. The core's area is the figure lavets_core.area_um2 that the
`.ci/run` of b747d0d printed (58588.3 um2).

==============  ==========  ===========  ==========
Cell            Width, um   Height, um   Area, um2
==============  ==========  ===========  ==========
lavets_sampler  142.7       188.9        26955
lavets_ota      142.7       160.7        22933
lavets_cmfb     142.7        56.4         8043
lavets_core     142.7       410.6        58588
==============  ==========  ===========  ==========

About 57 um of the width is the two spine fields, which carry one metal2
line for each net of the core.

Magic extracts one transistor for every finger, and each transistor run of
the channel spends most of its time in the device equations. The fingers
are therefore long, up to the 15 um that rule LU.3 allows between a
diffusion and its tap, and the core extracts to 137 transistors
(`signoff extract signoff/lavets_core.toml lavets_core` on b747d0d, 207
with the shorter fingers of revision cc85c80). When the fingers were
lengthened, a 2.5 us step deck at tt took 56.9 s of analysis time against
70.0 s on revision 5b5515d (doc/failures/layout-pair-long-fingers.md).

3 Capacitor array
-----------------

The sampler holds both halves' 15 Ci units, their Cs0 unit and their four
switchable Cs units in one array of 5 x 5 um cap_mim_m3_1 units, 8 columns
by 5 rows, inside a ring of 30 dummies. Each unit is placed at a pitch of
8.1 um. The map below lists the units by row (I and i are Ci, S and s are
Cs0, G and g the switchable Cs units, of the p and n halves, D a dummy).

::

    D D D D D D D D D D
    D I i I i I i I i D
    D i G I g G i g I D
    D I i i S s I I i D
    D I g i G g I G i D
    D i I i I i I i I D
    D D D D D D D D D D

The switchable units and the paired Ci units are point-symmetric about the
array centre. Cs0 of the two halves takes the two centre positions, and
the odd Ci unit of each half sits in the centre row, which leaves each
half's Ci centroid 0.03 pitch off the centre. A dummy's top plate is
shorted to its own bottom plate and both are tied to vss.

4 Summing nodes and top plates
------------------------------

Top plates are strapped up to metal4 tracks in the channel above their row
and bottom plates down to metal3 tracks in the channel below it, so no top
plate strap runs over another unit's bottom plate. The summing nodes, the
Cs top plates and the CMFB node have their spines on the right of the core
between vss spines, and every other net on the left, so no track of a
phase, bottom plate or input ever crosses them. In each channel such a
track lies between two vss tracks. The top-plate switches have a row of
their own, whose drains and sources share a channel with vxcm and vss only
and whose gates go up to a channel of phases only.

The Cs0 top plates (top_p, top_n) keep an empty track between them and
their vss shields, in every channel and in the spine field. Their load to
vss is moved from vxcm to the summing node every period, so at the 1/16
speed it adds to Cs in the path of the OTA's offset (doc/mismatch.rst).
With the shields one track away it fell from 38.0 to 25.0 fF on top_p,
while the coupling from moving nets stayed the same, and the core grew by
3.2 um in width and 6.4 um in height.

The table below gives the extracted capacitance of each summing node and
Cs top plate (the whole net, wiring and devices' diffusion included, not
the MIM units themselves) and its coupling from switched nets, in fF. The
netlist is the one that `signoff extract signoff/lavets_core.toml` wrote
on revision ee4a2b7, and the same extraction on b747d0d gave the same
figures
(build/extracted/lavets_core.spice, capacitance only), and the figures are
those printed by `tclsh tools/coupling.tcl build/extracted/lavets_core.spice
sum_p sum_n xsampler_top_p xsampler_top_n xsampler_top_group_p
xsampler_top_group_n`.

=================  ======  ======  =========  =======  ========  ======  ===========
Net                Total   vss     Own        Phases   Bottom    Inputs  Other half
                                   plates              plates
=================  ======  ======  =========  =======  ========  ======  ===========
sum_p              226.3   141.9   40.95      0.90     1.15      0.003   4.34
sum_n              223.4   137.9   41.12      0.86     0.88      0.000   4.72
top_p (Cs0)         31.2    25.0    2.71      0.11     0.01      0.000   0.85
top_n (Cs0)         30.8    24.8    2.71      0.13     0.20      0.000   0.64
top_group_p         80.8    55.8   10.86      0.54     0.22      0.000   8.03
top_group_n         80.1    54.7   10.86      0.44     0.25      0.000   7.95
=================  ======  ======  =========  =======  ========  ======  ===========

The column Own plates is the coupling to the same units' bottom plates
outside the MIM area (out_p for sum_p), about 2.7 fF a unit, which adds to
every unit alike and leaves the ratio Cs/(Cs+Ci) unchanged. Phases sums
p1, p2, their gated, early and inverted copies, hold and reset. Bottom
plates sums the bottom plates of the other units (bottom_group_n into
sum_p is 0.59, held at vcm in slow mode). Other half sums the summing node,
top plates and output of the other half. The largest single coupling into
a summing node from a moving net is out_n into sum_p (1.53 fF), which acts
as a Ci of opposite sign, about 0.2 % of Ci. The largest into a Cs0 top
plate from a switched net other than its own bottom plate is out_n into
top_p (0.21 fF) and bottom_p into top_n (0.20 fF), each about 0.4 % of a
unit.

The vss load of each summing node (about 138 fF) comes mostly from the
shield tracks along its metal4 tracks in the array, and about 38 fF more
lies between the input pair's gate wiring and its own tail and drain. Both
are in parallel with the input pair's gate capacitance and are not
signal-dependent. The largest coupling between the halves, top_group_p to
top_group_n (6.5 fF), joins two nets that are held at vxcm in slow mode.

The sinks' gate node of the OTA (cmg) is kept with these nets too. Beside
the reset_b spine it took 7.3 fF from reset_b against 2.1 fF from reset,
which stepped the output common mode by about 18 mV when reset was released
(doc/failures/wake-reset-common-mode.md). Between vss lines it took 1.23 fF
from reset_b and 1.42 fF from reset when it was moved there. With the wider
sinks of revision bdfe880 it takes 1.95 fF from reset_b and 2.68 fF from
reset, of 74.9 fF in all (`signoff extract signoff/lavets.toml lavets_ota`
and tools/coupling.tcl on b747d0d), and the wake bench's common-mode error
stays under 5 mV at the three corners.

5 Sign-off
----------

`.ci/run` runs `signoff run signoff/lavets_core.toml` whole. On a clean
clone of revision b747d0d it printed the results below, with the layout of
revision ee4a2b7.

==================  ==============================================  ==============================
Check               Scope                                           Result
==================  ==============================================  ==============================
drc                 Magic's full rules and the kit's KLayout deck   zero errors
lvs                 whole core against its schematic                match
pex                 capacitance only                                written
coefficient_slow    step_slow on the whole extracted core           0.062494, 0.062453, 0.062478
                                                                    at tt, ss_1v62_m40C,
                                                                    ff_1v98_85C
faults              layout_via, ci_unit_missing                     caught by lvs and by
                                                                    coefficient_slow
==================  ==============================================  ==============================

Antenna and density rules are not run. The configuration took 44.1
minutes of wall time and 91.1 CPU minutes beside the channel's
(doc/ci_budget.rst section 5).

The planted fault tests/faults/layout_via.patch leaves out the via1 that
ties the enable inverter's VPWR rail to vdd, and LVS reports the extra
well net. tests/faults/ci_unit_missing.patch leaves one Ci unit out of
each half in schematic and layout alike, so LVS matches and
coefficient_slow must catch it (doc/model.rst).

The three leaves are also extracted on their own by `signoff extract
signoff/lavets.toml lavets_sampler lavets_ota lavets_cmfb`, and each
matched its schematic. They now stand in every row of the channel's
configuration extracted, and the sampler's estimated wire loads (CwSumP,
CwSumN, CwOutP, CwOutN) are removed from its schematic. On the circuit
before the OTA's reset cut and the CMFB's refresh change (the layout's
first revision), `signoff sim signoff/lavets.toml ota_loop --corner tt`
with the extracted leaves printed phase_margin_deg_p1 84.48 (83.4 on the
schematic), and `signoff sim signoff/lavets.toml step_fast --corner tt`
printed coefficient 0.25031 and dc_gain 0.99911 (0.2500 and 0.9990 on the
schematic). Every row of the channel now runs on the present leaves, and
the README gives their figures from the run of b747d0d.
