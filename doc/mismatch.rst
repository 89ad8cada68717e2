Lavets mismatch runs
====================

The reset of the channel no longer rests on matched currents. While reset is
asserted the OTA's output branches are parted from the outputs and tied to
the sinks' gate node, so the sinks settle where they balance the sources and
no OTA current reaches vcm. The output offset is set by the OTA's own
mismatch, whose largest share came from the sinks. Every figure below is
from the kit's mismatch models with fixed seeds. The draws of revision
054ba5b simulate the sampler, OTA and CMFB from their extracted layouts, as
signoff/lavets.toml does, and the earlier draws named below the schematics.

1 Wake common mode
------------------

The locked wake rows have no samples, so sweeps/mismatch.toml (in signoff/
when the runs below were made) includes
signoff/lavets.toml and adds two unlocked rows with ten samples at
ss_1v62_m40C on wake.ready_ns (1000 ns max) and wake.cm_error_mv (10 mV
max). The draw below is the first command of `make mismatch`, run on
revision 5471667 (the circuits and decks of 23379c5, wake deck at a 0.25 ns
largest step) on eight cores:

    signoff sim signoff/mismatch.toml wake --corner ss_1v62_m40C --samples 10 --seed 7 -j 8 --out build/signoff/mismatch.wake

Each sample is the worst of the bench's three enable timings, and
cm_final_mv is the settled output common mode less vcm. The table below gives
every sample, and the first line is the run without mismatch.

==============  =========  ==============  ============  ============
Sample          ready_ns   bias_ready_ns   cm_error_mv   cm_final_mv
==============  =========  ==============  ============  ============
none (nominal)  701.3      208.9           5.91          -16.96
70001           701.4      207.1           6.48          -21.02
70002           650.4      195.6           5.18          -11.27
70003           699.3      199.5           5.71          -21.30
70004           701.4      209.0           6.25          -17.67
70005           701.3      215.2           5.49          -9.30
70006           701.3      222.5           5.55          -13.92
70007           701.4      206.9           7.99          -25.54
70008           701.3      207.9           5.86          -19.32
70009           701.3      212.8           6.33          -20.32
70010           701.4      206.6           6.39          -19.86
==============  =========  ==============  ============  ============

Every sample met both rows. The settled common mode moved over 16.2 mV
between samples, as the sinks' balance point moved against vbref, while the
error after ready stayed between 5.18 and 7.99 mV. The same draw on
revision 054ba5b, before the OTA's larger sinks, the clock generator's new
gap loop and the longer fingers, gave errors of 3.63 to 6.95 mV and
settled values over 30.5 mV. An earlier draw on the same seed, with the
schematics and before the input pair's n-well was tied to vdd, gave errors
of 0.22 to 2.82 mV and settled values over 13.6 mV.

1.1 Fast corner
...............

`make mismatch` now also draws ten wake samples at ff_1v98_85C, where the
walk of the output common mode after reset was largest, and
sweeps/mismatch.toml holds its two rows at both corners. The ten samples at
ss_1v62_m40C above were drawn before the clock generator held phase 2 off
in reset and before the wake cases moved to the edges of the input range,
and have not been drawn again since.

Two samples at the fast corner were drawn on revision e440358 (phase 2 held
off in reset, cases at the edges of the input range, leaves extracted):

    signoff sim sweeps/mismatch.toml wake --corner ff_1v98_85C --samples 2 --seed 7 -j 2

The table below gives them beside the run without mismatch, which repeated
the nominal figures of the wake row.

==============  =========  ============  ============
Sample          ready_ns   cm_error_mv   cm_final_mv
==============  =========  ============  ============
none (nominal)  601.0      4.82          -12.69
70001           601.0      3.17          -6.48
70002           601.1      2.50          -8.00
==============  =========  ============  ============

The whole draw of ten at ff_1v98_85C (the same command with --samples 10
-j 10, on revision dd813eb) was run beside other simulations, fourteen runs
on 8 cores. Every run was stopped by signoff's 30-minute limit in its third
case and gave no figure (doc/failures/long-runs-time-out.md). The wake
bench now has 60 minutes a run, and the draw has not been repeated.

