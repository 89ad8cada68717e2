Lavets design review
====================

The plan was read against the specification and the locked limits, by
working concrete cases through it at the worst corner. Each fault below was
shown with a failing case. The table gives the fix now in the design and the
bench or run that shows it. Severity S marks a fault that would fail a
binding row, M one that erodes a margin or a mode change.

The table below lists every finding.

====  ========  ===========================================  ============================================  ============================================
No.   Severity  Failing case                                 Fix                                           Covered by
====  ========  ===========================================  ============================================  ============================================
S1    S         A reset that shorts Ci leaves the summing    Reset ties the summing nodes to vxcm and the  channel and wake benches print sum_cm_v, the
                nodes at the output common mode. At          outputs to vcm, presets the CMFB, never       summing-node common mode one period after
                ss_1v62_m40C the lvt pair is then cut off    shorts Ci, and is released on a rising clk    ready; wake at ss_1v62_m40C
                for several periods.                         edge in p1.
S2    S         The summing node sits at vxcm + (vcm -       vxcm about 0.2 vdd, pfet_01v8_lvt pair in     ota_cm bench sweeps the input common mode
                vin_cm). With vxcm = 0.3 vdd the tail has    its own n-well, first tied to its source      over vxcm within 0.15 V and prints the
                no headroom at ss_1v62_m40C.                 and then to vdd to keep the pair out of       tail's Vsd margin; channel bench runs with
                                                             triode at ff_1v98_85C.                        vin_cm = vdd/2 - 0.1 V
S3    S         Frozen switches leave the summing nodes      Bench-only noiseless bleeds to the running    noise, ota_loop and cmfb_loop print
                and the CMFB node without a DC path, so      values of the summing nodes and the CMFB      op_error_mv and fail above 5 mV
                .op and .noise can pass falsely.             node. The bench fails if its operating point
                                                             is more than 5 mV from the transient's end
                                                             of p1. The bleeds are 1 Gohm, not 1 Tohm,
                                                             because off-switch leakage left a 1 Tohm
                                                             operating point tens of mV off.
S4    S         Standard-Vt transmission gates stop          Wide low-Vt or native bottom-plate switches   switch_r bench at ss_1v62_m40C;
                conducting at mid-rail at ss_1v62_m40C, so   with R times C under 6 ns over 0.45 to        coefficient_fast and coefficient_slow
                Cs keeps part of its charge.                 1.15 V.
S5    S         CI time was undercounted.                    Step and offset benches on the core with      CI prints the sign-off wall time;
                                                             clocks and bias, offset from 32 periods,      doc/ci_budget.rst
                                                             every deck states its time step.
M1    M         A tail larger than a folding sink lets the   Tail 60 uA, output branches 40 uA, each sink  step_fast with a 0.4 V differential step
                p2 kick cut off a cascode.                   70 uA.
M2    M         The noise budget left out OTA noise frozen   Budget restated at about 365 uV. The noise    noise bench prints each term
                on Ci at p2e.                                bench prints each term.
M3    M         A gated p2 copy cut short by a speed change  speed retimed in the clock generator while    clkgen bench prints gated_ok across a
                loses the top-plate-first order.             both phases are low; hold closes only while   speed change; channel bench changes speed
                                                             the gated p2 copy is low.
M4    M         A short enable-low pulse leaves a stale      bias_ready held low while enable is low.      wake bench, 50 ns enable-low pulse
                bias_ready high.
M5    M         A supply ramp with enable high leaves the    Sequencer held clear while enable or          bias_start supply-ramp case (bias part);
                sequencer in an arbitrary state.             bias_ready is low.                            the sequencer's Icarus reset test is not
                                                                                                           built yet
M6    M         A start-up time taken from the start of a    Timed from vdd reaching its final value; the  bias_start bench
                slow ramp fails by construction, and a       bench fails if the start-up branch still
                start-up branch that never turns off         conducts.
                passes.
