v {xschem version=3.4.7 file_version=1.2}
T {lavets_sampler.sym   symbol of lavets_sampler, made by make symbols} -130 -220 0 0 0.2 0.2 {hide=instance}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -192 0 0 0.2 0.2 {}
P 4 5 130 -180 -130 -180 -130 180 130 180 130 -180 {}
B 5 147.5 -172.5 152.5 -167.5 {name=vdd dir=inout}
L 7 130 -170 150 -170 {}
T {vdd} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=vss dir=inout}
L 7 130 -150 150 -150 {}
T {vss} 125 -154 0 1 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=vin_p dir=in}
L 4 -150 -170 -130 -170 {}
T {vin_p} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=vin_n dir=in}
L 4 -150 -150 -130 -150 {}
T {vin_n} -125 -154 0 0 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=sum_p dir=inout}
L 7 130 -130 150 -130 {}
T {sum_p} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=sum_n dir=inout}
L 7 130 -110 150 -110 {}
T {sum_n} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=out_p dir=inout}
L 7 130 -90 150 -90 {}
T {out_p} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=out_n dir=inout}
L 7 130 -70 150 -70 {}
T {out_n} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vcm dir=in}
L 4 -150 -130 -130 -130 {}
T {vcm} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vxcm dir=in}
L 4 -150 -110 -130 -110 {}
T {vxcm} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=reset dir=in}
L 4 -150 -90 -130 -90 {}
T {reset} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=reset_b dir=in}
L 4 -150 -70 -130 -70 {}
T {reset_b} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=p1 dir=in}
L 4 -150 -50 -130 -50 {}
T {p1} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=p1_b dir=in}
L 4 -150 -30 -130 -30 {}
T {p1_b} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=p1e dir=in}
L 4 -150 -10 -130 -10 {}
T {p1e} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=p2 dir=in}
L 4 -150 10 -130 10 {}
T {p2} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=p2_b dir=in}
L 4 -150 30 -130 30 {}
T {p2_b} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=p2e dir=in}
L 4 -150 50 -130 50 {}
T {p2e} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=role1 dir=in}
L 4 -150 70 -130 70 {}
T {role1} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=role1_b dir=in}
L 4 -150 90 -130 90 {}
T {role1_b} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=role2 dir=in}
L 4 -150 110 -130 110 {}
T {role2} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=role2_b dir=in}
L 4 -150 130 -130 130 {}
T {role2_b} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=role4 dir=in}
L 4 -150 150 -130 150 {}
T {role4} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=role4_b dir=in}
L 4 -150 170 -130 170 {}
T {role4_b} -125 166 0 0 0.2 0.2 {}
