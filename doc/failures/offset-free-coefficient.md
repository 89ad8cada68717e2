# Offset fit with a free coefficient

The offset bench fitted final + start * (1 - a)^n to the 32 periods after reset with a free
coefficient, as the step benches do. With zero input the settling amplitude is only a few mV, the
fit is ill-conditioned, and two of 30 mismatch samples at tt extrapolated to -20.4 V and +17.0 V
while the other 28 lay within 7.3 mV. The settle fit now holds the coefficient at its nominal 1/16
and solves only for the final value and the start, which is linear. Refitting the same 30 raw
files gave offsets from -7.2 to 5.7 mV. Shown by `signoff sim signoff/lavets.toml offset --corner tt`
and by tools/step_fit.tcl settle on its raw files.
