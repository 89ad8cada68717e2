# OTA loop gain collapses when hot

The ota_loop bench of `.ci/run` on revision 44afa8c (sampler, OTA and CMFB extracted) gave a p1
loop gain at 10 kHz of 58.8 dB at tt, 60.0 dB at ss_1v62_m40C and 28.7 dB at ff_1v98_85C, against
the 60 dB that the OTA is budgeted at every corner. `make crossings` on b42aae5 gave 22.5 to 41.0 dB
at the five crossings at 85 C and 58.2 to 61.7 dB at the cold ones. The first crossing run, on
c6ef9bc (schematic leaves, before the reset cut of the output branches and the longer sinks), gave
49.3 to 61.6 dB at the same hot crossings, so the loss came with those changes or with the
extraction. The phase margins hold (87.3 degrees at ff_1v98_85C), the frozen operating point was
within 1.7 mV of the transient's, and dc_gain_fast and dc_gain_slow at ff_1v98_85C are 0.9957 and
0.9951.

Cause: not traced. Not fixed. The devices added to each output branch (the reset cut, the diode
switches to cmg) and the sinks' Vds margin at L = 2 are where to look first.
