v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vp}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=vn}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=vn_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=Mp2 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=vdd}
N -20 -160 -20 -80 {}
N -20 -80 20 -80 {}
T {one current unit, same as every OTA source} 50 -180 0 0 0.2 0.2 {}
N 20 -190 20 -420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mn2 L=2 W=40 nf=1 mult=4 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vn_g}
T {four times Mn1, so gm of Mn1 is about 1.3/Rb} 50 -20 0 0 0.2 0.2 {}
N 20 -130 20 -80 {}
N 20 -80 20 -30 {}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vp}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 160 0 0 {name=Rb L=22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 160 0 0 {name=l5 lab=vss}
T {Rb about 11 kOhm, 5 uA at tt; same width as the lag resistors} 50 140 0 0 0.2 0.2 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=rb}
N 20 190 20 420 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 0 {name=Mp1 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 -80 0 0 {name=l8 lab=vp}
T {mirror of Mp2} 450 -100 0 0 0.2 0.2 {}
N 420 -110 420 -420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 80 0 0 {name=Mn1 L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 80 0 1 {name=l9 lab=vss}
N 380 80 380 0 {}
N 380 0 420 0 {}
T {same density as the OTA pair} 450 60 0 0 0.2 0.2 {}
N 420 -50 420 0 {}
N 420 0 420 50 {}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vn}
N 420 110 420 420 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=Msu1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 780 -80 0 0 {name=l12 lab=vss}
T {weak pull-up, about 0.5 uA} 850 -100 0 0 0.2 0.2 {}
N 820 -110 820 -420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 80 0 0 {name=Msu2 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 80 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 780 80 0 0 {name=l14 lab=vn}
T {pulls su down once the cell runs} 850 60 0 0 0.2 0.2 {}
N 820 -50 820 0 {}
N 820 0 820 50 {}
C {lab_pin.sym} 820 0 0 1 {name=l15 lab=su}
N 820 110 820 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Msu3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=su}
T {Start-up. Injects current from vp into vn while the cell sits at zero current.} 1250 -20 0 0 0.2 0.2 {}
N 1220 -30 1220 -50 {}
C {lab_pin.sym} 1220 -50 0 1 {name=l18 lab=vp}
N 1220 30 1220 50 {}
C {lab_pin.sym} 1220 50 0 1 {name=l19 lab=vn}
T {The loop is broken at the gate of Mn2 (vn_g), which the OTA joins to vn, so a testbench can read the return ratio.} -600 -520 0 0 0.2 0.2 {}
N -20 -420 20 -420 {}
N 20 -420 420 -420 {}
N 420 -420 820 -420 {}
C {lab_pin.sym} -20 -420 0 0 {name=l20 lab=vdd}
N -20 420 20 420 {}
N 20 420 420 420 {}
N 420 420 820 420 {}
C {lab_pin.sym} -20 420 0 0 {name=l21 lab=vss}
