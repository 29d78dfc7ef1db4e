v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 100 40 100 {}
L 4 -40 -20 -40 100 {}
L 4 40 -20 40 100 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -35 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vp dir=inout}
T {vp} -35 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vn dir=inout}
T {vn} -35 54 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vn_g dir=inout}
T {vn_g} -35 74 0 0 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
