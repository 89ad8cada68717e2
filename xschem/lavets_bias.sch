v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* lavets_bias.sch   beta-multiplier bias, start-up and references
* ------------------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=enable}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=iref_p}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=iref_n}
C {opin.sym} 0 -160 0 0 {name=p6 lab=vcm}
C {opin.sym} 0 -140 0 0 {name=p7 lab=vxcm}
C {opin.sym} 0 -120 0 0 {name=p8 lab=vbref}
C {opin.sym} 0 -100 0 0 {name=p9 lab=bias_ready}
T {beta multiplier core} -40 -40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 150 0 0 {name=MP1
L=1
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 180 0 0 {name=l18 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 150 0 1 {name=l19 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 60 120 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 150 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {W/L 2 unit, 5 uA} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP2
L=1
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 180 0 0 {name=l24 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 280 150 0 1 {name=l25 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 320 120 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 150 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {W/L 2 unit, 5 uA} 260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 150 0 0 {name=MN1
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 120 0 0 {name=l30 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 540 150 0 1 {name=l31 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 580 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l33 sig_type=std_logic lab=vss}
T {long L unit, 5 uA} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 150 0 0 {name=MN2
L=2
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 120 0 0 {name=l36 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 800 150 0 1 {name=l37 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 840 180 0 0 {name=l38 sig_type=std_logic lab=ns}
C {lab_pin.sym} 840 150 0 0 {name=l39 sig_type=std_logic lab=vss}
T {K = 4 against MN1} 780 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 150 0 0 {name=R1
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 180 0 0 {name=l42 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1080 120 0 0 {name=l43 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1060 150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sets the 5 uA core current} 1040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 150 0 0 {name=R2
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1340 180 0 0 {name=l47 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1340 120 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 150 0 1 {name=l49 sig_type=std_logic lab=vss}
T {sets the 5 uA core current} 1300 200 0 0 0.2 0.2 {}
T {start-up} -40 380 0 0 0.4 0.4 {}
T {MS1 pulls vgp low while start is high. MS2 clears start once vgn
is above Vtn, which leaves the path with leakage only.} 640 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 570 0 0 {name=MS1
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 540 0 0 {name=l54 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 570 0 1 {name=l55 sig_type=std_logic lab=start}
C {lab_pin.sym} 60 600 0 0 {name=l56 sig_type=std_logic lab=sj}
C {lab_pin.sym} 60 570 0 0 {name=l57 sig_type=std_logic lab=vss}
T {narrow, kick only} 0 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 570 0 0 {name=MS3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 540 0 0 {name=l60 sig_type=std_logic lab=sj}
C {lab_pin.sym} 280 570 0 1 {name=l61 sig_type=std_logic lab=enable}
C {lab_pin.sym} 320 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 570 0 0 {name=l63 sig_type=std_logic lab=vss}
T {open in power-down} 260 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 570 0 0 {name=MS2
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 540 0 0 {name=l66 sig_type=std_logic lab=start}
C {lab_pin.sym} 540 570 0 1 {name=l67 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 580 600 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 570 0 0 {name=l69 sig_type=std_logic lab=vss}
T {clears start above Vtn} 520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 570 0 0 {name=MS4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 600 0 0 {name=l72 sig_type=std_logic lab=start}
C {lab_pin.sym} 800 570 0 1 {name=l73 sig_type=std_logic lab=enable}
C {lab_pin.sym} 840 540 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 570 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {presets start high} 780 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 570 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 540 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l79 sig_type=std_logic lab=start}
T {lifts start on a supply ramp} 1040 620 0 0 0.2 0.2 {}
T {power-down} -40 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 990 0 0 {name=MD1
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 1020 0 0 {name=l83 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 990 0 1 {name=l84 sig_type=std_logic lab=enable}
C {lab_pin.sym} 60 960 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 990 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {long L for low leakage} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 990 0 0 {name=MD2
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 960 0 0 {name=l89 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 280 990 0 1 {name=l90 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 320 1020 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 990 0 0 {name=l92 sig_type=std_logic lab=vss}
T {long L for low leakage} 260 1040 0 0 0.2 0.2 {}
T {current outputs and vbref} -40 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1410 0 0 {name=MO1
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 1440 0 0 {name=l96 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 20 1410 0 1 {name=l97 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 60 1380 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1410 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {two units, 10 uA} 0 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1410 0 0 {name=MO2
L=4
W=32
nf=8
mult=1
ad=4.64
as=5.22
pd=34.32
ps=38.61
nrd=0.00906
nrs=0.00906
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1380 0 0 {name=l102 sig_type=std_logic lab=iref_p}
C {lab_pin.sym} 280 1410 0 1 {name=l103 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 320 1440 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1410 0 0 {name=l105 sig_type=std_logic lab=vss}
T {W/L 8, Vdsat near 0.1 V, long L against its low Vds} 260 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1410 0 0 {name=MO3
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1440 0 0 {name=l108 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 540 1410 0 1 {name=l109 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 580 1380 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1410 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {two units, 10 uA} 520 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1410 0 0 {name=MREF
L=3
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483
nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 1380 0 0 {name=l114 sig_type=std_logic lab=vbref_s}
C {lab_pin.sym} 800 1410 0 1 {name=l115 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 840 1440 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1410 0 0 {name=l117 sig_type=std_logic lab=vss}
T {unit of the OTA sinks, W 6, L 3} 780 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1410 0 0 {name=CB model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 1380 0 0 {name=l120 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1080 1440 0 0 {name=l121 sig_type=std_logic lab=vss}
T {1 pF, slews in 100 ns at ss} 1040 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1410 0 0 {name=MREFC
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1360 1380 0 0 {name=l500 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1320 1410 0 1 {name=l501 sig_type=std_logic lab=iref_n}
C {lab_pin.sym} 1360 1440 0 0 {name=l502 sig_type=std_logic lab=vbref_s}
C {lab_pin.sym} 1360 1410 0 0 {name=l503 sig_type=std_logic lab=vss}
T {cascode unit, holds MREF at the sinks Vds} 1300 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1410 0 0 {name=MO2P
L=1
W=4
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1380 0 0 {name=l504 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1410 0 1 {name=l505 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1620 1440 0 0 {name=l506 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 1620 1410 0 0 {name=l507 sig_type=std_logic lab=vdd}
T {two units, 10 uA} 1560 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1410 0 0 {name=MO2D
L=4
W=32
nf=8
mult=1
ad=4.64
as=5.22
pd=34.32
ps=38.61
nrd=0.00906
nrs=0.00906
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1880 1380 0 0 {name=l508 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 1840 1410 0 1 {name=l509 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 1880 1440 0 0 {name=l510 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1410 0 0 {name=l511 sig_type=std_logic lab=vss}
T {diode for MO2} 1820 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1410 0 0 {name=MOffRef
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 1380 0 0 {name=l512 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 2100 1410 0 1 {name=l513 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2140 1440 0 0 {name=l514 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 1410 0 0 {name=l515 sig_type=std_logic lab=vss}
T {vbref at vss in power-down} 2080 1460 0 0 0.2 0.2 {}
T {half-current detector} -40 1640 0 0 0.4 0.4 {}
T {A half-size copy of the MN2 branch with 3R: it sinks less than
MX1 supplies once the core current is past about half of nominal.} 640 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1830 0 0 {name=MX1
L=1
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 1860 0 0 {name=l126 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1830 0 1 {name=l127 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 60 1800 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1830 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {half unit} 0 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1830 0 0 {name=MX2
L=2
W=2
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1800 0 0 {name=l132 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 1830 0 1 {name=l133 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 320 1860 0 0 {name=l134 sig_type=std_logic lab=xs}
C {lab_pin.sym} 320 1830 0 0 {name=l135 sig_type=std_logic lab=vss}
T {half of MN2} 260 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 1830 0 0 {name=RX1
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 1860 0 0 {name=l138 sig_type=std_logic lab=xs}
C {lab_pin.sym} 560 1800 0 0 {name=l139 sig_type=std_logic lab=xr1}
C {lab_pin.sym} 540 1830 0 1 {name=l140 sig_type=std_logic lab=vss}
T {3R trips near half current} 520 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 1830 0 0 {name=RX2
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 1860 0 0 {name=l143 sig_type=std_logic lab=xr1}
C {lab_pin.sym} 820 1800 0 0 {name=l144 sig_type=std_logic lab=xr2}
C {lab_pin.sym} 800 1830 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 1830 0 0 {name=RX3
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 1860 0 0 {name=l147 sig_type=std_logic lab=xr2}
C {lab_pin.sym} 1080 1800 0 0 {name=l148 sig_type=std_logic lab=xr3}
C {lab_pin.sym} 1060 1830 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 1830 0 0 {name=RX4
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1340 1860 0 0 {name=l151 sig_type=std_logic lab=xr3}
C {lab_pin.sym} 1340 1800 0 0 {name=l152 sig_type=std_logic lab=xr4}
C {lab_pin.sym} 1320 1830 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1830 0 0 {name=RX5
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1860 0 0 {name=l155 sig_type=std_logic lab=xr4}
C {lab_pin.sym} 1600 1800 0 0 {name=l156 sig_type=std_logic lab=xr5}
C {lab_pin.sym} 1580 1830 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1860 1830 0 0 {name=RX6
L=25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1860 1860 0 0 {name=l159 sig_type=std_logic lab=xr5}
C {lab_pin.sym} 1860 1800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1830 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1830 0 0 {name=MX3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 1800 0 0 {name=l163 sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 1830 0 1 {name=l164 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 2140 1860 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 1830 0 0 {name=l166 sig_type=std_logic lab=vss}
T {low in power-down} 2080 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1830 0 0 {name=MX4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2400 1800 0 0 {name=l169 sig_type=std_logic lab=x}
C {lab_pin.sym} 2360 1830 0 1 {name=l170 sig_type=std_logic lab=start}
C {lab_pin.sym} 2400 1860 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1830 0 0 {name=l172 sig_type=std_logic lab=vss}
T {low until start clears} 2340 1880 0 0 0.2 0.2 {}
T {supply ramp detector} -40 2060 0 0 0.4 0.4 {}
T {While vdd rises faster than about 0.6 V/us, MK mirrors the CR
current above the MQ1 current and holds quiet low, which holds the
timer. The detector is ignored once ready is high, because after a
ramp the slope node stays near its trip point for some microseconds
and a small supply step would otherwise clear bias_ready.} 640 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2250 0 0 {name=CR model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 2220 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 2280 0 0 {name=l402 sig_type=std_logic lab=slope}
T {0.25 pF, slope to current} 0 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2250 0 0 {name=MC
L=1
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2220 0 0 {name=l403 sig_type=std_logic lab=slope}
C {lab_pin.sym} 280 2250 0 1 {name=l404 sig_type=std_logic lab=slope}
C {lab_pin.sym} 320 2280 0 0 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2250 0 0 {name=l406 sig_type=std_logic lab=vss}
T {diode, takes the CR current} 260 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2250 0 0 {name=MK
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2220 0 0 {name=l407 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 540 2250 0 1 {name=l408 sig_type=std_logic lab=slope}
C {lab_pin.sym} 580 2280 0 0 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2250 0 0 {name=l410 sig_type=std_logic lab=vss}
T {8 x MC, trips near 0.6 V/us} 520 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2250 0 0 {name=MQ1
L=2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 2280 0 0 {name=l411 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 800 2250 0 1 {name=l412 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 2220 0 0 {name=l413 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2250 0 0 {name=l414 sig_type=std_logic lab=vdd}
T {quarter unit, 1.25 uA} 780 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2250 0 0 {name=MQ2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 2220 0 0 {name=l415 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1060 2250 0 1 {name=l416 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1100 2280 0 0 {name=l417 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 2250 0 0 {name=l418 sig_type=std_logic lab=vss}
T {low in power-down} 1040 2300 0 0 0.2 0.2 {}
T {reference timer} -40 2480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 2670 0 0 {name=RT
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 40 2700 0 0 {name=l176 sig_type=std_logic lab=timer_start}
C {lab_pin.sym} 40 2640 0 0 {name=l177 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 2670 0 1 {name=l178 sig_type=std_logic lab=vss}
T {references settle, 150 ns at tt} 0 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2670 0 0 {name=CT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2640 0 0 {name=l181 sig_type=std_logic lab=t}
C {lab_pin.sym} 300 2700 0 0 {name=l182 sig_type=std_logic lab=vss}
T {references settle, 150 ns at tt} 260 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2670 0 0 {name=MT
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2640 0 0 {name=l419 sig_type=std_logic lab=t}
C {lab_pin.sym} 540 2670 0 1 {name=l420 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 580 2700 0 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2670 0 0 {name=l422 sig_type=std_logic lab=vss}
T {empties CT in a few ns} 520 2720 0 0 0.2 0.2 {}
T {MT clears the timer as soon as enable falls: in power-down the string
pulls vcm and vxcm toward vss, so even a short enable-low pulse must
restart the full settling wait.} 640 2480 0 0 0.25 0.25 {}
T {ready logic} -40 2900 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 40 3090 0 0 {name=xi1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 3090 0 1 {name=l423 sig_type=std_logic lab=enable}
C {lab_pin.sym} 80 3090 0 0 {name=l424 sig_type=std_logic lab=enable_b}
C {sky130_stdcells/nor3_1.sym} 300 3090 0 0 {name=xi2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 3050 0 1 {name=l425 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 240 3090 0 1 {name=l426 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 240 3130 0 1 {name=l427 sig_type=std_logic lab=moving}
C {lab_pin.sym} 360 3090 0 0 {name=l428 sig_type=std_logic lab=timer_start}
C {sky130_stdcells/inv_1.sym} 560 3090 0 0 {name=xi3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 520 3090 0 1 {name=l429 sig_type=std_logic lab=t}
C {lab_pin.sym} 600 3090 0 0 {name=l430 sig_type=std_logic lab=t_b}
C {sky130_stdcells/inv_1.sym} 820 3090 0 0 {name=xi4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 780 3090 0 1 {name=l431 sig_type=std_logic lab=x}
C {lab_pin.sym} 860 3090 0 0 {name=l432 sig_type=std_logic lab=x_b}
C {sky130_stdcells/nor2_1.sym} 1100 3090 0 0 {name=xi5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 3070 0 1 {name=l433 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1040 3110 0 1 {name=l434 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1160 3090 0 0 {name=l435 sig_type=std_logic lab=moving}
C {sky130_stdcells/nor3_1.sym} 1360 3090 0 0 {name=xi6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 3050 0 1 {name=l436 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1300 3090 0 1 {name=l437 sig_type=std_logic lab=x_b}
C {lab_pin.sym} 1300 3130 0 1 {name=l438 sig_type=std_logic lab=t_b}
C {lab_pin.sym} 1420 3090 0 0 {name=l439 sig_type=std_logic lab=ready}
C {sky130_stdcells/buf_2.sym} 1620 3090 0 0 {name=xi7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1580 3090 0 1 {name=l440 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1660 3090 0 0 {name=l441 sig_type=std_logic lab=bias_ready}
T {reference divider} -40 3320 0 0 0.4 0.4 {}
T {One string makes both references: 5 units above vcm, 3 between vcm
and vxcm, 2 below vxcm. In power-down MV1 opens and the string
holds vcm and vxcm at vss, so every wake starts them from zero.} 640 3320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 3510 0 0 {name=MV1
L=0.5
W=40
nf=8
mult=1
ad=5.8
as=7.25
pd=42.32
ps=52.9
nrd=0.00725
nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 3540 0 0 {name=l442 sig_type=std_logic lab=va1}
C {lab_pin.sym} 20 3510 0 1 {name=l443 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 60 3480 0 0 {name=l444 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 3510 0 0 {name=l445 sig_type=std_logic lab=vdd}
T {R_on near 0.5 % of the string} 0 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 3510 0 0 {name=RV1
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 3540 0 0 {name=l446 sig_type=std_logic lab=va1}
C {lab_pin.sym} 300 3480 0 0 {name=l447 sig_type=std_logic lab=va2}
C {lab_pin.sym} 280 3510 0 1 {name=l448 sig_type=std_logic lab=vss}
T {5 kohm units, 36 uA at tt} 260 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 3510 0 0 {name=RV2
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 3540 0 0 {name=l449 sig_type=std_logic lab=va2}
C {lab_pin.sym} 560 3480 0 0 {name=l450 sig_type=std_logic lab=va3}
C {lab_pin.sym} 540 3510 0 1 {name=l451 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 3510 0 0 {name=RV3
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 3540 0 0 {name=l452 sig_type=std_logic lab=va3}
C {lab_pin.sym} 820 3480 0 0 {name=l453 sig_type=std_logic lab=va4}
C {lab_pin.sym} 800 3510 0 1 {name=l454 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 3510 0 0 {name=RV4
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 3540 0 0 {name=l455 sig_type=std_logic lab=va4}
C {lab_pin.sym} 1080 3480 0 0 {name=l456 sig_type=std_logic lab=va5}
C {lab_pin.sym} 1060 3510 0 1 {name=l457 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 3510 0 0 {name=RV5
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1340 3540 0 0 {name=l458 sig_type=std_logic lab=va5}
C {lab_pin.sym} 1340 3480 0 0 {name=l459 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 3510 0 1 {name=l460 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 3510 0 0 {name=RV6
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 3540 0 0 {name=l461 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1600 3480 0 0 {name=l462 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1580 3510 0 1 {name=l463 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1860 3510 0 0 {name=RV7
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1860 3540 0 0 {name=l464 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1860 3480 0 0 {name=l465 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1840 3510 0 1 {name=l466 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2120 3510 0 0 {name=RV8
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 3540 0 0 {name=l467 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 2120 3480 0 0 {name=l468 sig_type=std_logic lab=vxcm}
C {lab_pin.sym} 2100 3510 0 1 {name=l469 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2380 3510 0 0 {name=RV9
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2380 3540 0 0 {name=l470 sig_type=std_logic lab=vxcm}
C {lab_pin.sym} 2380 3480 0 0 {name=l471 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 2360 3510 0 1 {name=l472 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 3510 0 0 {name=RV10
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 3540 0 0 {name=l473 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 2640 3480 0 0 {name=l474 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3510 0 1 {name=l475 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3760 0 0 {name=CV model=cap_mim_m3_1 W=23 L=23 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 3730 0 0 {name=l476 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 3790 0 0 {name=l477 sig_type=std_logic lab=vss}
T {2 pF decoupling} 260 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 3760 0 0 {name=CW model=cap_mim_m3_1 W=23 L=23 MF=2 spiceprefix=X}
C {lab_pin.sym} 560 3730 0 0 {name=l478 sig_type=std_logic lab=vxcm}
C {lab_pin.sym} 560 3790 0 0 {name=l479 sig_type=std_logic lab=vss}
T {2 pF decoupling} 520 3810 0 0 0.2 0.2 {}