1.2 Settling hold
.................

On the four-speed bank and the redrawn core, before the sequencer's
settling hold, the wake deck was drawn at ss_1v62_m40C on samples 1 to 8
(no seed given) on revision 858e454, leaves extracted:

    signoff sim sweeps/mismatch.toml wake --corner ss_1v62_m40C --samples 8 -j 8

The table gives each sample's cm_error_mv, the worst of the three cases,
and the row wake_after_common_mode_mismatch of signoff/lavets.toml
(enable-after case alone, bench wake_after on the deck of wake_phase) on the same eight samples
and revision. The run without mismatch gave 8.03 and 4.44 mV.

======  ==========  =========================
Sample  wake, mV    enable-after case, mV
======  ==========  =========================
1       7.87        4.53
2       8.26        4.87
3       5.79        2.42
4       6.43        2.77
5       8.38        4.76
6       8.63        4.95
7       6.35        2.86
8       5.90        2.60
======  ==========  =========================

Every sample met the 10 mV limit, and the largest error of each lay in the
first or second sample after the release of reset. After ready was moved
two periods past the release (revision d968875, leaves extracted), the
enable-after case gave 0.89 to 2.73 mV on the seed-7 samples 70001 to
70008 (`signoff sim signoff/lavets.toml wake_phase --corner ss_1v62_m40C
--samples 8 --seed 7 -j 8`) and 1.20 to 2.12 mV on samples 1 to 8 with
enable at 170.5 ns (the same with `--at enable_rise=170.5n --at
input_cm=0.71`). The row itself, on samples 1 to 8, gave 1.73, 1.57,
1.08, 1.12, 1.83, 1.92, 1.05 and 1.04 mV in `.ci/run` on a clean clone of
revision 04d66db. The ten samples at each corner of `make mismatch` were
not drawn on this circuit.

2 Output offset
---------------

2.1 Where the sigma comes from
..............................

The output offset equals the OTA's input offset, because the averager's gain
from the summing node to the output is one. Each device's threshold sigma is
the kit's coefficient (sw_mm_vth0) over the square root of W L, and the
difference of a pair is that times the square root of 2. A current source's
share is referred to the input by its gm over the input pair's gm. The gm
values were read at the end of a 1 us transient of benches/core_fixture.spice
at tt (a scratch deck, not committed), before and after the change. The table
below gives each share in mV, one sigma, input-referred.

=========================  =============  ===========  =====  =====  ===========  =====  =====
Devices                    Model          Before W/L   gm     Share  After W/L    gm     Share
                                          (um)         ratio  (mV)   (um)         ratio  (mV)
=========================  =============  ===========  =====  =====  ===========  =====  =====
input pair MInP, MInN      pfet_01v8_lvt  120 / 0.8    1.00   1.57   240 / 0.8    1.00   1.11
sinks MSinkP, MSinkN       nfet_01v8      14 / 1       1.49   1.89   14 / 2       0.92   0.83
sources MTopP, MTopN       pfet_01v8      32 / 1       0.87   1.28   32 / 1       0.78   1.14
root sum of squares                                           2.77                       1.80
=========================  =============  ===========  =====  =====  ===========  =====  =====

The sinks were the largest share. A current source's share scales with
1/L at a fixed current, since its gm grows with the square root of W/L while
its threshold sigma falls with the square root of W L, so the sinks went to
L = 2 (their replica MRefN in the OTA and MREF in the bias with them). The
input pair doubled in width, which halves its area term. The charge that the
CMFB's switches inject is common mode and adds no differential offset. At
the 1/16 speed of the offset bench one Cs unit is switched, and the charge of
its top-plate switches (1 and 2 um wide at L = 0.15) differs between the
halves by about 10 aC sigma, about 0.2 mV over 50 fF. The reset switches'
charge is a one-off step that decays before the settle fit's final value.

2.2 Draws
.........

