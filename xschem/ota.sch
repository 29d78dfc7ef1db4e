v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ip}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=in}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vbp_ota}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vbpc_ota}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=cmc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=fn}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ip}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {lvt pair, gm 0.22 mS at 10 uA} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=fp}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {lvt pair, gm 0.22 mS at 10 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M0 L=2 W=2.5 nf=1 mult=16 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {20 uA tail, Vdsat under 0.15 V} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mpn L=1 W=80 nf=1 mult=1 ad=23.2 pd=160.6 as=23.2 ps=160.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=fn}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=vbp_ota}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {15 uA, moderate inversion for the top swing} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mpp L=1 W=80 nf=1 mult=1 ad=23.2 pd=160.6 as=23.2 ps=160.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=fp}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vbp_ota}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {15 uA, moderate inversion for the top swing} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mcn L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=fn}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {5 uA set by the output CMFB} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mcp L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=fp}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=cmc}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {5 uA set by the output CMFB} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Mqn L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=fn}
C {lab_pin.sym} 420 330 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=vbpc_ota}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {pfet cascode} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=Mqp L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=fp}
C {lab_pin.sym} 820 330 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=vbpc_ota}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {pfet cascode} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mkn L=1 W=2.5 nf=1 mult=8 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1220 330 0 1 {name=l38 lab=kn}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=vbnc}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {nfet cascode} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mkp L=1 W=2.5 nf=1 mult=8 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1620 330 0 1 {name=l42 lab=kp}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=vbnc}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {nfet cascode} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Msn L=2 W=2.5 nf=1 mult=8 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=kn}
C {lab_pin.sym} 2020 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {10 uA sink} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Msp L=2 W=2.5 nf=1 mult=8 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=kp}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {10 uA sink} 60 540 0 0 0.2 0.2 {}
