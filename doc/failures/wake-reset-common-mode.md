# Output common mode off at the end of reset

During reset the outputs are tied to vcm and cmfb to vbref, so the OTA's common-mode current
imbalance at cmfb = vbref flows into vcm (about 13.7 kohm). iref_p comes from MO2 in the bias,
whose drain is the OTA's iref_p node: 0.16 V at ss_1v62_m40C, where MO2 runs near triode and gives
5.8 uA against 6.6 uA in the vbref diode. The sinks then take about 6 uA more than the sources
give, the outputs sit about 65 mV under vcm at the end of reset and recover over a few periods
after ready. wake cm_error_mv at tt / ss_1v62_m40C / ff_1v98_85C: 9.8 / 64.8 / 6.7.

Attempt 1, not kept: a replica of MO2 and of the OTA's PMOS reference (same drain voltage) fed
the vbref diode through a cascode, 7.5 % over one OTA source unit. In a scratch deck of bias and
OTA with the outputs held at vcm the imbalance fell from -0.02 / 6.07 / -0.94 uA to
-0.22 / -0.19 / 1.05 uA, but `signoff sim` of wake gave 10.0 / 33.7 / 17.2 mV. With the reset
balance fixed, two other causes show: at ss the outputs still come down from above through
vcm's 13.7 kohm during reset, worst after the 50 ns enable-low pulse, and at ff the CMFB's own
steady state sits about 25 mV under vcm, so the common mode steps by that much when reset is
released. The bias was returned to the previous version, which meets the row at tt and ff.
The next attempt has to remove the CMFB's steady-state offset and settle vcm within reset.

Attempt 2, not kept: no OTA current reaches vcm in reset. Each OTA output branch (the drains of
MCasNP and MCasPP) is parted from its output by a transmission gate (MCutPN, MCutPP and the n side)
and tied instead to cmg, the sinks' gate node, which a third gate (MGateN, MGateP) parts from cmfb.
The sinks then settle where they balance the sources, whatever the mismatch, while the reset
switches hold the outputs at vcm with no current. On release cmg rejoins cmfb at that balance, so
the sense capacitors already hold their final charge. In the bias, vbref comes from a replica of
one sink unit held at the sinks' Vds by a cascode on iref_n (MREF under MREFC), and iref_p is sunk
by its own low-Vdsat mirror (MO2P, MO2D, MO2), saturated at 0.14 V where MO2 was in triode. Every
CMFB switch became a transmission gate with equal N and P widths, minimum except the cmfb reset
gate, so that the two channel charges largely cancel. In a scratch deck on
benches/core_fixture.spice (slow speed, reset released at 700 ns, not committed) the first sample
after release lay 15.5 / 21.7 / 38.5 mV from the settled value with the first cut (minimum diode
gates, the old CMFB switches and the old vbref), and 1.2 / 1.2 / 2.3 mV with the balanced switches,
the replica and wider diode gates. `signoff sim` of wake (on a configuration that only includes
signoff/lavets.toml, so that corners could run side by side) then gave cm_error_mv 5.16 / 3.54 /
16.69 and a settled output common mode 8.5 / -5.6 / 11.9 mV from vcm. At the fast speed the
sampler's top-plate switches kick the output common mode by about 20 mV and cmfb by about 14 mV
when p2e opens, and p2, which opened the refresh capacitors from the outputs, follows 1.2 ns later
with the kick still present. The refresh carried that state into the settled common mode every
period, while reset released it undisturbed. Driving the refresh top switches from p2e did not help
(scratch run at tt), because the kick starts on the same edge.

Attempt 3, kept: the refresh capacitors now take vcm and vbref in p2 and join the sense capacitors
in p1, the hold phase, whose end is also the ADC's sample instant. The output is quiet at the end
of p1, since the p1e and p1 switches only part the Cs plates from vxcm and the input. With one
refresh unit a side, `signoff sim` of wake gave cm_error_mv 1.29 / 1.84 / 7.16 and 5.0 mV at ff
between the settled common mode and vcm, of which the sinks' balance against vbref was 0.9 mV in a
scratch run and the rest switch charge over 50 fF. A second refresh unit a side halves the voltage
that the switch charge leaves on it, and the share of the sense charge that survives a period.
`signoff sim` of wake on the committed schematics then gave cm_error_mv 0.44 / 1.84 / 4.42, with
the settled output common mode at -1.4 / -6.6 / 3.5 mV from vcm (tt / ss_1v62_m40C / ff_1v98_85C).
The ten mismatch samples at ss_1v62_m40C are in doc/mismatch.rst.

