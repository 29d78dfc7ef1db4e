v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -280 -100 0 1 {name=p1 lab=da}
C {iopin.sym} 280 -100 0 0 {name=p2 lab=db}
C {iopin.sym} -280 -200 0 1 {name=p3 lab=vg}
C {iopin.sym} -280 80 0 1 {name=p4 lab=ms}
C {iopin.sym} -280 160 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 0 0 1 {name=Ma L=18 W=50 nf=1 mult=1 ad=14.5 pd=100.6 as=14.5 ps=100.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {WL 900 um2 for 0.13%
matching, gm/I near 8} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=Mb L=18 W=50 nf=1 mult=1 ad=14.5 pd=100.6 as=14.5 ps=100.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {WL 900 um2 for 0.13%
matching, gm/I near 8} 120 -170 0 0 0.2 0.2 {}
N -60 0 0 0 {}
N 0 0 60 0 {}
N 0 0 0 -200 {}
N 0 -200 -280 -200 {}
N -100 -30 -100 -100 {}
N -100 -100 -280 -100 {}
N 100 -30 100 -100 {}
N 100 -100 280 -100 {}
N -100 30 -100 80 {}
N -100 80 0 80 {}
N 0 80 100 80 {}
N 100 30 100 80 {}
N -100 80 -280 80 {}
N -100 0 -160 0 {}
C {lab_pin.sym} -160 0 0 0 {name=l1 lab=vss}
N 100 0 160 0 {}
C {lab_pin.sym} 160 0 0 1 {name=l2 lab=vss}
