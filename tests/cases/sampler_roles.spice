* ------------------------------------------------------------------------
* sampler_roles.spice   sampler switches with role and phase gates
* ------------------------------------------------------------------------
* Two role switches by gate net (one on a continuation line), two phase
* switches, a capacitor, and a role-gated device outside the sampler.

.subckt lavets_sampler vdd vss vin_p vin_n sum_p sum_n out_p out_n vcm vxcm reset reset_b p1 p1_b p1e p2 p2_b p2e role1 role1_b role2 role2_b role4 role4_b
X0 input_g4_n p1_b vin_n vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X1 input_g4_n role4_b vin_n vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=16 l=0.35
XMTopSroleG1P top_g1_p
+ role1_b sum_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMTopSG1P top_g1_p p2e sum_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
X2 sum_n out_n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends

.subckt lavets_other a role1 vss
X0 a role1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
