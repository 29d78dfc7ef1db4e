v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=da}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=db}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vbp_return}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vbpc_return}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=trim}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mra L=17 W=110 nf=1 mult=1 ad=31.9 pd=220.6 as=31.9 ps=220.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=sa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp_return}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {WL 1870 um2 for 0.13% matching, Vov 0.3 V} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mrb L=17 W=110 nf=1 mult=1 ad=31.9 pd=220.6 as=31.9 ps=220.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=sb}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vbp_return}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {WL 1870 um2 for 0.13% matching, Vov 0.3 V} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mca L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=da}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vbpc_return}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {lvt cascode, fits under vdd at 1.62 V} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mcb L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=db}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=vbpc_return}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {lvt cascode, fits under vdd at 1.62 V} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mta L=10 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=trim}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {trim 1 uA, 5% of the return, so the loop can pull both ways at start-up} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mtb L=10 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=trim}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {trim 1 uA, 5% of the return, so the loop can pull both ways at start-up} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cda model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=da}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=vss}
T {slows the drain CM loop with the drains shorted} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=Cdb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l27 lab=db}
C {lab_pin.sym} 400 330 0 1 {name=l28 lab=vss}
T {slows the drain CM loop with the drains shorted} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mkp L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=kick}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vdd}
T {weak pull-up, under 1 uA} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=Mka L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=kick}
C {lab_pin.sym} 420 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l35 lab=da}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=vss}
T {lvt, so it still releases at the lowest vcm} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=Mkb L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l37 lab=kick}
C {lab_pin.sym} 820 630 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l39 lab=db}
C {lab_pin.sym} 820 600 0 1 {name=l40 lab=vss}
T {same load on both drains} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mk L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l41 lab=vbp_return}
C {lab_pin.sym} 1220 630 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l43 lab=kick}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=vss}
T {Start-up kick. The return gates are slow to come down past 30 pF, so this pulls them low until the drains rise.} 1260 540 0 0 0.2 0.2 {}
