v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=cmc}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rsp L=900 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {1 Mohm keeps the OTA's gain} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=Rsn L=900 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {1 Mohm keeps the OTA's gain} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Csp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=sense}
T {speeds the sense node} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Csn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=sense}
T {speeds the sense node} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=other}
C {lab_pin.sym} 1620 30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=cmc}
C {lab_pin.sym} 2020 30 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M0 L=2 W=2.5 nf=1 mult=3 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
T {3.75 uA tail} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Mo L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l24 lab=other}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=other}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=Md L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 330 0 1 {name=l28 lab=cmc}
C {lab_pin.sym} 780 300 0 0 {name=l29 lab=cmc}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=vdd}
T {mirrors 2.5x into the OTA tops} 860 240 0 0 0.2 0.2 {}
