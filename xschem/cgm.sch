v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 420 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 -300 0 1 {name=p3 lab=vp}
C {iopin.sym} -700 0 0 1 {name=p4 lab=vn}
C {iopin.sym} -700 300 0 1 {name=p5 lab=vn_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 1 {name=Mp1 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror of Mp2} -180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 1 {name=Mn1 L=4 W=30 nf=1 mult=1 ad=8.7 pd=60.58 as=8.7 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, long against DIBL. W/L 7.5
against the pair's 20 sets how gm*R
moves over the corners. Its gate
sits I*Rb above that of Mn2} -160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=Mp2 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one current unit, same as
every OTA source} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=Mn2 L=4 W=30 nf=1 mult=4 ad=8.7 pd=60.58 as=8.7 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {four times Mn1, so I*Rb =
n*UT*ln4 and gm of a unit is
about ln4/Rb whatever n is} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -220 -100 0 0 {name=Rb L=24.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {Rb about 12 kOhm, 5.7 uA at tt;
same width as the lag resistors.
Both sources sit at vss, so the
body effect does not enter gm*Rb} -560 -250 0 0 0.2 0.2 {}
N -180 -200 0 -200 {}
N 0 -200 100 -200 {}
N 100 -200 180 -200 {}
N 100 -200 100 -140 {}
N 100 -140 160 -140 {}
N 160 -140 220 -140 {}
N 220 -170 220 -140 {}
N 220 -140 220 -110 {}
N 220 -110 220 -30 {}
N 220 30 220 70 {}
N -220 -170 -220 -140 {}
N -220 -140 -220 -130 {}
N -220 -70 -220 0 {}
N -220 0 -220 70 {}
N -180 100 -140 100 {}
N -140 100 -140 -140 {}
N -140 -140 -220 -140 {}
C {lab_wire.sym} -140 -40 3 0 {name=l18 lab=rb}
N -240 -100 -280 -100 {}
C {lab_pin.sym} -280 -100 0 0 {name=l19 lab=vss}
N 220 130 220 420 {}
N -220 130 -220 420 {}
N -220 -200 -260 -200 {}
C {lab_pin.sym} -260 -200 0 0 {name=l3 lab=vdd}
N 220 -200 260 -200 {}
C {lab_pin.sym} 260 -200 0 1 {name=l4 lab=vdd}
N -220 100 -260 100 {}
C {lab_pin.sym} -260 100 0 0 {name=l5 lab=vss}
N 220 100 260 100 {}
C {lab_pin.sym} 260 100 0 1 {name=l6 lab=vss}
N -220 -230 -220 -420 {}
N 220 -230 220 -420 {}
N 180 100 120 100 {}
C {lab_pin.sym} 120 100 0 0 {name=l7 lab=vn_g}
T {The loop is broken at the gate of
Mn2 (vn_g), which the OTA joins to
vn, so a testbench can read the
return ratio.} -620 170 0 0 0.2 0.2 {}
N -220 0 -700 0 {}
N -700 -300 -640 -300 {}
C {lab_pin.sym} -640 -300 0 1 {name=l8 lab=vp}
C {lab_wire.sym} 160 -140 0 0 {name=l9 lab=vp}
N -700 300 -640 300 {}
C {lab_pin.sym} -640 300 0 1 {name=l10 lab=vn_g}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=Msu3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Start-up. Injects
current from vp into
vn while the cell sits
at zero current.} -100 16 0 0 0.2 0.2 {}
N 20 -90 20 -110 {}
N 20 -110 220 -110 {}
N 20 -30 20 0 {}
N 20 0 -220 0 {}
N 20 -60 60 -60 {}
C {lab_pin.sym} 60 -60 0 1 {name=l11 lab=vss}
N -20 -60 -60 -60 {}
C {lab_pin.sym} -60 -60 0 0 {name=l12 lab=su}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Msu1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up,
about 0.5 uA} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=Msu2 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pulls su down once the cell
runs; it reads rb, which stays
high if Mn1 ever sinks the
start-up current alone} 660 150 0 0 0.2 0.2 {}
N 620 -230 620 -420 {}
N 620 -170 620 -40 {}
N 620 -40 620 70 {}
N 620 -40 700 -40 {}
C {lab_pin.sym} 700 -40 0 1 {name=l13 lab=su}
N 620 130 620 420 {}
N 580 -200 540 -200 {}
C {lab_pin.sym} 540 -200 0 0 {name=l14 lab=vss}
N 580 100 540 100 {}
C {lab_pin.sym} 540 100 0 0 {name=l15 lab=rb}
N 620 -200 660 -200 {}
C {lab_pin.sym} 660 -200 0 1 {name=l16 lab=vdd}
N 620 100 660 100 {}
C {lab_pin.sym} 660 100 0 1 {name=l17 lab=vss}
N -700 -420 -220 -420 {}
N -220 -420 220 -420 {}
N 220 -420 620 -420 {}
N -700 420 -220 420 {}
N -220 420 220 420 {}
N 220 420 620 420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=Mc2 L=1 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, holds the drain of Mn2
near 0.5 V at any supply, so its
DIBL leaves gm*Rb alone} 260 -20 0 0 0.2 0.2 {}
N 180 0 140 0 {}
C {lab_pin.sym} 140 0 0 0 {name=l20 lab=vcas}
N 220 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 220 50 3 0 {name=l22 lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=Mpb L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, about 0.5 uA. It is on
from power-up, so the cascode adds
no state at zero current} 960 -300 0 0 0.2 0.2 {}
N 880 -200 840 -200 {}
C {lab_pin.sym} 840 -200 0 0 {name=l23 lab=vss}
N 920 -230 920 -260 {}
C {lab_pin.sym} 920 -260 3 0 {name=l24 lab=vdd}
N 920 -200 960 -200 {}
C {lab_pin.sym} 960 -200 0 1 {name=l25 lab=vdd}
N 920 -170 920 -50 {}
N 920 -50 920 -30 {}
C {lab_wire.sym} 920 -110 3 0 {name=l26 lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=Md1 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {two stacked diodes put the
cascode gate about one Vgs
above the drain of Mn2} 960 40 0 0 0.2 0.2 {}
N 880 0 880 -50 {}
N 880 -50 920 -50 {}
N 920 0 960 0 {}
C {lab_pin.sym} 960 0 0 1 {name=l27 lab=vss}
N 920 30 920 60 {}
N 920 60 920 90 {}
C {lab_wire.sym} 920 75 3 0 {name=l28 lab=dmid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 120 0 0 {name=Md2 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 120 880 60 {}
N 880 60 920 60 {}
N 920 120 960 120 {}
C {lab_pin.sym} 960 120 0 1 {name=l29 lab=vss}
N 920 150 920 180 {}
C {lab_pin.sym} 920 180 3 0 {name=l30 lab=vss}
