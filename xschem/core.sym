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
L 4 -40 380 40 380 {}
L 4 -40 -20 -40 380 {}
L 4 40 -20 40 380 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -35 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vg dir=inout}
T {vg} -35 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=ms dir=inout}
T {ms} -35 54 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=da dir=inout}
T {da} -35 74 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=db dir=inout}
T {db} -35 94 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=ip dir=inout}
T {ip} -35 114 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=in dir=inout}
T {in} -35 134 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=ip_g dir=inout}
T {ip_g} -35 154 0 0 0.15 0.15 {}
B 5 -42.5 177.5 -37.5 182.5 {name=in_g dir=inout}
T {in_g} -35 174 0 0 0.15 0.15 {}
B 5 -42.5 197.5 -37.5 202.5 {name=outp dir=inout}
T {outp} -35 194 0 0 0.15 0.15 {}
B 5 -42.5 217.5 -37.5 222.5 {name=outn dir=inout}
T {outn} -35 214 0 0 0.15 0.15 {}
B 5 -42.5 237.5 -37.5 242.5 {name=vcm dir=inout}
T {vcm} -35 234 0 0 0.15 0.15 {}
B 5 -42.5 257.5 -37.5 262.5 {name=int_rst dir=in}
T {int_rst} -35 254 0 0 0.15 0.15 {}
B 5 -42.5 277.5 -37.5 282.5 {name=trim dir=inout}
T {trim} -35 274 0 0 0.15 0.15 {}
B 5 -42.5 297.5 -37.5 302.5 {name=cmc dir=inout}
T {cmc} -35 294 0 0 0.15 0.15 {}
B 5 -42.5 317.5 -37.5 322.5 {name=cmc_g dir=inout}
T {cmc_g} -35 314 0 0 0.15 0.15 {}
B 5 -42.5 337.5 -37.5 342.5 {name=vbp_return dir=inout}
T {vbp_return} -35 334 0 0 0.15 0.15 {}
B 5 -42.5 357.5 -37.5 362.5 {name=vbpc_return dir=inout}
T {vbpc_return} -35 354 0 0 0.15 0.15 {}
T {@symname} -30 385 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
