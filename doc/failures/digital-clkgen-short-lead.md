# digital-clkgen-short-lead

Cause: the first clock generator had one sky130_fd_sc_hd__dlygate4sd3_1 between
the early and the late tap of each phase and one before the early tap. That cell
delays only about 0.42 ns at tt and 0.31 ns at ff, not the 0.7 ns assumed, so
the early copies led p1 and p2 by about 0.53 ns and the gap between the phase
families was about 1.0 ns, both at tt; ff would have missed the 0.5 ns lead and
the 1 ns gap.
Fix: three delay cells between the taps and one before them in each phase.
Run that showed it: `signoff sim /tmp/lavets/digital.toml clkgen --corner tt`
(edge times printed by the measures in run.log); after the fix ff_1v98_85C
prints nonoverlap_ns = 1.24 and early_ns = 0.94.
