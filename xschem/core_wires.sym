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
L 4 -40 220 40 220 {}
L 4 -40 -20 -40 220 {}
L 4 40 -20 40 220 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vss dir=inout}
T {vss} -35 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=da dir=inout}
T {da} -35 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=db dir=inout}
T {db} -35 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=ip dir=inout}
T {ip} -35 54 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=in dir=inout}
T {in} -35 74 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=ip_g dir=inout}
T {ip_g} -35 94 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=in_g dir=inout}
T {in_g} -35 114 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=outp dir=inout}
T {outp} -35 134 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=outn dir=inout}
T {outn} -35 154 0 0 0.15 0.15 {}
B 5 -42.5 177.5 -37.5 182.5 {name=cmc_g dir=inout}
T {cmc_g} -35 174 0 0 0.15 0.15 {}
B 5 -42.5 197.5 -37.5 202.5 {name=trim dir=inout}
T {trim} -35 194 0 0 0.15 0.15 {}
T {@symname} -30 225 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
