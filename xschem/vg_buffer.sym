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
L 4 -40 120 40 120 {}
L 4 -40 -20 -40 120 {}
L 4 40 -20 40 120 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -35 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=in dir=in}
T {in} -35 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vbn dir=in}
T {vbn} -35 54 0 0 0.15 0.15 {}
B 5 37.5 37.5 42.5 42.5 {name=out dir=out}
T {out} 35 34 0 1 0.15 0.15 {}
B 5 37.5 57.5 42.5 62.5 {name=fb dir=in}
T {fb} 35 54 0 1 0.15 0.15 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
