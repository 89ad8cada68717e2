# OTA loop gain collapses when hot

The ota_loop bench of `.ci/run` on revision 44afa8c (sampler, OTA and CMFB extracted) gave a p1
loop gain at 10 kHz of 58.8 dB at tt, 60.0 dB at ss_1v62_m40C and 28.7 dB at ff_1v98_85C, against
the 60 dB that the OTA is budgeted at every corner. `make crossings` on b42aae5 gave 22.5 to 41.0 dB
at the five crossings at 85 C and 58.2 to 61.7 dB at the cold ones. The phase margins held (87.3
degrees at ff_1v98_85C), and dc_gain_fast and dc_gain_slow at ff_1v98_85C were 0.9957 and 0.9951.

## Cause

There were two causes, one in the bench and one in the OTA.

The frozen-core fixture held the CMFB node through a 1 Gohm bleed whose source was trimmed by secant
steps on the output common mode. Frozen, the output common mode moves over 2000 times that source,
and at ff_1v98_85C the steps overshot between the two rails and stopped with both outputs at 1.557 V,
0.55 V above their running value, the p-cascodes in triode. The bench printed op_out_error_mv =
547.8 but only judged op_error_mv (summing nodes and CMFB node, 1.5 mV). The 28.7 dB was this
artefact.

With the outputs held at their running value, the OTA's own gain (v(ota_p, ota_n) over v(sum_p,
sum_n) under its real load, 1 kHz) was 66.1 dB at tt and 54.5 dB at ff_1v98_85C. The operating
point of the frozen p1 state (schematic, after attempt 1) shows where the gain goes. Margin is
|Vds| - Vdsat.

| Device | tt gds, uS | tt margin, V | ff_1v98_85C gds, uS | ff_1v98_85C margin, V |
|---|---|---|---|---|
| MInP, MInN (pair) | 15.0 | 0.328 | 80.5 | 0.043 |
| MSinkP, MSinkN | 9.2 | 0.157 | 10.1 | 0.203 |
| MCasNP, MCasNN | 4.8 | 0.346 | 8.0 | 0.253 |
| MTopP, MTopN | 5.1 | 0.130 | 5.3 | 0.182 |
| MCasPP, MCasPN | 4.7 | 0.402 | 6.9 | 0.323 |
| MTail | 1.8 | 0.802 | 2.2 | 1.038 |

The gain is set at the folding node. At ff_1v98_85C the input pair is at the edge of triode (Vsd
0.156 V, Vdsat 0.112 V), so its gds is eight times the sink's, and the n-side output resistance
falls to (gm/gds of MCasN, 73) / (80.5 + 10.1 uS) = 0.8 Mohm. The tail sits at vxcm plus the pair's
|Vgs|, 0.393 + 0.311 = 0.704 V, because the low-Vt pair is fast and hot and its n-well was on its
source, while the n-cascode bias (iref_n 1.377 V) holds the folding node at 0.548 V. The suspects
named first are not the cause. MCut* are in series with the outputs and carry no DC current. The
off MDiode* conduct under 1e-17 S and MGate* is on. The sinks at L = 2 keep 0.2 V of margin at
ff_1v98_85C (0.124 V at ss_1v62_m40C, their tightest).

## Attempts

1. Bench: the secant trim of the CMFB bleed was replaced by a DC-only servo in
   benches/frozen_core_fixture.spice that adds ten times the output common-mode error to the bleed's
   source through 1 ohm and 1e6 F, so it holds its value in the transient and is shorted in every
   AC and noise analysis. The summing-node trim settles in one pass, so the passes went from twelve
   to three. ota_loop and cmfb_loop now fail when the outputs are more than 5 mV off. Schematic,
   `signoff sim signoff/lavets.toml ota_loop cmfb_loop --corner tt,ss_1v62_m40C,ff_1v98_85C
   --schematic -j 3`: ota_loop p1 loop gain 61.0 dB at tt, 62.5 dB at ss_1v62_m40C and 48.6 dB at
   ff_1v98_85C (28.5 dB there before), outputs within 2.3 mV. The artefact went, and the
   48.6 dB that was left is the OTA's, so this attempt did not meet 60 dB.

