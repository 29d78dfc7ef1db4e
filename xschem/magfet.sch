v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=da}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=db}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=ms}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Ma L=18 W=50 nf=1 mult=1 ad=14.5 pd=100.6 as=14.5 ps=100.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=da}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ms}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {WL 900 um2 for 0.13% matching, gm/I near 8} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mb L=18 W=50 nf=1 mult=1 ad=14.5 pd=100.6 as=14.5 ps=100.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=ms}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {WL 900 um2 for 0.13% matching, gm/I near 8} 460 -60 0 0 0.2 0.2 {}
