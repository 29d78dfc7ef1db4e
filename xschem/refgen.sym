v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -20 60 -20 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ibias dir=inout}
L 4 -80 40 -60 40 {}
T {ibias} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ip dir=inout}
L 4 -80 60 -60 60 {}
T {ip} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=in dir=inout}
L 4 -80 80 -60 80 {}
T {in} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=da dir=inout}
L 4 -80 100 -60 100 {}
T {da} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=db dir=inout}
L 4 -80 120 -60 120 {}
T {db} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vcm dir=inout}
L 4 -80 140 -60 140 {}
T {vcm} -55 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=ref_on dir=in}
L 4 -80 160 -60 160 {}
T {ref_on} -55 154 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=ref_neg dir=in}
L 4 -80 180 -60 180 {}
T {ref_neg} -55 174 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=inj_on dir=in}
L 4 -80 200 -60 200 {}
T {inj_on} -55 194 0 0 0.15 0.15 {}
T {@symname} -50 225 0 0 0.2 0.2 {}
T {@name} -50 240 0 0 0.2 0.2 {}