2. Circuit: the input pair's n-well ring was tied to vdd instead of the tail (xschem/lavets_ota.sch,
   layout/lavets_core.tcl), with no device added. The body effect raises the pair's |Vth| and lifts
   the tail to 0.904 V at ff_1v98_85C, so the pair's Vsd is 0.356 V (margin 0.255 V) and its gds
   22.5 uS. The tail's margin at ss_1v62_m40C falls from 0.531 to 0.413 V. The OTA's own gain (1
   kHz, extracted, which holds it within 0.1 dB of the schematic) is 66.6 dB at tt, 67.2 dB at
   ss_1v62_m40C and 63.4 dB at ff_1v98_85C. Extracted, `signoff sim signoff/lavets.toml ota_loop
   cmfb_loop --corner tt,ss_1v62_m40C,ff_1v98_85C -j 3 --out build/scratch/bodyvdd_ext`: ota_loop
   p1 loop gain 59.7, 60.7 and 55.9 dB, phase margin (worst of p1 and p2) 84.4, 83.1 and 84.2
   degrees. The loop gain is the OTA's gain times the p1 feedback factor, which the extracted
   summing-node load sets at -6.3 dB at tt and -7.3 dB at ff_1v98_85C. At the hot crossings
   (`signoff sim signoff/crossings.toml ota_loop cmfb_loop --corner
   ss_1v62_85C,ff_1v62_85C,ff_1v98_85C_rchigh,sf_1v98_85C,fs_1v98_85C -j 3`, extracted) the p1 loop
   gain is 55.8, 48.0, 60.4, 59.2 and 57.2 dB. At ff_1v62_85C the n-cascode is now the limit (Vds
   0.289 V, margin 0.115 V), because the folding node does not move with vdd and the outputs do.
   The OTA's gain meets the 60 dB budget at the three corners, but the p1 loop gain at
   ff_1v98_85C does not reach 60 dB. The other rows held, extracted: cmfb_loop phase margin 81.1,
   65.9 and 84.8 degrees at tt, ss_1v62_m40C and ff_1v98_85C (same run); step_fast dc_gain 0.99989
   at tt and 0.99912 at ff_1v98_85C (0.9998 and 0.9957 before), coefficient 0.25017 and 0.25021
   (`signoff sim signoff/lavets.toml step_fast --corner tt,ff_1v98_85C -j 2`); wake at
   ss_1v62_m40C ready_ns 701.4 and cm_error_mv 4.84 (`signoff sim signoff/lavets.toml wake
   --corner ss_1v62_m40C -j 1`). The DC-gain loss at ff_1v98_85C was the pair in triode. The core
   passed DRC and LVS (`signoff run signoff/lavets_core.toml --only drc,lvs`), area 50802 um2.
   The noise bench, which shares the fixture, printed 209.1 uV at tt (extracted). At the cold
   crossings (`signoff sim signoff/crossings.toml ota_loop cmfb_loop --corner
   ss_1v98_m40C,ff_1v98_m40C,ss_1v62_m40C_rclow,sf_1v62_m40C,fs_1v62_m40C -j 1`, extracted) the
   p1 loop gain is 62.6, 61.6, 59.0, 59.6 and 60.5 dB, the worst phase margins 82.9 degrees
   (ota_loop) and 62.8 degrees (cmfb_loop), both at ss_1v62_m40C_rclow.

Scratch variants on the schematic, not adopted, each on top of attempt 2 unless noted (p1 loop gain
at tt, ss_1v62_m40C, ff_1v98_85C):

| Variant | tt | ss | ff | Why not |
|---|---|---|---|---|
| RBiasN L 35 to 28 (alone, pair on tail) | 60.6 | 61.6 | 54.9 | sink margin 84 mV at ss |
| MCasN L 1 to 2 (alone) | 61.6 | 62.9 | 53.0 | 4 degrees of phase margin |
| MSink W 21, L 1.5 (alone) | 59.5 | 62.2 | 30.3 | vbref's replica no longer matches, outputs 90 mV low |
| MCasN W 32, L 2 | 64.3 | 64.7 | 60.8 | 7.5 degrees of phase margin, four times the area |
| pair L 0.8 to 1.0 | 62.8 | 63.6 | 59.3 | 25 % more pair area for 0.9 dB |
| RBiasN L 35 to 28 | 61.7 | 62.4 | 59.2 | 0.8 dB at ff, sink margin 85 mV at ss |

