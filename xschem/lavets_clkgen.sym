v {xschem version=3.4.7 file_version=1.2}
T {lavets_clkgen.sym   symbol of lavets_clkgen, made by make symbols} -130 -200 0 0 0.2 0.2 {hide=instance}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -172 0 0 0.2 0.2 {}
P 4 5 130 -160 -130 -160 -130 160 130 160 130 -160 {}
B 5 147.5 -152.5 152.5 -147.5 {name=vdd dir=inout}
L 7 130 -150 150 -150 {}
T {vdd} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vss dir=inout}
L 7 130 -130 150 -130 {}
T {vss} 125 -134 0 1 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=clk dir=in}
L 4 -150 -150 -130 -150 {}
T {clk} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=run dir=in}
L 4 -150 -130 -130 -130 {}
T {run} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=speed dir=in}
L 4 -150 -110 -130 -110 {}
T {speed} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=double_speed dir=in}
L 4 -150 -90 -130 -90 {}
T {double_speed} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=reset_in dir=in}
L 4 -150 -70 -130 -70 {}
T {reset_in} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=reset dir=out}
L 4 130 -110 150 -110 {}
T {reset} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=reset_b dir=out}
L 4 130 -90 150 -90 {}
T {reset_b} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=p1 dir=out}
L 4 130 -70 150 -70 {}
T {p1} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=p1_b dir=out}
L 4 130 -50 150 -50 {}
T {p1_b} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=p1e dir=out}
L 4 130 -30 150 -30 {}
T {p1e} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=p2 dir=out}
L 4 130 -10 150 -10 {}
T {p2} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=p2_b dir=out}
L 4 130 10 150 10 {}
T {p2_b} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=p2e dir=out}
L 4 130 30 150 30 {}
T {p2e} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=role1 dir=out}
L 4 130 50 150 50 {}
T {role1} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=role1_b dir=out}
L 4 130 70 150 70 {}
T {role1_b} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=role2 dir=out}
L 4 130 90 150 90 {}
T {role2} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=role2_b dir=out}
L 4 130 110 150 110 {}
T {role2_b} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=role4 dir=out}
L 4 130 130 150 130 {}
T {role4} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=role4_b dir=out}
L 4 130 150 150 150 {}
T {role4_b} 125 146 0 1 0.2 0.2 {}
