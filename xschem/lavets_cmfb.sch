v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* lavets_cmfb.sch   switched-capacitor common-mode feedback
* ------------------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -140 0 0 {name=p3 lab=out_p}
C {devices/ipin.sym} -600 -110 0 0 {name=p4 lab=out_n}
C {devices/opin.sym} -600 -80 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -600 -50 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -600 -20 0 0 {name=p7 lab=vbref}
C {devices/ipin.sym} -600 10 0 0 {name=p8 lab=reset}
C {devices/ipin.sym} -600 40 0 0 {name=p9 lab=reset_b}
C {devices/ipin.sym} -600 70 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -600 100 0 0 {name=p11 lab=p1_b}
C {devices/ipin.sym} -600 130 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -600 160 0 0 {name=p13 lab=p2_b}
T {The refresh capacitors take vcm and vbref in p2 and join the sense capacitors in p1, the hold phase.
The sampler's top-plate switches kick the output common mode at the end of p2, and a refresh
that opened then would carry the kick into the settled output common mode.} 200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CSenseP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CSenseP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l3 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l4 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CSenseN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l5 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l6 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CSenseN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l7 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l8 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CRefreshP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l9 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l10 sig_type=std_logic lab=refresh_bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -200 0 0 {name=CRefreshN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l11 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l12 sig_type=std_logic lab=refresh_bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -500 0 0 {name=CRefreshP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l117 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l118 sig_type=std_logic lab=refresh_bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -500 0 0 {name=CRefreshN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -530 0 0 {name=l119 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 2200 -470 0 0 {name=l120 sig_type=std_logic lab=refresh_bottom_n}
T {two units a side, since the switch charge and the settling ratio both scale with 1/Cr} 1740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -200 0 0 {name=MP2BotPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l13 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l14 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lvt, minimum and equal W, so both halves conduct at ss and their charges cancel} 2540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=MP2BotPP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l17 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l18 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MP2TopPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l21 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 220 130 0 0 {name=l23 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 220 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MP2TopPP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l25 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 580 100 0 0 {name=l26 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 620 70 0 0 {name=l27 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 620 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MP2BotNN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l29 sig_type=std_logic lab=refresh_bottom_n}
C {devices/lab_pin.sym} 980 100 0 0 {name=l30 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=MP2BotNP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l33 sig_type=std_logic lab=refresh_bottom_n}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l34 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 0 {name=MP2TopNN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l37 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l38 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l39 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MP2TopNP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l41 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l42 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l43 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 100 0 0 {name=MP1BotPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l45 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l46 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l47 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 100 0 0 {name=MP1BotPP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l49 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l50 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l51 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MP1TopPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l53 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l55 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 220 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MP1TopPP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l57 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 620 370 0 0 {name=l59 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MP1BotNN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l61 sig_type=std_logic lab=refresh_bottom_n}
C {devices/lab_pin.sym} 980 400 0 0 {name=l62 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l63 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MP1BotNP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l65 sig_type=std_logic lab=refresh_bottom_n}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l66 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l67 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MP1TopNN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l69 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l71 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MP1TopNP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l73 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l74 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l75 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=MRstCmN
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
C {devices/lab_pin.sym} 2620 370 0 0 {name=l77 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l78 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l79 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 400 0 0 {name=MRstCmP
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l81 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l82 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l83 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MRstBPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l85 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_pin.sym} 180 700 0 0 {name=l86 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 220 730 0 0 {name=l87 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 700 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MRstBPP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 0 {name=l89 sig_type=std_logic lab=refresh_bottom_p}
C {devices/lab_pin.sym} 580 700 0 0 {name=l90 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 620 670 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 700 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MRstTPN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l93 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 980 700 0 0 {name=l94 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l95 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=MRstTPP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l97 sig_type=std_logic lab=refresh_top_p}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l98 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l99 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=MRstBNN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l101 sig_type=std_logic lab=refresh_bottom_n}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l102 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l103 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 700 0 0 {name=MRstBNP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l105 sig_type=std_logic lab=refresh_bottom_n}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l106 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 700 0 0 {name=MRstTNN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l109 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l110 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l111 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 700 0 0 {name=MRstTNP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l113 sig_type=std_logic lab=refresh_top_n}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l114 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l115 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l116 sig_type=std_logic lab=vdd}