Status: the bench artefact is fixed and the OTA's gain is at least 63.4 dB at the three corners.
The p1 loop gain at ff_1v98_85C is 55.9 dB extracted, under 60 dB by the feedback factor.

In the clean-clone `.ci/run` of revision 53d59f0 the model bench fitted the OTA's DC gain at 66.18,
66.49 and 63.41 dB at tt, ss_1v62_m40C and ff_1v98_85C (leaves extracted), so the budget is met at
the locked corners, and ota_loop printed a p1 loop gain of 59.7, 60.7 and 55.9 dB. At the crossed
corners at 1.62 V and 85 C the OTA's gain is under 60 dB (doc/crossings.rst).

## Attempt 3: sinks with a lower Vdsat

At the hot crossings the folding node rises with temperature while the tail falls. The sinks' Vdsat
grows from 0.16 V at ss_1v62_m40C to 0.31 V at ff_1v62_85C (W/L 7 at 83 uA), and RBiasN holds
their Vds about 0.19 V above it, so the folding node sits at 0.50 V. With the outputs near 0.76 V
this leaves the n-cascode 82 mV of margin and the pair 0.24 V of Vsd, and the folding node's
conductance (pair and sink) over the n-cascode's gm/gds sets the gain. The table gives the frozen
p1 state at ff_1v62_85C (schematic, before and after this attempt). Margin is |Vds| - Vdsat.

| Device | before gds, uS | before margin, V | after gds, uS | after margin, V |
|---|---|---|---|---|
| MInP, MInN (pair) | 25.9 | 0.148 | 17.3 | 0.296 |
| MSinkP, MSinkN | 9.0 | 0.190 | 10.5 | 0.137 |
| MCasNP, MCasNN | 16.0 (gm/gds 32) | 0.082 | 5.6 (gm/gds 94) | 0.242 |
| MTopP, MTopN | 5.9 | 0.131 | 5.9 | 0.131 |
| MCasPP, MCasPN | 6.1 | 0.292 | 6.4 | 0.268 |

The figures come from the ota_loop deck that `signoff sim signoff/crossings.toml ota_loop --corner
tt,ss_1v62_m40C,ff_1v98_85C,ss_1v62_85C,ff_1v62_85C --schematic -j 2` composed on 2d45725, run
again with the device parameters printed after the p1 operating point. Such a copy must keep the
`.spiceinit` that signoff writes beside it (`set ngbehavior=hsa` among others), or the kit's
models read differently and iref_p at ff_1v62_85C comes out 8.4 uA instead of 12.2 uA.

The fix gives the sinks a lower Vdsat and takes the saved headroom off their Vds:

- MSinkP and MSinkN go from W 14, L 2 to W 42, L 3 (W/L 14, three fingers of 14 um), so Vdsat at
  ff_1v62_85C is 0.23 V. Their replicas follow at the same unit, MRefN in the OTA and MREF in the
  bias from W 2, L 2 to W 6, L 3, so cmg still balances the sinks at vbref and the output common
  mode is not moved (it rose by about 25 mV towards vcm at every corner).
- RBiasN goes from L 35 to L 31. The sinks keep 85 mV of margin at ss_1v62_m40C and 0.14 V at
  ff_1v62_85C.

No transistor is added and no current changes. The n-cascode keeps 0.24 V of margin at ff_1v62_85C
at rest, so it reaches its Vdsat as the output falls 0.25 V (it was 0.17 V into triode there
before). The core passed DRC, LVS and extraction (`make layout && signoff run
signoff/lavets_core.toml --only drc,lvs,pex --out build/scratch/core`), area 55545 um2 with the
sinks in six fingers of 7 um. They are drawn in three fingers of 14 um, which extract to six
transistors fewer, and the core then passed the same checks with an area of 56382 um2 (revision
bdfe880).

Scratch variants on the schematic that were not adopted, p1 loop gain at tt, ss_1v62_m40C,
ff_1v98_85C, ss_1v62_85C and ff_1v62_85C in dB (baseline 63.3, 64.2, 59.0, 58.3, 49.9):

