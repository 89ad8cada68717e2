# Long transient runs at the default time-out

The `.ci/run` of revision b747d0d ran on a machine that took 10.7 CPU
minutes for the unchanged step_fast deck of 44e5e77 alone, and with both
configurations side by side (sixteen runs on 8 cores) the wake runs took
25.2 to 26.9 minutes, the channel runs 24.5 to 25.1 and the step runs 20.6
to 22.4 (doc/ci_budget.rst section 5). signoff gives a run 30 minutes
unless its bench sets minutes. The row passed, with under 4 minutes to spare.

The first `signoff sim sweeps/crossings.toml wake clkgen --corner <the ten
crossings> -j 4` after that run, beside ten wake mismatch samples (fourteen
runs on 8 cores), lost the first four crossings (ss_1v98_m40C, ss_1v62_85C,
ff_1v62_85C, ff_1v98_m40C) to that time-out: each had written its first two
cases and was in the third when it was stopped, 30 minutes after its start.

Fix: the channel, step_fast, step_slow and wake benches of
signoff/lavets.toml and the step_slow bench of signoff/lavets_core.toml set
minutes = 60. The crossings were then run again.
