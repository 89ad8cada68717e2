* ------------------------------------------------------------------------
* sampler_caps.spice   sampler capacitors with known coefficients
* ------------------------------------------------------------------------
* Units of 2 x 2 um, 40 fF each in the tests. Each half has Cs0, the groups
* G1, G2 and G4 (1, 2 and 4 units, G4 as two lines of m=2) and four fixed
* Ci units, with wire capacitors beside them. In the p half Cs0 is 41 fF,
* G1 43 fF, G2 80 fF, G4 160 fF and the fixed Ci 168 fF, because the 2 fF
* from sum_p to out_n counts against it. In the n half they are 41, 40, 80,
* 160 and 170 fF. The wire from top_g2_p to sum_p joins two summing-side
* nets and counts nowhere.

.subckt lavets_sampler vdd vss vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b
+ p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b
X0 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 top_g1_p bottom_g1_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 top_g2_p bottom_g2_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X3 top_g4_p bottom_g4_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X4 top_g4_p bottom_g4_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X5 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 top_g1_n bottom_g1_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 top_g2_n bottom_g2_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X12 top_g4_n bottom_g4_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X13 top_g4_n bottom_g4_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X14 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X19 bottom_p p1_b vin_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X20 top_g1_p role1 xcm_g1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 out_p sum_p 10f
C1 sum_p out_n 2e-15
C2 bottom_p top_p 1f
C3 sum_p vss 50f
C4 top_g2_p sum_p 3f
C5 bottom_g1_p top_g1_p 3f
C6 sum_n out_n 10f
C7 bottom_n top_n 1f
.ends lavets_sampler

.subckt lavets_ota vdd vss sum_p sum_n out_p out_n
X0 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends lavets_ota
