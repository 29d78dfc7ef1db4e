v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffer for the halves' gate} -40 -340 0 0 0.4 0.4 {}
C {iopin.sym} -80 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 80 0 1 {name=p2 lab=vss}
C {ipin.sym} -80 -80 0 0 {name=p3 lab=in}
C {opin.sym} 440 -140 0 0 {name=p4 lab=out}
C {ipin.sym} 440 -80 0 1 {name=p5 lab=fb}
C {ipin.sym} -80 20 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 1 {name=Mgl1 L=4 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=Mgl2 L=4 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=lvdd_80_200 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=lvdd_320_200 lab=vdd}
T {weak inversion leaves the pair its headroom, and L 4 holds the offset within a few mV from 1.62 to 1.98 V} 330 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -80 0 0 {name=Mg1 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -80 0 1 {name=Mg2 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -80 0 1 {name=lvss_80_80 lab=vss}
C {lab_pin.sym} 320 -80 0 0 {name=lvss_320_80 lab=vss}
T {W 10, lvt, so vg can sit near the replica} -60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 20 0 0 {name=Mgt L=2 W=2.5 nf=1 mult=4 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 20 0 1 {name=lvss_200_20 lab=vss}
T {5 uA, slews the 15 pF of the halves' gates at start-up} 220 0 0 0 0.2 0.2 {}
N -80 -260 80 -260 {lab=vdd}
N 80 -260 320 -260 {lab=vdd}
N 80 -260 80 -230 {lab=vdd}
N 320 -260 320 -230 {lab=vdd}
N -80 80 200 80 {lab=vss}
N 200 50 200 80 {lab=vss}
N 120 -200 200 -200 {lab=gx}
N 200 -200 280 -200 {lab=gx}
N 200 -200 200 -140 {lab=gx}
N 80 -140 200 -140 {lab=gx}
N 80 -170 80 -140 {lab=gx}
N 80 -140 80 -110 {lab=gx}
N 320 -170 320 -140 {lab=out}
N 320 -140 320 -110 {lab=out}
N 320 -140 440 -140 {lab=out}
N 80 -50 80 -30 {lab=gt}
N 320 -50 320 -30 {lab=gt}
N 80 -30 200 -30 {lab=gt}
N 200 -30 320 -30 {lab=gt}
N 200 -30 200 -10 {lab=gt}
N -80 -80 40 -80 {lab=in}
N 360 -80 440 -80 {lab=fb}
N -80 20 160 20 {lab=vbn}
C {lab_pin.sym} 200 -140 0 1 {name=l_gx lab=gx}
C {lab_pin.sym} 200 -30 0 1 {name=l_gt lab=gt}
T {Wire estimates, 0.1 fF/um of metal 1 or 2, cell about 40 x 30 um} 0 280 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=Cw_gx m=1 value=3f}
C {lab_pin.sym} 0 370 0 0 {name=lw_gx lab=gx}
C {lab_pin.sym} 0 430 0 0 {name=lw_gx_vss lab=vss}
T {estimate, 30 um, 3 fF} 20 390 0 0 0.2 0.2 {}
C {capa.sym} 260 400 0 0 {name=Cw_gt m=1 value=2f}
C {lab_pin.sym} 260 370 0 0 {name=lw_gt lab=gt}
C {lab_pin.sym} 260 430 0 0 {name=lw_gt_vss lab=vss}
T {estimate, 20 um, 2 fF} 280 390 0 0 0.2 0.2 {}
