v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* lavets_sampler.sch   bottom-plate sampling network and integrating caps
* ------------------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -140 0 0 {name=p3 lab=vin_p}
C {devices/ipin.sym} -600 -110 0 0 {name=p4 lab=vin_n}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=sum_p}
C {devices/iopin.sym} -600 -50 0 0 {name=p6 lab=sum_n}
C {devices/iopin.sym} -600 -20 0 0 {name=p7 lab=out_p}
C {devices/iopin.sym} -600 10 0 0 {name=p8 lab=out_n}
C {devices/ipin.sym} -600 40 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -600 70 0 0 {name=p10 lab=vxcm}
C {devices/ipin.sym} -600 100 0 0 {name=p11 lab=reset}
C {devices/ipin.sym} -600 130 0 0 {name=p12 lab=reset_b}
C {devices/ipin.sym} -600 160 0 0 {name=p13 lab=p1}
C {devices/ipin.sym} -600 190 0 0 {name=p14 lab=p1_b}
C {devices/ipin.sym} -600 220 0 0 {name=p15 lab=p1e}
C {devices/ipin.sym} -600 250 0 0 {name=p16 lab=p2}
C {devices/ipin.sym} -600 280 0 0 {name=p17 lab=p2_b}
C {devices/ipin.sym} -600 310 0 0 {name=p18 lab=p2e}
C {devices/ipin.sym} -600 340 0 0 {name=p19 lab=p1g}
C {devices/ipin.sym} -600 370 0 0 {name=p20 lab=p1g_b}
C {devices/ipin.sym} -600 400 0 0 {name=p21 lab=p1eg}
C {devices/ipin.sym} -600 430 0 0 {name=p22 lab=p2g}
C {devices/ipin.sym} -600 460 0 0 {name=p23 lab=p2g_b}
C {devices/ipin.sym} -600 490 0 0 {name=p24 lab=p2eg}
C {devices/ipin.sym} -600 520 0 0 {name=p25 lab=hold}
C {devices/ipin.sym} -600 550 0 0 {name=p26 lab=hold_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CIP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CIP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l3 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l4 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CIP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l5 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l6 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CIP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l7 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l8 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CIP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l9 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l10 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -200 0 0 {name=CIP6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l11 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l12 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -200 0 0 {name=CIP7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l13 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l14 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -200 0 0 {name=CIP8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l15 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l16 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CIP9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l17 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 200 130 0 0 {name=l18 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CIP10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l19 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 600 130 0 0 {name=l20 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CIP11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l21 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l22 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CIP12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l23 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l24 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=CIP13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l25 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l26 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=CIP14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l27 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l28 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 100 0 0 {name=CIP15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l29 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l30 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 100 0 0 {name=CSP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l31 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l32 sig_type=std_logic lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CSP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l33 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 200 430 0 0 {name=l34 sig_type=std_logic lab=bottom_group_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CSP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l35 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 600 430 0 0 {name=l36 sig_type=std_logic lab=bottom_group_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CSP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l37 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l38 sig_type=std_logic lab=bottom_group_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CSP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l39 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l40 sig_type=std_logic lab=bottom_group_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MInPN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l41 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l42 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l43 sig_type=std_logic lab=vin_p}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lvt gate, R*C under 6 ns at ss, -40 C} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MInPP
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l45 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l46 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l47 sig_type=std_logic lab=vin_p}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=MOutPN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l49 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l50 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l51 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 400 0 0 {name=MOutPP
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l53 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l54 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l55 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MInGPN
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l57 sig_type=std_logic lab=bottom_group_p}
C {devices/lab_pin.sym} 180 700 0 0 {name=l58 sig_type=std_logic lab=p1g}
C {devices/lab_pin.sym} 220 730 0 0 {name=l59 sig_type=std_logic lab=vin_p}
C {devices/lab_pin.sym} 220 700 0 0 {name=l60 sig_type=std_logic lab=vss}
T {4x, serves four units} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MInGPP
L=0.35
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l61 sig_type=std_logic lab=bottom_group_p}
C {devices/lab_pin.sym} 580 700 0 0 {name=l62 sig_type=std_logic lab=p1g_b}
C {devices/lab_pin.sym} 620 670 0 0 {name=l63 sig_type=std_logic lab=vin_p}
C {devices/lab_pin.sym} 620 700 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MOutGPN
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l65 sig_type=std_logic lab=bottom_group_p}
C {devices/lab_pin.sym} 980 700 0 0 {name=l66 sig_type=std_logic lab=p2g}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l67 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=MOutGPP
L=0.35
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l69 sig_type=std_logic lab=bottom_group_p}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l70 sig_type=std_logic lab=p2g_b}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l71 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MTopXP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l73 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l74 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l75 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MTopSP
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l77 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l78 sig_type=std_logic lab=p2e}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l79 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MTopGXP
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l81 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l82 sig_type=std_logic lab=p1eg}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l83 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MTopGSP
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l85 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l86 sig_type=std_logic lab=p2eg}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l87 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MHoldBPN
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l89 sig_type=std_logic lab=bottom_group_p}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l90 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MHoldBPP
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l93 sig_type=std_logic lab=bottom_group_p}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l94 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 620 970 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MHoldTP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l97 sig_type=std_logic lab=top_group_p}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l98 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l99 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MRstSP
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l101 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l102 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l103 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MRstOPN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l105 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l106 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=MRstOPP
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l109 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l110 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l111 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=CIN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l117 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l118 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=CIN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l119 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l120 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=CIN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l121 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l122 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=CIN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l123 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l124 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1300 0 0 {name=CIN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l125 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l126 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1300 0 0 {name=CIN6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1270 0 0 {name=l127 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2200 1330 0 0 {name=l128 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1300 0 0 {name=CIN7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1270 0 0 {name=l129 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2600 1330 0 0 {name=l130 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1300 0 0 {name=CIN8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1270 0 0 {name=l131 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 3000 1330 0 0 {name=l132 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=CIN9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l133 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l134 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CIN10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l135 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l136 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CIN11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l137 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l138 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CIN12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l139 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l140 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=CIN13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l141 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l142 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1600 0 0 {name=CIN14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1570 0 0 {name=l143 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2200 1630 0 0 {name=l144 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1600 0 0 {name=CIN15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1570 0 0 {name=l145 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2600 1630 0 0 {name=l146 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1600 0 0 {name=CSN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1570 0 0 {name=l147 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 3000 1630 0 0 {name=l148 sig_type=std_logic lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1900 0 0 {name=CSN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l149 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l150 sig_type=std_logic lab=bottom_group_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1900 0 0 {name=CSN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l151 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l152 sig_type=std_logic lab=bottom_group_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1900 0 0 {name=CSN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l153 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 1000 1930 0 0 {name=l154 sig_type=std_logic lab=bottom_group_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1900 0 0 {name=CSN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1870 0 0 {name=l155 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 1400 1930 0 0 {name=l156 sig_type=std_logic lab=bottom_group_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1900 0 0 {name=MInNN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l157 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l158 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l159 sig_type=std_logic lab=vin_n}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l160 sig_type=std_logic lab=vss}
T {lvt gate, R*C under 6 ns at ss, -40 C} 1740 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1900 0 0 {name=MInNP
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 1930 0 0 {name=l161 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 2180 1900 0 0 {name=l162 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 2220 1870 0 0 {name=l163 sig_type=std_logic lab=vin_n}
C {devices/lab_pin.sym} 2220 1900 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1900 0 0 {name=MOutNN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 1870 0 0 {name=l165 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=l166 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2620 1930 0 0 {name=l167 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2620 1900 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1900 0 0 {name=MOutNP
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 1930 0 0 {name=l169 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l170 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 3020 1870 0 0 {name=l171 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 3020 1900 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2200 0 0 {name=MInGNN
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l173 sig_type=std_logic lab=bottom_group_n}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l174 sig_type=std_logic lab=p1g}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l175 sig_type=std_logic lab=vin_n}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {4x, serves four units} 140 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2200 0 0 {name=MInGNP
L=0.35
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l177 sig_type=std_logic lab=bottom_group_n}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l178 sig_type=std_logic lab=p1g_b}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l179 sig_type=std_logic lab=vin_n}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2200 0 0 {name=MOutGNN
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l181 sig_type=std_logic lab=bottom_group_n}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l182 sig_type=std_logic lab=p2g}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l183 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2200 0 0 {name=MOutGNP
L=0.35
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l185 sig_type=std_logic lab=bottom_group_n}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l186 sig_type=std_logic lab=p2g_b}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l187 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MTopXN
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l189 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l190 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l191 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2200 0 0 {name=MTopSN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 2170 0 0 {name=l193 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2180 2200 0 0 {name=l194 sig_type=std_logic lab=p2e}
C {devices/lab_pin.sym} 2220 2230 0 0 {name=l195 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2220 2200 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2200 0 0 {name=MTopGXN
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 2170 0 0 {name=l197 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 2580 2200 0 0 {name=l198 sig_type=std_logic lab=p1eg}
C {devices/lab_pin.sym} 2620 2230 0 0 {name=l199 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 2620 2200 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2200 0 0 {name=MTopGSN
L=0.15
W=8
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3020 2170 0 0 {name=l201 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 2980 2200 0 0 {name=l202 sig_type=std_logic lab=p2eg}
C {devices/lab_pin.sym} 3020 2230 0 0 {name=l203 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 3020 2200 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2500 0 0 {name=MHoldBNN
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 2470 0 0 {name=l205 sig_type=std_logic lab=bottom_group_n}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l206 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 2530 0 0 {name=l207 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2500 0 0 {name=MHoldBNP
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l209 sig_type=std_logic lab=bottom_group_n}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l210 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l211 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=MHoldTN
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2470 0 0 {name=l213 sig_type=std_logic lab=top_group_n}
C {devices/lab_pin.sym} 980 2500 0 0 {name=l214 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 2530 0 0 {name=l215 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2500 0 0 {name=MRstSN
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 0 0 {name=l217 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=l218 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l219 sig_type=std_logic lab=vxcm}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2500 0 0 {name=MRstONN
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l221 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l222 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l223 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2500 0 0 {name=MRstONP
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 2530 0 0 {name=l225 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l226 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2220 2470 0 0 {name=l227 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 2500 0 0 {name=l228 sig_type=std_logic lab=vdd}
