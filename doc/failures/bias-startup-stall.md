# Bias start-up stalls at the slow corner

The first start-up device connected vgp to vgn. At ss, 1.62 V and -40 C the PMOS and NMOS
diodes then share the supply with Vtp + Vtn close to 1.6 V, so both nodes settled near 0.58 V
with almost no core current and the core took about 780 ns to leave that state.
MS1 now pulls vgp toward vss (through MS3, open in power-down) until MS2 clears the start node.
Shown by `signoff sim /tmp/lavets/bias.toml bias_start --corner ss_1v62_m40C`: core settling
from enable went from 784 ns to 45 ns, and bias_ready from 754 ns to 210 ns.