M7    M         The wake time depends on the enable phase    Enable just before and just after a rising    wake bench; make wake-sweep, ten phases at
                against clk.                                 edge, the worst printed.                      ss_1v62_m40C and ff_1v98_85C
                                                                                                           (doc/wake_sweep.rst)
M8    M         Wake slack is one period at ss_1v62_m40C.    bias_ready time printed on its own;           wake bench prints bias_ready_ns
                                                             RESET_PERIODS drops to 2 if the slack falls
                                                             under one period.
====  ========  ===========================================  ============================================  ============================================

Two points were checked and found sound. The offset row's 30 samples run at
the typical corner only, because the row names no corners. The averager's
sign, its DC gain 1/(1 + 1/A), the coefficients 1/4 and 1/16 and their time
constants of 3.5 and 15.5 periods were recomputed and hold.

Runs outside sign-off
---------------------

`signoff run` leaves out the benches that no locked row names, so
`make review` runs them at the corner that each finding is about. The table
below gives their figures from `signoff sim` on the schematic.

============  ============  ==========================================  =========
Bench         Corner        Figure                                      Value
============  ============  ==========================================  =========
ota_cm        ss_1v62_m40C  tail_vds_margin_mv over vxcm +- 0.15 V      289.7
ota_cm        ss_1v62_m40C  pair_vds_margin_mv over vxcm +- 0.15 V      609.5
switch_r      ss_1v62_m40C  switch_rc_ns, worst over 0.45 to 1.15 V     0.556
clkgen        ff_1v98_85C   nonoverlap_ns                               1.244
clkgen        ff_1v98_85C   early_ns                                    0.940
sequencer_tr  ss_1v62_m40C  bias_to_ready_ns, reset_periods             471.1, 3
============  ============  ==========================================  =========

The ota_cm figures come from a run of revision 2d45725 with the OTA as a
schematic (`signoff sim signoff/lavets.toml ota_cm --corner ss_1v62_m40C
--schematic`), because the bench reads device parameters, which the
extracted OTA renumbers. The other figures of the table are from revision
1de5ae4. The bench starts the beta-multiplier bias in a transient, because
a DC sweep leaves it at its zero-current point, and then ramps the input
common mode over 3 us. Its common-mode source has the switched-capacitor
CMFB's static transfer, and it held the output common mode at 0.772 V (vcm
0.805 V) over the whole ramp. Its first source, a gain of 20 with a clamp,
oscillated and read a pair margin of -79 mV
(doc/failures/bench-ota-cm-loop.md). The pair's margin is least at the low
end of the ramp and the tail's at the high end, so both hold over the
input common-mode budget of vxcm within 0.1 V and 50 mV beyond it. The
channel bench, which runs with vin_cm = vdd/2 - 0.1 V through the real
CMFB, and the step rows pass at ss_1v62_m40C.

Review of the first channel
---------------------------

The first channel on transistors was reviewed as a whole. The table below
gives every finding, with the change made and the run that shows it. The
figures of these runs are in the README.