| Variant | tt | ss_m40 | ff_1v98 | ss_1v62_85 | ff_1v62_85 | Why not |
|---|---|---|---|---|---|---|
| RBiasN L 31, sinks W 28 L 2 | 63.7 | 63.6 | 62.0 | 61.6 | 58.5 | 0.75 dB under the L 3 sinks hot |
| RBiasN L 28, sinks W 28 L 2 | 63.2 | 63.1 | 61.8 | 61.4 | 58.7 | sink margin 82 mV at ss_1v62_m40C |
| as above, pair L 1.2 | 62.8 | 62.7 | 61.4 | 61.1 | 58.4 | pair gds halves, the feedback factor falls as much |
| sinks W 28 L 2, both cascodes twice as long | 65.5 | 65.6 | 63.3 | 63.0 | 58.5 | MTop margin 58 mV at ss_1v62_m40C, 8 degrees of phase margin lost |
| RBiasN L 28 alone | 63.0 | 63.6 | 60.3 | 59.7 | 54.5 | sink gds 12.9 uS at 0.13 V of margin |

The higher gain exposed a fixture fault at ss_1v62_m40C. The summing nodes carry a few uV of
settling residue at the end of the running p1 (6.3 uV differential there), the frozen op amplifies
it by the open-loop gain, and the outputs sat 7.0 mV off their running values, so ota_loop and
cmfb_loop failed their 5 mV output check. benches/frozen_core_fixture.spice now has a DC-only
servo of the differential output onto the summing-node bleeds, held and shorted like the common-mode
one, and the control part trims only the summing nodes' common mode. The outputs then sit within
10 uV, and the loop gain at tt is unchanged (61.56 dB before and after).

Results with leaves extracted. `signoff sim signoff/crossings.toml ota_loop cmfb_loop --corner
tt,ss_1v62_m40C -j 2` and `signoff sim signoff/lavets.toml ota_loop cmfb_loop --corner ff_1v98_85C
-j 2` gave a p1 loop gain of 61.6, 61.2 and 60.2 dB at tt, ss_1v62_m40C and ff_1v98_85C (60.6 and
55.9 dB at tt and ff_1v98_85C before), ota_loop phase margin 83.7, 82.3 and 83.5 degrees and
cmfb_loop phase margin 82.3, 66.8 and 85.6 degrees. The ten crossings (`signoff sim
signoff/crossings.toml ota_loop cmfb_loop --corner <all ten> -j 1`) gave the following.

| Crossing | p1 loop gain, dB | ota_loop PM, deg | cmfb_loop PM, deg |
|---|---|---|---|
| ss_1v98_m40C | 63.0 | 83.8 | 81.2 |
| ss_1v62_85C | 59.9 | 82.8 | 72.3 |
| ff_1v62_85C | 56.8 | 83.7 | 82.5 |
| ff_1v98_m40C | 62.3 | 84.1 | 85.7 |
| ss_1v62_m40C_rclow | 60.7 | 82.2 | 65.3 |
| ff_1v98_85C_rchigh | 61.6 | 83.9 | 83.8 |
| sf_1v62_m40C | 59.95 | 83.7 | 81.8 |
| fs_1v62_m40C | 61.5 | 83.2 | 68.6 |
| sf_1v98_85C | 61.5 | 83.5 | 84.5 |
| fs_1v98_85C | 61.2 | 83.3 | 82.4 |

`signoff sim signoff/lavets.toml step_fast --corner ff_1v98_85C` gave dc_gain 1.0016 and
coefficient 0.24983 (leaves extracted). The model bench, step_slow, noise, offset, wake and power
were not run after this attempt.

Status: the locked corners meet 60 dB of p1 loop gain, extracted. ss_1v62_85C (59.9 dB) and
sf_1v62_m40C (59.95 dB) miss it by under 0.2 dB, and ff_1v62_85C misses it by 3.2 dB (44.3 dB
before). At ff_1v62_85C the pair's gds (17 uS at 0.39 V of Vsd, L 0.8) and the sinks' gds still
load the folding node, and the p-side's resistance is now a quarter of the total conductance. The
variants above show no further size change in the OTA worth more than about 1 dB there without
costing phase margin, swing or the feedback factor, so the last 3 dB needs a larger change, for
example a higher summing-node common mode (vxcm) to lift the tail, or gain boosting of the
n-cascodes.