On the extracted leaves the row failed again. The clean-clone run of `.ci/run` on revision 44afa8c
gave cm_error_mv 17.56 / 11.97 / 22.57 (tt / ss_1v62_m40C / ff_1v98_85C). At tt the output common
mode fell 17.6 mV in the p1 in which reset is released and came back with a time constant of
about two periods. The extracted OTA (tools/coupling.tcl on the netlist of that run) showed
7.3 fF from reset_b into cmg, the sinks' gate node, against 2.1 fF from reset, because the cmg
spine ran beside the reset_b spine. When reset_b rises the net charge of about 9 fC lands on cmg
and the sinks' gates, and the sinks' current steps with it.

Attempt 4, kept: cmg joins the quiet nets of layout/lavets_core.tcl, so its spine and tracks lie
on the right between vss lines. The coupling from reset_b fell to 1.23 fF and from reset to
1.42 fF (`signoff extract signoff/lavets.toml lavets_ota`), and DRC and LVS of the core passed.
`signoff sim signoff/lavets.toml wake` on the extracted leaves then gave cm_error_mv 3.01 / 4.95 /
4.71 (tt / ss_1v62_m40C / ff_1v98_85C).

The row failed again once the input common mode left vdd/2 (design review R14, leaves extracted):
`signoff sim signoff/lavets.toml wake --corner ss_1v62_m40C --at input_cm=0.91` printed 16.44 mV
and 4.47 mV at input_cm=0.71, and ff_1v98_85C printed 13.63 mV at input_cm=1.09 and 0.76 mV at
input_cm=0.89. The clocks ran while reset was asserted, and each p2 connected Cs, charged to the
input common mode, to the outputs that the reset switches tie to vcm. In the ss enable-pulse case
vcm rose from 0.803 to 0.811 V during reset.

Attempt 5, kept: the phase 2 start gate is a nor4 that also takes reset, so p2, p2e and every copy
of them stay off while reset is asserted. The speed flip-flop then sees no fall of p2_late, and
the first period after reset would run at the slow speed whatever the pin. Its clock is now an
a21o of p2_late with clk_run_b gated by reset, so in reset it retimes speed on each rising clk
edge, before p1 starts. The sequencer releases reset on a rising clk edge, while p2_start is
already held low by clk_run, so the first period after reset is a whole p1 followed by a whole p2.
A scratch deck with the enable-before case alone at vdd/2 + 0.1 V (through a scratch configuration
that includes signoff/lavets.toml, not committed, with the clock generator of revision e440358,
leaves extracted) gave cm_error_mv 4.44 / 3.05 / 4.24 and cm_final_mv -14.0 / -16.9 / -12.0
(tt / ss_1v62_m40C / ff_1v98_85C). In the full run below, vcm stayed between 0.804 and 0.807 V
over the last three reset periods of the ss enable-pulse case, where it had risen to 0.811 V.
The wake bench now runs its enable-before and enable-pulse cases at vdd/2 + 0.1 V and its
enable-after case at vdd/2 - 0.1 V. `signoff sim signoff/lavets.toml wake --corner
tt,ss_1v62_m40C,ff_1v98_85C -j 3` on revision e440358 (leaves extracted) gave cm_error_mv of
4.44 / 3.69 / 4.90 at tt, 3.05 / 2.29 / 3.31 at ss_1v62_m40C and 4.24 / 4.82 / 4.21 at
ff_1v98_85C (before / after / pulse), with cm_final_mv between -12.0 and -16.9. The pulse case
alone at vdd/2 - 0.1 V (scratch deck, same revision) gave 3.90 / 2.63 / 4.82, so the pulse case
stays at the upper edge, where the largest figure over the corners lies. The row is met, with
4.90 mV at tt as its largest figure.

