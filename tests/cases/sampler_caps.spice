* ------------------------------------------------------------------------
* sampler_caps.spice   sampler capacitors with known coefficients
* ------------------------------------------------------------------------
* Units of 2 x 2 um. Each half has one Cs unit, two switched units and
* four Ci units, with wire capacitors beside them. With 40 fF units Cs is
* 121 fF at the fast speed and 41 fF at the slow one. Ci is 168 fF in the
* p half, because the 2 fF from sum_p to out_n counts against it, and
* 170 fF in the n half.

.subckt lavets_sampler vdd vss vin_p vin_n sum_p sum_n out_p out_n vcm vxcm
+ reset reset_b p1 p1_b p1e p2 p2_b p2e p1g p1g_b p1eg p2g p2g_b p2eg hold hold_b
X0 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 top_group_p bottom_group_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X2 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 top_group_n bottom_group_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2
X8 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X13 bottom_p p1_b vin_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
C0 out_p sum_p 10f
C1 sum_p out_n 2e-15
C2 bottom_p top_p 1f
C3 sum_p vss 50f
C4 top_group_p sum_p 3f
C5 sum_n out_n 10f
C6 bottom_n top_n 1f
.ends lavets_sampler

.subckt lavets_ota vdd vss sum_p sum_n out_p out_n
X0 sum_p out_p sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends lavets_ota