====  ========  ===========================================  ============================================  ============================================
No.   Severity  Failing case                                 Fix                                           Covered by
====  ========  ===========================================  ============================================  ============================================
R1    S         wake_common_mode was 64.8 mV at              Reset parts each output branch from its       wake at three corners (cm_error_mv and
                ss_1v62_m40C. In reset the outputs were      output and ties it to the sinks' gate node,   cm_final_mv); the failure note on the wake
                tied to the 13.7 kohm vcm tap while the OTA  which is parted from cmfb, so no OTA current  reset common mode holds attempts 1 to 4
                ran, and the source-side mirror in triode    reaches vcm. vbref is a replica of one sink
                left about 6 uA flowing into vcm.            at the sinks' Vds, and iref_p has its own
                                                             low-Vdsat mirror. The layout shields the
                                                             sinks' gate node from reset_b.
R2    S         The reset balance was open-loop, about 5 uA  The fix of R1 does not rest on matched        make mismatch, ten wake samples at
                sigma under mismatch at every corner, about  currents: the sinks settle where they         ss_1v62_m40C (doc/mismatch.rst)
                65 mV sigma at vcm.                          balance the sources.
R3    S         No bench drove the input past 0.4 V          The channel bench steps -0.5 to +0.5 V and    channel, step_fast and step_slow
                differential, so a gain error of about       back at both speeds. The step benches step
                8.7 % passed the function row and the        from -0.5 to +0.5 V, and the fitter fits the
                output swing was never exercised.            stretch before the step and the one after it
                                                             with one shared coefficient.
R4    S         A coupling capacitance from a switched net   The drawn core runs the summing nodes, Cs     coefficient_slow of signoff/lavets_core.toml
                into a top plate or summing node acts as an  top plates and the CMFB node on their own     at three corners on the extracted core;
                extra Cs, and 1 fF moves a = 1/16 by about   side, between vss tracks, away from phases,   coupling table in doc/layout.rst
                2 %.                                         inputs and bottom plates. The coupling is
                                                             read from the extracted core.
R5    S         CI took about 32 minutes and 270 CPU         Clock generator drivers sized to their        CI prints each configuration's wall and CPU
                minutes on 8 cores, over CI's limit on a     loads, step decks at a 1 ns largest step,     time and the CPU time of make test;
                2-core machine once the extracted core and   fingers as long as rule LU.3 allows (137      doc/ci_budget.rst. Met on e36d09a, 22.0
                faults are added.                            extracted transistors against 207), offset    and 154.1 minutes; 204.8 CPU minutes on
                                                             fitted over six periods from a 300 ns         23379c5, the same work
                                                             release, the Ci-unit fault beside the
                                                             channel's rows in the core's configuration.
R6    M         The CMFB switches' common-mode charge set    Equal-width minimum transmission gates, two   wake prints cm_final_mv at three corners
                the output common mode's final value, about  refresh units a side, and the refresh
                17 mV at ff.                                 capacitors join the sense capacitors in p1,
                                                             whose end is the ADC's sample instant.
R7    M         bias_start loaded the bias with lone         The bias drives the core as it sits during    bias_start; the bias_startup fault
                diodes, left vcm, vxcm and vbref unloaded    start-up (clock generator stopped, reset
                and clamped a negative ramp time to zero.    asserted), and the 200 ns supply ramp is
                                                             timed from its start. A time that is not
                                                             positive fails the bench.
R8    M         No test pinned the period that takes a new   Unit cases change speed in p1 and in p2       tracking tests track-3.1 to track-3.4;
                speed, and the channel changed speed only    while the output settles, and a channel one   channel bench
                after the output had settled.                period late or early must fail. The channel
                                                             bench changes speed in mid-settling, in p1
                                                             and in p2.
R9    M         The wake bench took the final common mode    cm_error is taken at the end of each p1       wake bench; make unit (unsettled run, worst
                from the last three samples of a 2.3 us run  after ready against the settled value, the    pick in both orders)
                with no check that it had settled.           run lasts 3 us a timing, and a run whose
                                                             last four samples spread by more than 1 mV
                                                             fails. The definition is in the README.
R10   M         Power-down current came only from a cold     Enable rises, the channel runs, enable falls  power at ff_1v98_85C
                start.                                       and the current is averaged over 0.5 us from
                                                             1 us after the fall.
R11   M         The noise estimate read Cs from a probe      Cs and Ci are summed from the sampler's own   noise
                unit and took a = 1/16 as typed.             capacitors, with the switched units counted
                                                             from the deck's speed.
R12   M         ota_loop, cmfb_loop and noise repeated one   One frozen-core fixture (circuit and control  ota_loop, cmfb_loop, noise
                300-line frozen core.                        part). Each bench keeps its injection, its
                                                             reading and its 5 mV operating-point check.
R13   M         The offset row's sigma of about 2.5 mV was   The sinks, the largest share, went to L = 2   offset row on CI's draw; a second fixed-seed
                above the 2.2 mV budget, and a 30-sample     and the input pair to twice its width (1.80   draw of 30 by make mismatch
                sigma moves by about 13 % between draws.     mV sigma estimated against 2.77 mV).          (doc/mismatch.rst). Not met yet: CI's draw
                                                                                                           on 23379c5 gave 2.69 mV after two more
                                                                                                           changes, listed in signoff/pending
                                                                                                           (offset_sigma)
====  ========  ===========================================  ============================================  ============================================

Review of the signed-off channel
--------------------------------

The signed-off channel was reviewed again, together with the plan of the
four-speed bank. The table below gives every finding with the change made
and the run that shows it. R21 to R23 concern the drawn core and are
answered by its redrawn layout (doc/layout.rst), and R27 to R29 by the
four-speed bank. R30 concerns blocks that are not drawn yet and stays in
signoff/pending. The figures of the runs are in the README and in the
documents named.

====  ========  ===========================================  ============================================  ============================================
No.   Severity  Failing case                                 Fix                                           Covered by
====  ========  ===========================================  ============================================  ============================================
R14   S         wake_common_mode missed its 10 mV at the     p2, p2e and every copy of them are held off   wake at three corners, cm_error_mv and
                edges of the input common-mode range, 16.44  while reset is asserted (a nor4 start gate).  cm_final_mv for each case; the failure note
                mV at ss_1v62_m40C with the inputs at 0.91   The speed flip-flop is clocked in reset by    on the wake reset common mode, attempt 5
                V and 13.63 mV at ff_1v98_85C at 1.09 V,     the rise of clk, so the first period after
                leaves extracted. The clocks ran in reset,   reset runs at the pin's speed. The wake
                and each p2 carried Cs (vin_cm - vcm) into   bench runs its enable-before and pulse cases
                the vcm tap.                                 at vdd/2 + 0.1 V and its enable-after case
                                                             at vdd/2 - 0.1 V.
R15   S         The model's THD was the extrapolation of a   The model's transfer is the OTA's measured    model at three corners; make thd, recorded
                fitted curve whose residual resolved about   staircase as a table. thd_db is the worse of  in doc/model.rst
                -81 dB.                                      the table's own THD and the floor that the
                                                             staircase's scatter sets. make thd runs the
                                                             same sine on transistors at tt.
R16   S         step_error_pct compared the 1/4 speed        The figure is the larger difference over a    model at three corners (step_error_fast_pct,
                alone, and the model left out the            64-period step at 1/4 and at 1/16. The model  step_error_slow_pct)
                transistors' gain loss (0.9957 against       scales its transfer by the short step's gain
                0.9995 at ss).                               over the table's own gain.