The offset row (offset.output_mv, 3 sigma of 30 samples within 15 mV) was run
on a second fixed seed, the second command of `make mismatch`, on revision
5471667 with the leaves extracted, on eight cores:

    signoff sim signoff/lavets.toml offset --corner tt --samples 30 --seed 7 -j 8 --out build/signoff/mismatch.offset

CI's draw (`signoff run`, no seed given) is that of the clean-clone run of
`.ci/run` on revision 23379c5, on the same netlists and deck. The table
gives both draws and the earlier ones, in mV.

================================  ========  =====  =====  ===============  ===============
Draw                              Samples   Mean   Sigma  3-sigma range    Lowest, highest
================================  ========  =====  =====  ===============  ===============
CI's draw, 23379c5, extracted     30        -0.92  2.69   -8.97 to 7.14    -6.85, 5.32
seed 7, 5471667, extracted        30        -0.47  2.97   -9.39 to 8.46    -7.31, 5.92
CI's draw, 53d59f0, extracted     30        -1.03  3.22   -10.70 to 8.63   -7.02, 6.92
seed 7, 054ba5b, extracted        30        -0.57  2.76   -8.85 to 7.71    -6.06, 3.72
CI's draw, abb3731, extracted     30        -0.53  3.03   -9.63 to 8.57
CI's draw, 44afa8c, extracted     30        -1.03  2.50   -8.52 to 6.47    -4.86, 5.69
seed 7, schematics, before        28         0.36  2.02   -5.7 to 6.4      -4.7, 5.0
================================  ========  =====  =====  ===============  ===============

The row holds on both draws of the present circuit, with the 3-sigma range
at 60 % and 63 % of the 15 mV limit. Both sigmas are above the 2.2 mV
budget, and the offset sigma stays open in signoff/pending. Section 2.3
gives where it comes from. The earlier seed-7 draw had 28 of its 30
samples when its run was stopped, and its figures are from those 28.

2.3 Offset gain of the switched top plate
.........................................

The extracted draws have a larger sigma than the count of section 2.1
because the OTA's offset reaches the output with a gain of about 1.8 at
the 1/16 speed, not one. The top plate of the switched Cs unit (top_p,
top_n) is moved between vxcm in p1 and the summing node, at vxcm plus the
offset, in p2. Its load to vss (37.7 fF of the 43.4 fF on top_p, mostly
metal4 shielding along its track) is switched with it, so the charge that
reaches Ci each period is (Cs + 43 fF) times the offset instead of Cs
times the offset, with Cs one 50 fF unit.

The shares were measured by shifting the gates of the p-side devices of
each group by 5 mV in the offset bench at tt without mismatch (scratch
copies of the composed deck, not committed), so that the change of the
fitted output offset over 5 mV is the gain from that group's threshold
to the output. Each share is that gain times the kit's threshold sigma of
the device (sw_mm_vth0 over the square root of W L) times the square root
of 2. The schematic runs are from
`signoff sim signoff/lavets.toml offset --corner tt --schematic --samples 0`
and the extracted ones from the same command without `--schematic`, both
with the input pair's n-well on vdd (revision fefe2af). The table below
gives the gains and the shares in mV, one sigma.

==========================  ================  ==========  =========  =========  =========
Devices                     W / L, um         Gain,       Share,     Gain,      Share,
                                              schematic   schematic  extracted  extracted
==========================  ================  ==========  =========  =========  =========
input pair MInP, MInN       240 / 0.8         0.963       1.07       1.75       1.94
sources MTopP, MTopN        32 / 1            0.724       1.06       1.34       1.96
sinks MSinkP, MSinkN        14 / 2            0.844       0.76       1.56       1.40
top-plate switch MTopS*     2 / 0.15          0.081       0.70       0.006      0.05
n-cascodes MCasN*           16 / 1            0.038       0.05
p-cascodes MCasP*           16 / 0.5          0.008       0.02
CMFB bottom and top         0.42 / 0.15       0.000       0.00
switches (MP1Bot, MP2Bot,
MP1Top)
root sum of squares                                       1.83                  3.09
==========================  ================  ==========  =========  =========  =========

