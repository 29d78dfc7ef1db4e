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
L 4 -40 200 40 200 {}
L 4 -40 -20 -40 200 {}
L 4 40 -20 40 200 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -35 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=da dir=inout}
T {da} -35 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=db dir=inout}
T {db} -35 54 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=da_g dir=inout}
T {da_g} -35 74 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=db_g dir=inout}
T {db_g} -35 94 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vcm dir=inout}
T {vcm} -35 114 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=trim dir=inout}
T {trim} -35 134 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vbn dir=inout}
T {vbn} -35 154 0 0 0.15 0.15 {}
B 5 -42.5 177.5 -37.5 182.5 {name=vbp_return dir=inout}
T {vbp_return} -35 174 0 0 0.15 0.15 {}
T {@symname} -30 205 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
