# digital-clkgen-cold-gap

Symptom: at the crossed corner ss_1v98_m40C the gap between the phase families was
0.918 ns, under the 1 ns that the design holds (`make crossings`, clkgen at ss_1v98_m40C,
schematic). The locked fast corner ff_1v98_85C gave 1.244 ns and ff_1v98_m40C 1.115 ns.
Cause: at 1.98 V and -40 C the one dlygate4sd3_1 before each early tap is short, while the
slow-process drivers still take their time to pull the other family's phases down, so the
gap shrinks most where the process is slow and the supply high and cold.
Fix: a second dlygate4sd3_1 (xp1_gap, xp2_gap) before the first one in each chain. Rerun
with `signoff sim signoff/crossings.toml clkgen --corner ss_1v98_m40C,ff_1v98_m40C`:
1.101 and 1.359 ns, early lead 0.808 and 0.846 ns.
With the smaller output drivers of revision 3bf86aa the gap at ss_1v98_m40C came back to 0.979 ns
(`make crossings` on b42aae5). It is listed in signoff/pending as a crossing figure.

## Driven phases in the loop

Symptom: the clkgen bench still gave 0.979 ns at ss_1v98_m40C on revision 2d45725
(`signoff sim signoff/crossings.toml clkgen --corner ss_1v98_m40C,ff_1v98_85C -j 2
--out build/scratch/clk_base`, schematic, 1.425 ns at ff_1v98_85C).

Cause: each start gate took the other family's p1_late or p2_late, the input of the
output drivers, so the drivers' own delay was outside the loop. Edge times from a copy
of that run's composed deck, 250 ns clk rise, are given below in ns after the edge.

| Node          | 2d45725 | aae5a16 |
|---------------|---------|---------|
| p2_late falls | 1.755   | 1.751   |
| p2 falls      | 2.028   | 2.024   |
| p2_b rises    | 2.121   | 2.116   |
| p1_start rises| 1.821   | 2.137   |
| p1_b falls    | 3.100   | 3.411   |
| gap           | 0.979   | 1.295   |

The inv_4 of p2_b pulls up 0.37 ns after p2_late at this corner, where the dlygate4sd3_1
cells are fastest, and that time came off the gap.

Fix: the nor2 of p1_start takes p2 and the nor3 of p2_start takes p1, the buf_4 outputs
at their 150 fF, in place of p2_late and p1_late (revision aae5a16). No device is added.
Only the time by which p1_b or p1g trails p1 (0.09 ns at ss_1v98_m40C) stays outside
the loop.

The new figures come from `signoff sim signoff/crossings.toml clkgen --corner
ss_1v98_m40C,ss_1v62_85C,ff_1v62_85C,ff_1v98_m40C,ss_1v62_m40C_rclow,ff_1v98_85C_rchigh,
sf_1v62_m40C,fs_1v62_m40C,sf_1v98_85C,fs_1v98_85C,tt,ss_1v62_m40C,ff_1v98_85C -j 2
--out build/scratch/clk` on aae5a16 (schematic). Gated copies, hold and stopped phases
were correct at every corner. The table below lists them.

| Corner             | nonoverlap_ns | early_ns | power_uw |
|--------------------|---------------|----------|----------|
| ss_1v98_m40C       | 1.295         | 0.632    | 80.7     |
| ss_1v62_85C        | 2.153         | 1.034    | 54.0     |
| ff_1v62_85C        | 2.407         | 1.180    | 48.1     |
| ff_1v98_m40C       | 1.486         | 0.729    | 71.6     |
| ss_1v62_m40C_rclow | 1.916         | 1.011    | 47.6     |
| ff_1v98_85C_rchigh | 1.667         | 0.796    | 72.7     |
| sf_1v62_m40C       | 3.392         | 1.912    | 47.3     |
| fs_1v62_m40C       | 2.722         | 1.280    | 47.6     |
| sf_1v98_85C        | 1.992         | 1.001    | 72.1     |
| fs_1v98_85C        | 1.866         | 0.832    | 72.4     |
| tt                 | 2.273         | 1.104    | 59.1     |
| ss_1v62_m40C       | 1.916         | 1.011    | 47.6     |
| ff_1v98_85C        | 1.667         | 0.796    | 72.7     |

The gap grows by 0.23 to 0.48 ns against doc/crossings.rst section 3.3 (revision 474f30a),
and every phase loses that much of its 48 ns. At tt the channel's step does not move. `signoff sim
signoff/lavets.toml step_fast --corner tt` gave dc_gain 1.000916 and coefficient 0.249975
on aae5a16, against 1.000930 and 0.249969 on 2d45725. `signoff sim signoff/lavets.toml
sequencer_tr --corner tt,ss_1v62_m40C -j 2` on aae5a16 gave bias_to_ready_ns 470.67 and
471.09, three reset periods and powerdown_ok 1 at both.

The gap cells xp1_gap and xp2_gap are kept. With them removed from the same deck copy, the
gap was 1.111 ns at ss_1v98_m40C and 1.239 ns at ff_1v98_m40C, which leaves little room
for the extracted layout. The clock generator was not run with mismatch or from a layout.