Attempt 6, not kept: the CMFB's NMOS switches were drawn at 0.42/0.35, the size of their PMOS
halves, in the schematic and in the layout script's table, and DRC and LVS of the core passed. In
the same scratch deck the sampled output common mode 1.75 us into the run moved by 0.05, 0.23 and
0.19 mV (tt / ss_1v62_m40C / ff_1v98_85C). A scratch deck of one transmission gate into 50 fF
from 20 kohm, switched by ideal complementary edges, left between -0.14 and 0.17 fC with the
committed sizes at vcm and vbref over the three corners, and between -0.39 and -0.05 fC with
equal sizes, so the
committed switches are the better balanced and were kept. The settled common mode comes from
elsewhere. In the scratch runs of attempt 5 the sinks balance with cmfb at -7.6 / -10.4 / -6.3 mV
from vbref, and the refresh top plates carry about 58 fF to vss (their shield tracks, from
tools/coupling.tcl on the extracted CMFB of those runs) against about
108 fF of refresh capacitance a side. The refresh top charge taken at vbref in p2 and returned
at cmfb in p1 then differs by that parasitic times (vbref - cmfb), which adds 0.54 times the
balance error to the sense voltage over the first periods after reset. vcm is also about 1.5 mV
higher at the end of p1, where the output is sampled, than at the end of p2, where the refresh
takes it. In the tt run the two parts make 4.2 and 1.5 mV of the 6.0 mV sense error, and the
sense error's rise after reset is most of cm_error_mv. Less shield capacitance on the refresh top
plates, or a vbref that tracks the sinks' balance point, would remove it.

On the four-speed bank and the redrawn core, `.ci/run` on a clean clone of revision 755067e
(leaves extracted) gave cm_error_mv of 6.10 at tt, 8.03 at ss_1v62_m40C and 6.09 at
ff_1v98_85C, the largest of the three cases at each corner, and cm_final_mv of -6.06, -10.39 and
-3.86. The row's 10 mV still holds, and the settled common mode moved toward vcm by 6 to 8 mV,
but the error at ready rose by 1.2 to 4.7 mV and is over the 5 mV aim at every corner. The
redrawn CMFB's refresh top plates and the bank's feedback factor of about 0.71 in p2 at 1/4
both changed in that revision, and which of them moved the error was not run apart. It was listed
in signoff/pending (wake_cm_error_aim) until attempt 7 below.

With mismatch the row was reported missed at ss_1v62_m40C: 7.14 to 11.83 mV over eight samples
of the enable-after case, 12.16 mV for the worst sample with enable at 170.5 ns. In those
reports the output common mode sat near vcm at the end of the first p1 after the release of
reset, the first p2 pulled it down by 10 to 16 mV, and the CMFB's refresh, which removes 35 to
40 % of a sense-capacitor error a period, carried the dip over several samples. Ready rose with
the release of reset, so the first of those samples counted.

On revision 858e454 (leaves extracted) the row was run again before the circuit was changed. The
wake deck over sweeps/mismatch.toml at ss_1v62_m40C with samples 1 to 8 (`signoff sim
sweeps/mismatch.toml wake --corner ss_1v62_m40C --samples 8 -j 8`) gave cm_error_mv of 5.54 to
8.08 (before), 2.42 to 4.95 (after) and 5.79 to 8.63 (pulse), and the new row
wake_after_common_mode_mismatch of signoff/lavets.toml, the enable-after case alone on the same
eight samples, 2.42 to 4.95. The reported figures were not reproduced: the seed-7 samples 70001
to 70008 of the enable-after case and samples 1 to 8 with enable at 170.5 ns gave at most 5.8
and 4.7 mV, counted from the release of reset, so the row did not fail on that circuit. In every
run the largest error lay in the first or second sample after the release, and the samples
from the third on lay within 2.7 mV of the settled value.

Attempt 7, kept: the sequencer holds ready low for SETTLE_PERIODS (2) periods after reset falls
(rtl/lavets_sequencer.sv). The reset hold stays at three periods, so the analog wake is the
same up to ready, and ready rises on the third sample instant after the release, by when the
common-mode steps of the release and the first transfer have decayed through the refresh. The
wake time grows by 200 ns. With the bias start-up of the samples above (200.9 to 219.7 ns) the
worst enable phase would give about 920 ns at ss_1v62_m40C (an estimate from the bias start-up
and the edge count, not a run), and a third period would take it past 1000 ns. On revision d968875
(leaves extracted) `signoff sim signoff/lavets.toml wake --corner tt,ss_1v62_m40C,ff_1v98_85C
-j 3` gave cm_error_mv of 0.93 / 1.63 / 0.92 and ready_ns of 850.1 / 901.3 / 801.1 (tt /
ss_1v62_m40C / ff_1v98_85C, worst of the three cases), with cm_final_mv of -6.06 / -10.39 /
-3.79, so the 5 mV aim is met again. The mismatch samples are in doc/mismatch.rst
section 1.2.
