v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
lavets_clkgen.sch   non-overlapping phases, role lines, reset drivers
------------------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
T {Each family starts only after the other family's main phase (p1, p2) has fallen at its load.
Taking the start gates from the driven phases and not from p1_late, p2_late puts the output
drivers inside the loop, so a slow driver at ss, 1.98 V, -40 C widens the gap instead of eating it.
The p2 family is held off while reset is asserted, because Cs would otherwise carry its sampled
common mode into vcm through the reset outputs every period.
speed and double_speed pass two flip-flops on the fall of clk, taken after the run gate so that
nothing toggles in power-down, and the role flip-flops read only the second stage.
The role flip-flops are clocked by the fall of p2e, so a group changes role with its top plate off
the summing node and its bottom plate still on the output, and a period runs at the code present
at the fall of p2e before it. p2e does not run in reset, so there they are clocked by the fall of p1
instead, a few gate delays after the synchronizer has moved on the fall of clk. Through the clk-high
half that follows, the role lines therefore already equal the synchronizer. Reset is released on a
rising clk edge, inside that half, and the extra role clock edge that its fall gives while p1 is high
reloads the value that the role flip-flops hold, so no role line moves while p1e or p1 is high.
While run is low every flip-flop is cleared and each group sits in the integrating role (a = 1/16).} -40 -380 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 90 0 0 {name=p4 lab=run}
C {ipin.sym} -200 120 0 0 {name=p5 lab=speed}
C {ipin.sym} -200 150 0 0 {name=p6 lab=double_speed}
C {ipin.sym} -200 180 0 0 {name=p7 lab=reset_in}
C {opin.sym} -200 210 0 0 {name=p8 lab=reset}
C {opin.sym} -200 240 0 0 {name=p9 lab=reset_b}
C {opin.sym} -200 270 0 0 {name=p10 lab=p1}
C {opin.sym} -200 300 0 0 {name=p11 lab=p1_b}
C {opin.sym} -200 330 0 0 {name=p12 lab=p1e}
C {opin.sym} -200 360 0 0 {name=p13 lab=p2}
C {opin.sym} -200 390 0 0 {name=p14 lab=p2_b}
C {opin.sym} -200 420 0 0 {name=p15 lab=p2e}
C {opin.sym} -200 450 0 0 {name=p16 lab=role1}
C {opin.sym} -200 480 0 0 {name=p17 lab=role1_b}
C {opin.sym} -200 510 0 0 {name=p18 lab=role2}
C {opin.sym} -200 540 0 0 {name=p19 lab=role2_b}
C {opin.sym} -200 570 0 0 {name=p20 lab=role4}
C {opin.sym} -200 600 0 0 {name=p21 lab=role4_b}
T {clock gate and run} 140 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 200 0 0 0 {name=xclk_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 20 0 0 {name=l2 sig_type=std_logic lab=run}
C {lab_pin.sym} 260 0 0 1 {name=l3 sig_type=std_logic lab=clk_run_b}
C {sky130_stdcells/inv_1.sym} 200 140 0 0 {name=xclk_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 140 0 0 {name=l4 sig_type=std_logic lab=clk_run_b}
C {lab_pin.sym} 240 140 0 1 {name=l5 sig_type=std_logic lab=clk_run}
C {sky130_stdcells/inv_1.sym} 200 280 0 0 {name=xrun_inv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 280 0 0 {name=l6 sig_type=std_logic lab=run}
C {lab_pin.sym} 240 280 0 1 {name=l7 sig_type=std_logic lab=run_b}
T {phase 1 chain} 640 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 700 0 0 0 {name=xp1_start VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 -20 0 0 {name=l8 sig_type=std_logic lab=clk_run_b}
C {lab_pin.sym} 640 20 0 0 {name=l9 sig_type=std_logic lab=p2}
C {lab_pin.sym} 760 0 0 1 {name=l10 sig_type=std_logic lab=p1_start}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 140 0 0 {name=xp1_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 140 0 0 {name=l11 sig_type=std_logic lab=p1_gap}
C {lab_pin.sym} 740 140 0 1 {name=l12 sig_type=std_logic lab=p1_early}
T {adds to the gap} 800 130 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 280 0 0 {name=xp1_lead1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 280 0 0 {name=l13 sig_type=std_logic lab=p1_early}
C {lab_pin.sym} 740 280 0 1 {name=l14 sig_type=std_logic lab=p1_lead1}
T {three cells of early-copy lead, 0.9 ns at ff} 800 270 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 420 0 0 {name=xp1_lead2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 420 0 0 {name=l15 sig_type=std_logic lab=p1_lead1}
C {lab_pin.sym} 740 420 0 1 {name=l16 sig_type=std_logic lab=p1_lead2}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 560 0 0 {name=xp1_lead3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 560 0 0 {name=l17 sig_type=std_logic lab=p1_lead2}
C {lab_pin.sym} 740 560 0 1 {name=l18 sig_type=std_logic lab=p1_late_pre}
C {sky130_stdcells/buf_2.sym} 700 700 0 0 {name=xp1_late VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 700 0 0 {name=l19 sig_type=std_logic lab=p1_late_pre}
C {lab_pin.sym} 740 700 0 1 {name=l20 sig_type=std_logic lab=p1_late}
T {drives the inv_4 of p1_b} 800 690 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 840 0 0 {name=xp1_gap VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 840 0 0 {name=l117 sig_type=std_logic lab=p1_start}
C {lab_pin.sym} 740 840 0 1 {name=l118 sig_type=std_logic lab=p1_gap}
T {second gap cell, about 0.2 ns more gap at ss, 1.98 V, -40 C} 800 830 0 0 0.25 0.25 {}
T {phase 2 chain} 1140 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/nor4_1.sym} 1200 0 0 0 {name=xp2_start VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -60 0 0 {name=l21 sig_type=std_logic lab=clk_run}
C {lab_pin.sym} 1140 -20 0 0 {name=l22 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1140 20 0 0 {name=l23 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1140 60 0 0 {name=l121 sig_type=std_logic lab=reset_pre}
C {lab_pin.sym} 1260 0 0 1 {name=l24 sig_type=std_logic lab=p2_start}
T {p2 family off in reset} 1300 -10 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 140 0 0 {name=xp2_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 140 0 0 {name=l25 sig_type=std_logic lab=p2_gap}
C {lab_pin.sym} 1240 140 0 1 {name=l26 sig_type=std_logic lab=p2_early}
T {adds to the gap} 1300 130 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 280 0 0 {name=xp2_lead1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 280 0 0 {name=l27 sig_type=std_logic lab=p2_early}
C {lab_pin.sym} 1240 280 0 1 {name=l28 sig_type=std_logic lab=p2_lead1}
T {three cells of early-copy lead, 0.9 ns at ff} 1300 270 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 420 0 0 {name=xp2_lead2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 420 0 0 {name=l29 sig_type=std_logic lab=p2_lead1}
C {lab_pin.sym} 1240 420 0 1 {name=l30 sig_type=std_logic lab=p2_lead2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 560 0 0 {name=xp2_lead3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 560 0 0 {name=l31 sig_type=std_logic lab=p2_lead2}
C {lab_pin.sym} 1240 560 0 1 {name=l32 sig_type=std_logic lab=p2_late_pre}
C {sky130_stdcells/buf_2.sym} 1200 700 0 0 {name=xp2_late VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 700 0 0 {name=l33 sig_type=std_logic lab=p2_late_pre}
C {lab_pin.sym} 1240 700 0 1 {name=l34 sig_type=std_logic lab=p2_late}
T {drives the inv_4 of p2_b} 1300 690 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 840 0 0 {name=xp2_gap VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 840 0 0 {name=l119 sig_type=std_logic lab=p2_start}
C {lab_pin.sym} 1240 840 0 1 {name=l120 sig_type=std_logic lab=p2_gap}
T {second gap cell, about 0.2 ns more gap at ss, 1.98 V, -40 C} 1300 830 0 0 0.25 0.25 {}
T {role synchronizer and clock} 1640 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 1700 0 0 0 {name=xspeed_sync1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1610 -20 0 0 {name=l126 sig_type=std_logic lab=clk_run_b}
C {lab_pin.sym} 1610 0 0 0 {name=l127 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1610 20 0 0 {name=l128 sig_type=std_logic lab=run}
C {lab_pin.sym} 1790 -20 0 1 {name=l129 sig_type=std_logic lab=speed_s1}
T {rises at the fall of clk} 1800 -10 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 1700 140 0 0 {name=xspeed_sync2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1610 120 0 0 {name=l130 sig_type=std_logic lab=clk_run_b}
C {lab_pin.sym} 1610 140 0 0 {name=l131 sig_type=std_logic lab=speed_s1}
C {lab_pin.sym} 1610 160 0 0 {name=l132 sig_type=std_logic lab=run}
C {lab_pin.sym} 1790 120 0 1 {name=l133 sig_type=std_logic lab=speed_s2}
C {sky130_stdcells/dfrtp_1.sym} 1700 280 0 0 {name=xdouble_sync1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1610 260 0 0 {name=l134 sig_type=std_logic lab=clk_run_b}
C {lab_pin.sym} 1610 280 0 0 {name=l135 sig_type=std_logic lab=double_speed}
C {lab_pin.sym} 1610 300 0 0 {name=l136 sig_type=std_logic lab=run}
C {lab_pin.sym} 1790 260 0 1 {name=l137 sig_type=std_logic lab=double_s1}
C {sky130_stdcells/dfrtp_1.sym} 1700 420 0 0 {name=xdouble_sync2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1610 400 0 0 {name=l138 sig_type=std_logic lab=clk_run_b}
C {lab_pin.sym} 1610 420 0 0 {name=l139 sig_type=std_logic lab=double_s1}
C {lab_pin.sym} 1610 440 0 0 {name=l140 sig_type=std_logic lab=run}
C {lab_pin.sym} 1790 400 0 1 {name=l141 sig_type=std_logic lab=double_s2}
C {sky130_stdcells/or2_0.sym} 1700 560 0 0 {name=xrole1_d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 540 0 0 {name=l142 sig_type=std_logic lab=speed_s2}
C {lab_pin.sym} 1640 580 0 0 {name=l143 sig_type=std_logic lab=double_s2}
C {lab_pin.sym} 1760 560 0 1 {name=l144 sig_type=std_logic lab=role1_d}
C {sky130_stdcells/and2_0.sym} 1700 700 0 0 {name=xrole4_d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 680 0 0 {name=l145 sig_type=std_logic lab=speed_s2}
C {lab_pin.sym} 1640 720 0 0 {name=l146 sig_type=std_logic lab=double_s2}
C {lab_pin.sym} 1760 700 0 1 {name=l147 sig_type=std_logic lab=role4_d}
C {sky130_stdcells/a21oi_1.sym} 1700 840 0 0 {name=xrole_clock VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 800 0 0 {name=l148 sig_type=std_logic lab=reset_pre}
C {lab_pin.sym} 1620 840 0 0 {name=l149 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1620 880 0 0 {name=l150 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1780 840 0 1 {name=l151 sig_type=std_logic lab=role_clock}
T {rises at the fall of p2e, or of p1 in reset} 1820 830 0 0 0.25 0.25 {}
T {phase 1 drivers} 2140 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_4.sym} 2200 0 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 0 0 0 {name=l45 sig_type=std_logic lab=p1_late}
C {lab_pin.sym} 2240 0 0 1 {name=l46 sig_type=std_logic lab=p1}
T {150 fF} 2300 -10 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 2200 140 0 0 {name=xp1_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 140 0 0 {name=l47 sig_type=std_logic lab=p1_late}
C {lab_pin.sym} 2240 140 0 1 {name=l48 sig_type=std_logic lab=p1_b}
T {150 fF} 2300 130 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 2200 280 0 0 {name=xp1e VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2140 260 0 0 {name=l49 sig_type=std_logic lab=p1_early}
C {lab_pin.sym} 2140 300 0 0 {name=l50 sig_type=std_logic lab=p1_late}
C {lab_pin.sym} 2260 280 0 1 {name=l51 sig_type=std_logic lab=p1e}
T {100 fF} 2300 270 0 0 0.25 0.25 {}
T {phase 2 drivers} 2640 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_4.sym} 2700 0 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2660 0 0 0 {name=l62 sig_type=std_logic lab=p2_late}
C {lab_pin.sym} 2740 0 0 1 {name=l63 sig_type=std_logic lab=p2}
T {150 fF} 2800 -10 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 2700 140 0 0 {name=xp2_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2660 140 0 0 {name=l64 sig_type=std_logic lab=p2_late}
C {lab_pin.sym} 2740 140 0 1 {name=l65 sig_type=std_logic lab=p2_b}
T {150 fF} 2800 130 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 2700 280 0 0 {name=xp2e VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2640 260 0 0 {name=l66 sig_type=std_logic lab=p2_early}
C {lab_pin.sym} 2640 300 0 0 {name=l67 sig_type=std_logic lab=p2_late}
C {lab_pin.sym} 2760 280 0 1 {name=l68 sig_type=std_logic lab=p2e}
T {100 fF} 2800 270 0 0 0.25 0.25 {}
T {reset drivers} 3140 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_2.sym} 3200 0 0 0 {name=xreset_in VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 0 0 0 {name=l79 sig_type=std_logic lab=reset_in}
C {lab_pin.sym} 3240 0 0 1 {name=l80 sig_type=std_logic lab=reset_pre}
C {sky130_stdcells/buf_2.sym} 3200 140 0 0 {name=xreset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 140 0 0 {name=l81 sig_type=std_logic lab=reset_pre}
C {lab_pin.sym} 3240 140 0 1 {name=l82 sig_type=std_logic lab=reset}
T {150 fF} 3300 130 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 3200 280 0 0 {name=xreset_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 280 0 0 {name=l83 sig_type=std_logic lab=reset_pre}
C {lab_pin.sym} 3240 280 0 1 {name=l84 sig_type=std_logic lab=reset_b}
T {150 fF} 3300 270 0 0 0.25 0.25 {}
T {wire load estimate} 3640 -80 0 0 0.4 0.4 {}
C {capa.sym} 3700 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3700 -30 0 0 {name=l85 sig_type=std_logic lab=p1}
C {lab_pin.sym} 3700 30 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 3820 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3820 -30 0 0 {name=l87 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 3820 30 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 3940 0 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3940 -30 0 0 {name=l89 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 3940 30 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 4060 0 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 4060 -30 0 0 {name=l91 sig_type=std_logic lab=p2}
C {lab_pin.sym} 4060 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 3700 120 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3700 90 0 0 {name=l93 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 3700 150 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 3820 120 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3820 90 0 0 {name=l95 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 3820 150 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 3940 120 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3940 90 0 0 {name=l97 sig_type=std_logic lab=role1}
C {lab_pin.sym} 3940 150 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 4060 120 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 4060 90 0 0 {name=l99 sig_type=std_logic lab=role1_b}
C {lab_pin.sym} 4060 150 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 3700 240 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3700 210 0 0 {name=l101 sig_type=std_logic lab=role2}
C {lab_pin.sym} 3700 270 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 3820 240 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3820 210 0 0 {name=l103 sig_type=std_logic lab=role2_b}
C {lab_pin.sym} 3820 270 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 3940 240 0 0 {name=Cw11 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3940 210 0 0 {name=l105 sig_type=std_logic lab=role4}
C {lab_pin.sym} 3940 270 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 4060 240 0 0 {name=Cw12 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 4060 210 0 0 {name=l107 sig_type=std_logic lab=role4_b}
C {lab_pin.sym} 4060 270 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 3700 360 0 0 {name=Cw13 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3700 330 0 0 {name=l109 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3700 390 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 3820 360 0 0 {name=Cw14 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3820 330 0 0 {name=l111 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 3820 390 0 0 {name=l112 sig_type=std_logic lab=vss}
T {role flip-flops} 4640 -80 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrbp_1.sym} 4700 0 0 0 {name=xrole1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4610 -20 0 0 {name=l152 sig_type=std_logic lab=role_clock}
C {lab_pin.sym} 4610 0 0 0 {name=l153 sig_type=std_logic lab=role1_d}
C {lab_pin.sym} 4610 20 0 0 {name=l154 sig_type=std_logic lab=run}
C {lab_pin.sym} 4790 -20 0 1 {name=l155 sig_type=std_logic lab=role1}
C {lab_pin.sym} 4790 0 0 1 {name=l156 sig_type=std_logic lab=role1_b}
T {40 fF on each output, driven by the flip-flop itself} 4850 -30 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrbp_1.sym} 4700 140 0 0 {name=xrole2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4610 120 0 0 {name=l157 sig_type=std_logic lab=role_clock}
C {lab_pin.sym} 4610 140 0 0 {name=l158 sig_type=std_logic lab=speed_s2}
C {lab_pin.sym} 4610 160 0 0 {name=l159 sig_type=std_logic lab=run}
C {lab_pin.sym} 4790 120 0 1 {name=l160 sig_type=std_logic lab=role2}
C {lab_pin.sym} 4790 140 0 1 {name=l161 sig_type=std_logic lab=role2_b}
T {75 fF on each output} 4850 110 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrbp_2.sym} 4700 280 0 0 {name=xrole4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4610 260 0 0 {name=l162 sig_type=std_logic lab=role_clock}
C {lab_pin.sym} 4610 280 0 0 {name=l163 sig_type=std_logic lab=role4_d}
C {lab_pin.sym} 4610 300 0 0 {name=l164 sig_type=std_logic lab=run}
C {lab_pin.sym} 4790 260 0 1 {name=l165 sig_type=std_logic lab=role4}
C {lab_pin.sym} 4790 280 0 1 {name=l166 sig_type=std_logic lab=role4_b}
T {150 fF on each output} 4850 250 0 0 0.25 0.25 {}
