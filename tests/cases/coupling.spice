* coupling.spice   capacitors of a known answer for coupling.tcl
.subckt pair a b c
X0 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a b 1e-15
C1 b a 2e-15
C2 a c 0.5e-15
C3 b c 7e-15
C4 c c 9e-15
.ends
