v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -280 -100 0 1 {name=p1 lab=da}
C {iopin.sym} 280 -100 0 0 {name=p2 lab=db}
C {iopin.sym} -280 -200 0 1 {name=p3 lab=vg}
C {iopin.sym} -280 120 0 1 {name=p4 lab=ms}
C {iopin.sym} -280 200 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 -60 0 1 {name=Ma L=12.96 W=72 nf=1 mult=1 ad=20.88 pd=144.6 as=20.88 ps=144.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 40 0 1 {name=Ma2 L=12.96 W=72 nf=1 mult=1 ad=20.88 pd=144.6 as=20.88 ps=144.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Two segments of W/L 72/12.96, 1866
um2 a half at the W/L of the
vcm replica. The kit's models
end at L = 20 um.} -420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=Mb L=12.96 W=72 nf=1 mult=1 ad=20.88 pd=144.6 as=20.88 ps=144.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 40 0 0 {name=Mb2 L=12.96 W=72 nf=1 mult=1 ad=20.88 pd=144.6 as=20.88 ps=144.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as Ma and Ma2} 140 -40 0 0 0.2 0.2 {}
N -60 -60 0 -60 {}
N 0 -60 60 -60 {}
N -60 40 0 40 {}
N 0 40 60 40 {}
N 0 40 0 -60 {}
N 0 -60 0 -200 {}
N 0 -200 -280 -200 {}
N -100 -90 -100 -100 {}
N -100 -100 -280 -100 {}
N 100 -90 100 -100 {}
N 100 -100 280 -100 {}
N -100 -30 -100 10 {}
C {lab_wire.sym} -100 -10 0 0 {name=l3 lab=mid_a}
N 100 -30 100 10 {}
C {lab_wire.sym} 100 -10 0 1 {name=l4 lab=mid_b}
N -100 70 -100 120 {}
N -100 120 0 120 {}
N 0 120 100 120 {}
N 100 70 100 120 {}
N -100 120 -280 120 {}
N -100 -60 -160 -60 {}
C {lab_pin.sym} -160 -60 0 0 {name=l1 lab=vss}
N -100 40 -160 40 {}
C {lab_pin.sym} -160 40 0 0 {name=l5 lab=vss}
N 100 -60 160 -60 {}
C {lab_pin.sym} 160 -60 0 1 {name=l2 lab=vss}
N 100 40 160 40 {}
C {lab_pin.sym} 160 40 0 1 {name=l6 lab=vss}
