v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* lavets_ota.sch   folded-cascode OTA, fully differential
* ------------------------------------------------------------------------} -600 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -140 0 0 {name=p3 lab=sum_p}
C {devices/ipin.sym} -600 -110 0 0 {name=p4 lab=sum_n}
C {devices/opin.sym} -600 -80 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -600 -50 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -600 -20 0 0 {name=p7 lab=cmfb}
C {devices/iopin.sym} -600 10 0 0 {name=p8 lab=iref_p}
C {devices/iopin.sym} -600 40 0 0 {name=p9 lab=iref_n}
C {devices/ipin.sym} -600 70 0 0 {name=p10 lab=enable}
C {devices/ipin.sym} -600 100 0 0 {name=p11 lab=reset}
C {devices/ipin.sym} -600 130 0 0 {name=p12 lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MTail
L=1
W=48
nf=2
mult=1
ad=6.96
pd=48.58
as=13.92
ps=97.16
nrd=0.006 nrs=0.006
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {6 reference units, 60 uA} 140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MInP
L=0.8
W=240
nf=12
mult=1
ad=34.8
pd=243.48
as=40.6
ps=284.06
nrd=0.001208 nrs=0.001208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l5 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {own n-well on vdd to lift the tail at ff hot, W 240 for a 1.1 mV sigma pair offset} 540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MInN
L=0.8
W=240
nf=12
mult=1
ad=34.8
pd=243.48
as=40.6
ps=284.06
nrd=0.001208 nrs=0.001208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l9 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l10 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {own n-well on vdd to lift the tail at ff hot, W 240 for a 1.1 mV sigma pair offset} 940 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MSinkP
L=3
W=42
nf=3
mult=1
ad=8.12
pd=57.16
as=8.12
ps=57.16
nrd=0.0069 nrs=0.0069
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l13 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l14 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {7 units of the vbref device, W/L 14 for a 0.23 V Vdsat at ff hot, L 3 for gds and offset} 1340 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MSinkN
L=3
W=42
nf=3
mult=1
ad=8.12
pd=57.16
as=8.12
ps=57.16
nrd=0.0069 nrs=0.0069
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l17 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l18 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {7 units of the vbref device, W/L 14 for a 0.23 V Vdsat at ff hot, L 3 for gds and offset} 1740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MCasNP
L=1
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l21 sig_type=std_logic lab=branch_p}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l22 sig_type=std_logic lab=iref_n}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l23 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MCasNN
L=1
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l25 sig_type=std_logic lab=branch_n}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l26 sig_type=std_logic lab=iref_n}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l27 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MTopP
L=1
W=32
nf=2
mult=1
ad=4.64
pd=32.58
as=9.28
ps=65.16
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l29 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l30 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {4 reference units, 40 uA} 2940 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MTopN
L=1
W=32
nf=2
mult=1
ad=4.64
pd=32.58
as=9.28
ps=65.16
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l33 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 180 100 0 0 {name=l34 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 220 70 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 100 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {4 reference units, 40 uA} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MCasPP
L=0.5
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=branch_p}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=iref_p}
C {devices/lab_pin.sym} 620 70 0 0 {name=l39 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MCasPN
L=0.5
W=16
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l41 sig_type=std_logic lab=branch_n}
C {devices/lab_pin.sym} 980 100 0 0 {name=l42 sig_type=std_logic lab=iref_p}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l43 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MRefP
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l45 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l46 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MRefPC
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l49 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l50 sig_type=std_logic lab=iref_p}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l51 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 100 0 0 {name=RBiasP
W=0.35
L=33
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l53 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l54 sig_type=std_logic lab=iref_p}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l55 sig_type=std_logic lab=vss}
T {sets the source devices' Vsd} 2140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=RBiasN
W=0.35
L=31
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l56 sig_type=std_logic lab=iref_n}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l57 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {sets the sinks' Vds, about 0.14 V over Vdsat hot} 2540 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MRefNC
L=1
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
C {devices/lab_pin.sym} 3020 70 0 0 {name=l59 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l60 sig_type=std_logic lab=iref_n}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l61 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MRefN
L=3
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l63 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 180 400 0 0 {name=l64 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 220 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {one vbref unit} 140 445 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 400 0 0 {name=XEnable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 400 0 0 {name=l67 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 640 400 0 0 {name=l68 sig_type=std_logic lab=enable_b}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MOffP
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l69 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MOffPC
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l73 sig_type=std_logic lab=iref_p}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l74 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MOffN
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
C {devices/lab_pin.sym} 1820 370 0 0 {name=l77 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l78 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MOffNC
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
C {devices/lab_pin.sym} 2220 370 0 0 {name=l81 sig_type=std_logic lab=iref_n}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l82 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MOffCm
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
C {devices/lab_pin.sym} 2620 370 0 0 {name=l85 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l86 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l88 sig_type=std_logic lab=vss}
T {reset} 140 620 0 0 0.3 0.3 {}
T {In reset each output branch is cut from its output and tied to cmg, the sinks' gate node,
which is parted from cmfb. The sinks then settle where they balance the sources, and no
OTA current reaches vcm. On release cmg rejoins cmfb at that balance.} 1340 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MCutPN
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l89 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 700 0 0 {name=l90 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=l91 sig_type=std_logic lab=branch_p}
C {devices/lab_pin.sym} 220 700 0 0 {name=l92 sig_type=std_logic lab=vss}
T {branch to output, 40 uA, R_on under 1 kohm} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MCutPP
L=0.35
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l93 sig_type=std_logic lab=branch_p}
C {devices/lab_pin.sym} 580 700 0 0 {name=l94 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 620 730 0 0 {name=l95 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 620 700 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MCutNN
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l97 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 980 700 0 0 {name=l98 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l99 sig_type=std_logic lab=branch_n}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=MCutNP
L=0.35
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l101 sig_type=std_logic lab=branch_n}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l102 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l103 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=MDiodePN
L=0.2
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
C {devices/lab_pin.sym} 1820 670 0 0 {name=l105 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l106 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l107 sig_type=std_logic lab=branch_p}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {equal W, L 0.2 balances the halves at release} 1740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 700 0 0 {name=MDiodePP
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
C {devices/lab_pin.sym} 2220 670 0 0 {name=l109 sig_type=std_logic lab=branch_p}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l110 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l111 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 700 0 0 {name=MDiodeNN
L=0.2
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
C {devices/lab_pin.sym} 2620 670 0 0 {name=l113 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l114 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l115 sig_type=std_logic lab=branch_n}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 700 0 0 {name=MDiodeNP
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
C {devices/lab_pin.sym} 3020 670 0 0 {name=l117 sig_type=std_logic lab=branch_n}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l118 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l119 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MGateN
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
C {devices/lab_pin.sym} 220 970 0 0 {name=l121 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l122 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l123 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {equal W, channel charges cancel} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MGateP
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
C {devices/lab_pin.sym} 620 970 0 0 {name=l125 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l126 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l127 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MDummyL
L=0.8
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MDummyR
L=0.8
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {dummy pair segments at the ends of the pair's row, every terminal on vdd} 940 1045 0 0 0.2 0.2 {}
