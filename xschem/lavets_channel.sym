v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lavets_channel.sym]]/../spice/lavets_channel.spice]
)"
}
T {lavets_channel.sym   symbol of lavets_channel, drawn by hand} -130 -110 0 0 0.2 0.2 {hide=instance}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdd dir=inout}
L 7 130 -60 150 -60 {}
T {vdd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 7 130 -40 150 -40 {}
T {vss} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=clk dir=in}
L 4 -150 -60 -130 -60 {}
T {clk} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=enable dir=in}
L 4 -150 -40 -130 -40 {}
T {enable} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=speed dir=in}
L 4 -150 -20 -130 -20 {}
T {speed} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=double_speed dir=in}
L 4 -150 0 -130 0 {}
T {double_speed} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vin_p dir=in}
L 4 -150 20 -130 20 {}
T {vin_p} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vin_n dir=in}
L 4 -150 40 -130 40 {}
T {vin_n} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vout_p dir=out}
L 4 130 0 150 0 {}
T {vout_p} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vout_n dir=out}
L 4 130 20 150 20 {}
T {vout_n} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ready dir=out}
L 4 130 40 150 40 {}
T {ready} 125 36 0 1 0.2 0.2 {}
