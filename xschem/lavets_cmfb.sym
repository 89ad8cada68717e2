v {xschem version=3.4.7 file_version=1.2}
T {lavets_cmfb.sym   symbol of lavets_cmfb, made by make symbols} -130 -140 0 0 0.2 0.2 {hide=instance}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vdd dir=inout}
L 7 130 -90 150 -90 {}
T {vdd} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vss dir=inout}
L 7 130 -70 150 -70 {}
T {vss} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=out_p dir=in}
L 4 -150 -90 -130 -90 {}
T {out_p} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=out_n dir=in}
L 4 -150 -70 -130 -70 {}
T {out_n} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=cmfb dir=out}
L 4 130 -50 150 -50 {}
T {cmfb} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=vcm dir=in}
L 4 -150 -50 -130 -50 {}
T {vcm} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vbref dir=in}
L 4 -150 -30 -130 -30 {}
T {vbref} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=reset dir=in}
L 4 -150 -10 -130 -10 {}
T {reset} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=reset_b dir=in}
L 4 -150 10 -130 10 {}
T {reset_b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=p1 dir=in}
L 4 -150 30 -130 30 {}
T {p1} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=p1_b dir=in}
L 4 -150 50 -130 50 {}
T {p1_b} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=p2 dir=in}
L 4 -150 70 -130 70 {}
T {p2} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=p2_b dir=in}
L 4 -150 90 -130 90 {}
T {p2_b} -125 86 0 0 0.2 0.2 {}
