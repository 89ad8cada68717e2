# Bias core settles slowly under its own gate load

With L = 2 PMOS and L = 4 NMOS units and a 30 uA vbref boost mirror, vgp and vgn carried
about 0.7 pF of gate area each at 4 to 5 uA, and the core current took 378 ns to settle within
5 % at tt. The units were cut to L = 1 (PMOS) and L = 2 (NMOS) at the same W/L, and the vbref
boost mirror was removed (its turn-off also dipped the core current by 4.7 %). vbref now uses
a 1 pF capacitor so it slews in time without help.
Shown by `signoff sim /tmp/lavets/bias.toml bias_start --corner tt`: 378 ns before, 40 ns after.