The extracted count, 3.09 mV, agrees with the draws. A draw of the 30
samples of the row on the extracted sampler, OTA and CMFB with the pair's
n-well on vdd,

    signoff sim signoff/lavets.toml offset --corner tt --samples 30 -j 3 --out build/scratch/offset30

gave a mean of -1.05 mV, a sigma of 3.22 mV and a 3-sigma range of -10.71
to 8.61 mV (samples from -7.04 to 6.86 mV), so the row is met and the
sigma stays over the 2.2 mV budget. The mean is the extracted layout's own
offset (-1.06 mV without mismatch).

The largest shares are the input pair and the sources, about equal, and
the switched top plate's load multiplies all three OTA shares. No change
was made, because none is cheap. The sources' share falls as 1/L at a
fixed current, but a longer MTop moves the mirror ratio against MTail and
MRefP on the same bias_p, and the pair is already 240 um wide. Taking the
shielding off the top_p and top_n tracks in the array, or moving it to the
summing-node side, would lower that gain, and is the first place to look.
With the gain at one the count gives 1.8 mV.

2.4 Later changes
.................

Four later changes moved the offset. The draws below are all CI's draw
of the row (`signoff sim signoff/lavets.toml offset --corner tt --samples
30`, no seed given, leaves extracted), in mV. A change of the extracted
device list changes the draw, so only the last three lines are paired
draws of the same devices.

========  ==============================================  =====  =====  ===============
Revision  Change                                          Mean   Sigma  3-sigma range
========  ==============================================  =====  =====  ===============
53d59f0   as in section 2.2                               -1.03  3.22   -10.70 to 8.63
5b5515d   longer fingers, deck ended 8 periods after      -2.03  3.40   -12.23 to 8.17
          reset (doc/ci_budget.rst)
bdfe880   sinks W 42, L 3 with their replicas             -1.42  3.00   -10.42 to 7.58
          (doc/failures/ota-gain-hot.md)
ee4a2b7   Cs0 top plates one track from their shields     -0.97  2.68   -9.01 to 7.06
          (doc/layout.rst)
23379c5   deck from a 300 ns release over six periods,    -0.92  2.69   -8.97 to 7.14
          `.ci/run` (doc/ci_budget.rst)
========  ==============================================  =====  =====  ===============

The sinks' share falls with their larger area, by the count of section
2.1 from 1.40 to about 0.93 mV at the gain of section 2.3. Spacing the
shields took the vss load of top_p from 38.0 to 25.0 fF, so the gain of
section 2.3 falls from about 1 + 41/50 to about 1 + 28/50, and the paired
draw fell by 11 %. The sigma stays over the 2.2 mV budget. The remaining
shares are the input pair and the sources at that gain, and the next
steps would be a longer MTop (with MTail and MRefP on the same bias_p) or
an offset-compensated integrator, neither of which was tried.


2.5 Redrawn core
................

The core was redrawn around the four-speed bank, and its Cs0 top plates
carry 9.8 and 9.6 fF in place of 31 fF (doc/layout.rst section 4), which
takes the gain of section 2.3 from about 1 + 28/50 to about 1 + 10/56. The
OTA's sources and sinks are now in ABBA blocks with dummy pair segments.
The seed-7 draw of `make mismatch` (`signoff sim signoff/lavets.toml
offset --corner tt --samples 30 --seed 7 -j 2`, revision f2a74fb, leaves
extracted) gave a mean of -0.11 mV and a sigma of 2.05 mV, a 3-sigma range
of -6.27 to 6.04 mV, against 2.97 mV on the earlier core. CI's draw of the
row (`.ci/run` on a clean clone of revision 755067e) gave a mean of -0.20
mV and a sigma of 1.96 mV, -6.07 to 5.67 mV, against 2.54 mV on revision
b747d0d. Both draws are under the 2.2 mV budget. The device list
changed, so the draw is not paired with the earlier one. The ten wake
samples at each corner of `make mismatch` were not rerun on this core.
