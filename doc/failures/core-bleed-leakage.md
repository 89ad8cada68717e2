# Frozen-core operating point off its running values

The loop benches freeze the switches and give sum_p, sum_n and cmfb a DC path through bench-only
bleed resistors. With 1 Tohm bleeds the operating point at tt sat 82 mV below the running cmfb value
and the outputs went to the rail, because the off switches and the power-down pull-down at cmfb leak
about 0.1 pA. Trimming the bleed sources by the op error still failed in the p2 state (11 mV on the
summing nodes), since a few fA of input-pair gate leakage moves sum by mV and the output common mode
follows cmfb about 1000 to 1. The bleeds were lowered to 1 Gohm (corner near 200 Hz, three decades
under the 10 kHz gain reading), the summing-node bleeds are trimmed by the op error, and the cmfb
bleed by secant steps on the output common mode. Shown by `signoff sim` of ota_loop at tt;
after the fix op_error_mv is under 0.001 and the output op error under 2.3 mV at tt and ss_1v62_m40C.
