v {xschem version=3.4.7 file_version=1.2}
T {lavets_ota.sym   symbol of lavets_ota, made by make symbols} -130 -100 0 0 0.2 0.2 {hide=instance}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=sum_p dir=in}
L 4 -150 -50 -130 -50 {}
T {sum_p} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=sum_n dir=in}
L 4 -150 -30 -130 -30 {}
T {sum_n} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=out_p dir=out}
L 4 130 -10 150 -10 {}
T {out_p} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=out_n dir=out}
L 4 130 10 150 10 {}
T {out_n} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=cmfb dir=in}
L 4 -150 -10 -130 -10 {}
T {cmfb} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=iref_p dir=inout}
L 7 130 30 150 30 {}
T {iref_p} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=iref_n dir=inout}
L 7 130 50 150 50 {}
T {iref_n} 125 46 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=enable dir=in}
L 4 -150 10 -130 10 {}
T {enable} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=reset dir=in}
L 4 -150 30 -130 30 {}
T {reset} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=reset_b dir=in}
L 4 -150 50 -130 50 {}
T {reset_b} -125 46 0 0 0.2 0.2 {}
