Lavets mismatch runs
====================

The reset of the channel no longer rests on matched currents. While reset is
asserted the OTA's output branches are parted from the outputs and tied to
the sinks' gate node, so the sinks settle where they balance the sources and
no OTA current reaches vcm. The output offset is set by the OTA's own
mismatch, whose largest share came from the sinks. Every figure below is
from the schematics, with the kit's mismatch models and fixed seeds.

1 Wake common mode
------------------

The locked wake rows have no samples, so signoff/mismatch.toml includes
signoff/lavets.toml and adds two unlocked rows with ten samples at
ss_1v62_m40C on wake.ready_ns (1000 ns max) and wake.cm_error_mv (10 mV
max). `make mismatch` runs them as

    signoff sim signoff/mismatch.toml wake --corner ss_1v62_m40C --samples 10 --seed 7 -j 2 --out build/signoff/mismatch.wake

Each sample is the worst of the bench's three enable timings. The table
below gives every sample, and the first line is the run without mismatch.

WAKETABLE

2 Output offset
---------------

2.1 Where the sigma comes from
..............................

The output offset equals the OTA's input offset, because the averager's gain
from the summing node to the output is one. Each device's threshold sigma is
the kit's coefficient (sw_mm_vth0) over the square root of W L, and the
difference of a pair is that times the square root of 2. A current source's
share is referred to the input by its gm over the input pair's gm. The gm
values were read at the end of a 1 us transient of benches/core_fixture.spice
at tt (a scratch deck, not committed), before and after the change. The table
below gives each share in mV, one sigma, input-referred.

=========================  =============  ===========  =====  =====  ===========  =====  =====
Devices                    Model          Before W/L   gm     Share  After W/L    gm     Share
                                          (um)         ratio  (mV)   (um)         ratio  (mV)
=========================  =============  ===========  =====  =====  ===========  =====  =====
input pair MInP, MInN      pfet_01v8_lvt  120 / 0.8    1.00   1.57   240 / 0.8    1.00   1.11
sinks MSinkP, MSinkN       nfet_01v8      14 / 1       1.49   1.89   14 / 2       0.92   0.83
sources MTopP, MTopN       pfet_01v8      32 / 1       0.87   1.28   32 / 1       0.78   1.14
root sum of squares                                           2.77                       1.80
=========================  =============  ===========  =====  =====  ===========  =====  =====

The sinks were the largest share. A current source's share scales with
1/L at a fixed current, since its gm grows with the square root of W/L while
its threshold sigma falls with the square root of W L, so the sinks went to
L = 2 (their replica MRefN in the OTA and MREF in the bias with them). The
input pair doubled in width, which halves its area term. The charge that the
CMFB's switches inject is common mode and adds no differential offset. The
sampler's top-plate switches (1 and 2 um at L = 0.15) mismatch their
charge by about 10 aC sigma, about 0.2 mV over a 50 fF Cs. The reset
switches' charge is a one-off step that the settle fit of the offset bench
removes with the settling.

2.2 Draws
.........

The offset row (offset.output_mv, 3 sigma of 30 samples within 15 mV) was run
on CI's draw and on a second fixed seed, which `make mismatch` runs. The
table below gives both draws.

OFFSETTABLE
