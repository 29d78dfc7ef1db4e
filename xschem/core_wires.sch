v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=da}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=db}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=ip}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=in}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=ip_g}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=in_g}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=outp}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=outn}
C {iopin.sym} -600 -200 0 0 {name=p10 lab=cmc_g}
C {iopin.sym} -600 -180 0 0 {name=p11 lab=trim}
C {capa.sym} 20 300 0 0 {name=Cda m=1 value=120f footprint=1206 device="ceramic capacitor"}
N 20 270 20 250 {}
C {lab_pin.sym} 20 250 0 1 {name=l1 lab=da}
N 20 330 20 420 {}
C {capa.sym} 320 300 0 0 {name=Cdb m=1 value=120f footprint=1206 device="ceramic capacitor"}
N 320 270 320 250 {}
C {lab_pin.sym} 320 250 0 1 {name=l2 lab=db}
N 320 330 320 420 {}
C {capa.sym} 620 300 0 0 {name=Cip m=1 value=150f footprint=1206 device="ceramic capacitor"}
N 620 270 620 250 {}
C {lab_pin.sym} 620 250 0 1 {name=l3 lab=ip}
N 620 330 620 420 {}
C {capa.sym} 920 300 0 0 {name=Cin m=1 value=150f footprint=1206 device="ceramic capacitor"}
N 920 270 920 250 {}
C {lab_pin.sym} 920 250 0 1 {name=l4 lab=in}
N 920 330 920 420 {}
C {capa.sym} 1220 300 0 0 {name=Cip_g m=1 value=40f footprint=1206 device="ceramic capacitor"}
N 1220 270 1220 250 {}
C {lab_pin.sym} 1220 250 0 1 {name=l5 lab=ip_g}
N 1220 330 1220 420 {}
C {capa.sym} 1520 300 0 0 {name=Cin_g m=1 value=40f footprint=1206 device="ceramic capacitor"}
N 1520 270 1520 250 {}
C {lab_pin.sym} 1520 250 0 1 {name=l6 lab=in_g}
N 1520 330 1520 420 {}
C {capa.sym} 1820 300 0 0 {name=Coutp m=1 value=200f footprint=1206 device="ceramic capacitor"}
N 1820 270 1820 250 {}
C {lab_pin.sym} 1820 250 0 1 {name=l7 lab=outp}
N 1820 330 1820 420 {}
C {capa.sym} 2120 300 0 0 {name=Coutn m=1 value=200f footprint=1206 device="ceramic capacitor"}
N 2120 270 2120 250 {}
C {lab_pin.sym} 2120 250 0 1 {name=l8 lab=outn}
N 2120 330 2120 420 {}
C {capa.sym} 2420 300 0 0 {name=Ccmc_g m=1 value=30f footprint=1206 device="ceramic capacitor"}
N 2420 270 2420 250 {}
C {lab_pin.sym} 2420 250 0 1 {name=l9 lab=cmc_g}
N 2420 330 2420 420 {}
C {capa.sym} 2720 300 0 0 {name=Ctrim m=1 value=30f footprint=1206 device="ceramic capacitor"}
N 2720 270 2720 250 {}
C {lab_pin.sym} 2720 250 0 1 {name=l10 lab=trim}
N 2720 330 2720 420 {}
N -20 420 20 420 {}
N 20 420 320 420 {}
N 320 420 620 420 {}
N 620 420 920 420 {}
N 920 420 1220 420 {}
N 1220 420 1520 420 {}
N 1520 420 1820 420 {}
N 1820 420 2120 420 {}
N 2120 420 2420 420 {}
N 2420 420 2720 420 {}
C {lab_pin.sym} -20 420 0 0 {name=l11 lab=vss}
T {Estimated wire capacitance between the core sub-blocks, from the planned placement. Remove this cell once the core is drawn and extracted.} -600 -520 0 0 0.2 0.2 {}