R17   M         The CMFB's switches were taken to leave the  NMOS switches drawn at the PMOS size moved    wake prints cm_final_mv at three corners;
                settled output common mode 11 to 36 mV       the common mode by under 0.25 mV and left     make mismatch adds ten wake samples at
                under vcm.                                   more charge in a one-gate test, so the sizes  ff_1v98_85C; signoff/pending (cm_final)
                                                             were kept. The settled level is set by the
                                                             refresh top plates' shield capacitance times
                                                             the sinks' balance error. Not met yet:
                                                             cm_final_mv is -12 to -17 mV.
R18   M         A sequencer cleared by bias_ready alone, or  The model's bias_ready falls a fixed-seed 0   sequencer_bench; faults sequencer_bias_clear
                with its clock gate tied open, passed the    to 50 ns after enable. The bench checks run   and sequencer_open_gate
                sequencer bench.                             and ready low just after enable falls and
                                                             counts gated clock edges while enable is
                                                             low. Both slips are planted faults.
R19   M         The routed netlist was never simulated, and  make route builds the routed block once a     sequencer_reset
                the reset test sampled on clock edges.       build. The reset test runs the RTL, the gate
                                                             netlist and the routed netlist, sampling
                                                             12.5 ns from the edges.
R20   M         The output hold check was void, run was      Output delays with -max and -min. run         sequencer_flow; doc/sequencer.rst
                timed against 80 ns where the clock gate     carries the 50 ns low phase in its maximum
                leaves 50 ns, and the fast hold slack is     output delay. The documents call the fast
                the repair margin.                           hold slack the repair margin.
