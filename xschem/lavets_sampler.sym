v {xschem version=3.4.7 file_version=1.2}
T {lavets_sampler.sym   symbol of lavets_sampler, made by make symbols} -130 -240 0 0 0.2 0.2 {hide=instance}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -212 0 0 0.2 0.2 {}
P 4 5 130 -200 -130 -200 -130 200 130 200 130 -200 {}
B 5 147.5 -192.5 152.5 -187.5 {name=vdd dir=inout}
L 7 130 -190 150 -190 {}
T {vdd} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=vss dir=inout}
L 7 130 -170 150 -170 {}
T {vss} 125 -174 0 1 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=vin_p dir=in}
L 4 -150 -190 -130 -190 {}
T {vin_p} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=vin_n dir=in}
L 4 -150 -170 -130 -170 {}
T {vin_n} -125 -174 0 0 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=sum_p dir=inout}
L 7 130 -150 150 -150 {}
T {sum_p} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=sum_n dir=inout}
L 7 130 -130 150 -130 {}
T {sum_n} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=out_p dir=inout}
L 7 130 -110 150 -110 {}
T {out_p} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=out_n dir=inout}
L 7 130 -90 150 -90 {}
T {out_n} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=vcm dir=in}
L 4 -150 -150 -130 -150 {}
T {vcm} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vxcm dir=in}
L 4 -150 -130 -130 -130 {}
T {vxcm} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=reset dir=in}
L 4 -150 -110 -130 -110 {}
T {reset} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=reset_b dir=in}
L 4 -150 -90 -130 -90 {}
T {reset_b} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=p1 dir=in}
L 4 -150 -70 -130 -70 {}
T {p1} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=p1_b dir=in}
L 4 -150 -50 -130 -50 {}
T {p1_b} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=p1e dir=in}
L 4 -150 -30 -130 -30 {}
T {p1e} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=p2 dir=in}
L 4 -150 -10 -130 -10 {}
T {p2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=p2_b dir=in}
L 4 -150 10 -130 10 {}
T {p2_b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=p2e dir=in}
L 4 -150 30 -130 30 {}
T {p2e} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=p1g dir=in}
L 4 -150 50 -130 50 {}
T {p1g} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=p1g_b dir=in}
L 4 -150 70 -130 70 {}
T {p1g_b} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=p1eg dir=in}
L 4 -150 90 -130 90 {}
T {p1eg} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=p2g dir=in}
L 4 -150 110 -130 110 {}
T {p2g} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=p2g_b dir=in}
L 4 -150 130 -130 130 {}
T {p2g_b} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=p2eg dir=in}
L 4 -150 150 -130 150 {}
T {p2eg} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=hold dir=in}
L 4 -150 170 -130 170 {}
T {hold} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=hold_b dir=in}
L 4 -150 190 -130 190 {}
T {hold_b} -125 186 0 0 0.2 0.2 {}
