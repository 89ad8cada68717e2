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
                vin_cm). With vxcm = 0.3 vdd the tail has    its own n-well tied to its source.            over vxcm within 0.15 V and prints the
                no headroom at ss_1v62_m40C.                                                               tail's Vsd margin; channel bench runs with
                                                                                                           vin_cm = vdd/2 - 0.1 V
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
M7    M         The wake time depends on the enable phase    Enable just before and just after a rising    wake bench; the recorded phase sweep is not
                against clk.                                 edge, the worst printed.                      built yet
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
ota_cm        ss_1v62_m40C  tail_vds_margin_mv over vxcm +- 0.15 V      347.5
ota_cm        ss_1v62_m40C  pair_vds_margin_mv over vxcm +- 0.15 V      530.6
switch_r      ss_1v62_m40C  switch_rc_ns, worst over 0.45 to 1.15 V     0.556
clkgen        ff_1v98_85C   nonoverlap_ns                               1.244
clkgen        ff_1v98_85C   early_ns                                    0.940
sequencer_tr  ss_1v62_m40C  bias_to_ready_ns, reset_periods             471.1, 3
============  ============  ==========================================  =========

Review of the first channel
---------------------------

The first channel on transistors was reviewed as a whole. The table below
gives the findings on the benches and their tools, with the change made and
the run that shows it. The figures of these runs are in the README.

====  ========  ===========================================  ============================================  ============================================
No.   Severity  Failing case                                 Fix                                           Covered by
====  ========  ===========================================  ============================================  ============================================
R3    S         No bench drove the input past 0.4 V          The channel bench steps -0.5 to +0.5 V and    channel, step_fast and step_slow
                differential, so a gain error of about       back at both speeds. The step benches step
                8.7 % passed the function row and the        from -0.5 to +0.5 V, and the fitter fits the
                output swing was never exercised.            stretch before the step and the one after it
                                                             with one shared coefficient.
R7    M         bias_start loaded the bias with lone         The bias drives the core as it sits during    bias_start; the bias_startup fault
                diodes, left vcm, vxcm and vbref unloaded    start-up (clock generator stopped, reset
                and clamped a negative ramp time to zero.    asserted), and the 200 ns supply ramp is
                                                             timed from its start. A time that is not
                                                             positive fails the bench.
R8    M         No test pinned the period that takes a new   Unit cases change speed in p1 and in p2 while tracking tests track-3.1 to track-3.4;
                speed, and the channel changed speed only    the output settles; a channel one period      channel bench
                after the output had settled.                late or early must fail. The channel bench
                                                             changes speed in mid-settling, in p1 and in
                                                             p2.
R10   M         Power-down current came only from a cold     Enable rises, the channel runs, enable falls  power at ff_1v98_85C
                start.                                       and the current is averaged over 0.5 us from
                                                             1 us after the fall.
R11   M         The noise estimate read Cs from a probe      Cs and Ci are summed from the sampler's own   noise
                unit and took a = 1/16 as typed.             capacitors, with the switched units counted
                                                             from the deck's speed.
R12   M         ota_loop, cmfb_loop and noise repeated one   One frozen-core fixture (circuit and control  ota_loop, cmfb_loop, noise
                300-line frozen core.                        part). Each bench keeps its injection, its
                                                             reading and its 5 mV operating-point check.
====  ========  ===========================================  ============================================  ============================================