R21   S         The Cs0 top plates carry 31 fF, which        The Cs0 top plates run down the bank's        doc/layout.rst section 4; signoff/pending
                raises the OTA offset's gain to the output.  centre gap to their switches under it, open   (offset_sigma)
                                                             to the shield: 9.82 and 9.56 fF extracted on
                                                             6d33561.
R22   M         Matching stops at the input pair, and the    Sources and sinks in ABBA blocks, dummy pair  doc/layout.rst section 5
                halves are not mirror images.                segments, rows in mirror order and out_n's
                                                             spine mirroring out_p's: 237.9 and 233.2 fF
                                                             on 6d33561.
R23   M         Guard rings tied at one corner, no p+ ring   Rings strapped in metal1 with a tie at each   drc and lvs of signoff/lavets_core.toml;
                around the pair's well, no metal5 shield or  lower corner, a p+ ring on vss around the     doc/layout.rst section 6
                keep-out.                                    pair's well, a metal5 shield and a keep-out
                                                             over its two openings in doc/datasheet.rst.
R24   M         dc_gain_slow took the level before the step  step_slow settles its level at 1/4 for ten    step_slow at three corners
                from five samples at 28 % settled.           periods from a 400 ns release and falls to    (coefficient_before printed); unit tests
                                                             1/16 with the input. Each stretch is fitted   fit-4.1 to fit-4.7
                                                             with its own coefficient.
R25   M         signoff/ held two configurations that CI     They moved to sweeps/.                        signoff/ holds lavets.toml and
                did not run whole.                                                                         lavets_core.toml alone
R26   M         A truncated raw file or a THD record of the  Each raw file's last time is checked against  model; documents
                wrong length passed the model bench, and     its deck's stop time and the THD record's
                several documents were stale.                length is checked. The documents are
                                                             refreshed from runs.
R27   S         Role lines of the four-speed bank would      speed and double_speed pass two flip-flops    clkgen at three corners and the ten
                settle after p1 and p1e have closed.         on the fall of clk, and three role            crossings (role_margin_ns, role_glitches,
                                                             flip-flops take them on the fall of p2e (on   doc/sequencer.rst section 7); step_modes
                                                             the fall of p1 while reset is high). The      (mode_step_mv)
                                                             smallest margin from a settled role line to
                                                             the rise of p1e was 0.635 ns
                                                             (ss_1v98_m40C), schematic.
R28   M         The new rows of the four-speed bank would    Every locked row keeps its 128-period step    step_modes at tt in CI; make modes at three
                add 25 to 38 CPU minutes.                    and the wake cases moved rather than grew.    corners (doc/datasheet.rst section 4);
                                                             The rows of 1/2 and 1/8 run at tt in CI and   doc/ci_budget.rst section 6
                                                             at three corners in make modes, because the
                                                             budget is not met.
R29   M         At 1/16 charge circulating through closed    The noise bench integrates to 10 GHz and      noise at tt
                role switches adds about 100 uV beyond the   prints the 36 role switches' own term.
                noise bench's upper limit.
R30   M         A drawn block's extracted netlist would be   Not built. Only the core is drawn, so no      signoff/pending (R30)
                missing where another configuration runs it  configuration runs a drawn block as a
                as a schematic.                              schematic yet.
R31   M         Section 1 said a role change gives no        Section 1 now says nearly the right charge    doc/datasheet.rst section 1
                output step; 1/16 to 1/2 gives more than     and names that case.
                section 4's 1/2 to 1/8.
R32   S         Ready rose with the release of reset, so     Ready rises two periods after reset falls     wake_after_common_mode_mismatch, eight
                samples after ready carried the release's    (SETTLE_PERIODS).                             samples at ss_1v62_m40C
                and first transfer's common-mode steps.
R33   M         Section 4 gave enable to ready from before   The two wake rows give the wake bench's       doc/datasheet.rst section 4
                the settling hold, two periods short.        figures on d968875.
====  ========  ===========================================  ============================================  ============================================
