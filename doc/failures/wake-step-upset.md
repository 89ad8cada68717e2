# Sequencer upset by a 1 ns time step

The wake, wake_phase and channel decks were moved from a 0.25 ns to a 1 ns largest time step
(revision 880dcb9) after the step benches and one wake and one channel run at ss_1v62_m40C gave
the same figures with both. `make crossings` then ran the wake bench at ff_1v98_m40C
(`signoff sim signoff/crossings.toml ota_loop cmfb_loop wake --corner <the ten crossings> -j 3`,
revision 1de5ae4, leaves extracted). In its second case (enable 1 ns after a rising clk edge) ready
rose 1 ns after bias_ready, 125 ns after enable, and stayed high, so cm_error_mv read 119.3. The
sequencer's logic cannot raise ready there: every flip-flop is held clear until bias_ready rises,
and ready needs five clock edges after that.

The same deck with a 0.25 ns step at the same corner (the deck of revision 880dcb9~1, through a
scratch configuration that includes signoff/crossings.toml) kept ready low after bias_ready rose
at 425.8 ns. The flip-flops of the synthesized sequencer are upset by the coarse step, not by the
circuit.

Fix: the decks that hold the sequencer (wake, wake_phase, channel) are back at 0.25 ns. The step,
offset and model decks hold no sequencer. The clock generator's retiming flip-flop is in them,
and their figures at 1 ns matched those at 0.25 ns at the three corners (doc/ci_budget.rst).
