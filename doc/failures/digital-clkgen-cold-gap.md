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
