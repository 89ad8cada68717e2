# Model THD taken from a fitted curve's extrapolation

The channel model drove its output through a fitted OTA curve, e(y) = (y / A)(1 + |y / V|^p),
and the model bench printed thd_db = -119.9 dB at tt (the CI run of revision 23379c5). The
fit put p at 8, the top of its grid, and its residual on the staircase was 12.2 uV rms at tt
(`signoff sim signoff/lavets.toml model --corner tt`, revision d4018fa, leaves extracted), while
the staircase's own departure from a straight line at 0.5 V output is 12.7 uV. The curve's
nonlinear part at 0.5 V was only 1.5 uV, so the THD came from the shape that the fit assumed
and not from the measured points. The 64-period step, which only the 1/4 speed fed, could not
show it.

Fix: the model's transfer is the staircase itself, a table of 41 points interpolated linearly,
and the bench prints the THD through that table beside the floor that the points' scatter
allows. At tt the table gives -103.64 dB and the transistors' own sine gives -74.71 dB
(doc/model.rst, section 4). The model holds no switch or sampling nonlinearity, so its THD is
a bound on the OTA's static share only.
