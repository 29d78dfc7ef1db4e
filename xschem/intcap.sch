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
C {ipin.sym} -600 -280 0 0 {name=p7 lab=int_rst}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=Rp L=7.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ip}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {(1 + Co/Cf)/gm, sized from the simulated lag; same width as Rb, so it tracks 1/gm} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=Rn L=7.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l6 lab=in}
C {lab_pin.sym} 800 30 0 1 {name=l7 lab=rn}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=vss}
T {(1 + Co/Cf)/gm, sized from the simulated lag; same width as Rb, so it tracks 1/gm} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mi1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=reset_b}
C {lab_pin.sym} 1620 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=int_rst}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mi2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l16 lab=reset_b}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=int_rst}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mi3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=reset}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=reset_b}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mi4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l24 lab=reset}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=reset_b}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mrp L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=ip}
C {lab_pin.sym} 820 330 0 1 {name=l28 lab=outn}
C {lab_pin.sym} 780 300 0 0 {name=l29 lab=reset}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=vss}
T {reset gate, lvt so it clears 24 pF within the 16 reset clocks at slow_cold} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mrpp L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1220 330 0 1 {name=l32 lab=ip}
C {lab_pin.sym} 1180 300 0 0 {name=l33 lab=reset_b}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=Mrn L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l35 lab=in}
C {lab_pin.sym} 1620 330 0 1 {name=l36 lab=outp}
C {lab_pin.sym} 1580 300 0 0 {name=l37 lab=reset}
C {lab_pin.sym} 1620 300 0 1 {name=l38 lab=vss}
T {reset gate, lvt so it clears 24 pF within the 16 reset clocks at slow_cold} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=Mrnp L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 2020 330 0 1 {name=l40 lab=in}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=reset_b}
C {lab_pin.sym} 2020 300 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Cp1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=lap1 lab=rp}
C {lab_pin.sym} 0 930 0 1 {name=lbp1 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 900 0 0 {name=Cp2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 870 0 1 {name=lap2 lab=rp}
C {lab_pin.sym} 140 930 0 1 {name=lbp2 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 900 0 0 {name=Cp3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=lap3 lab=rp}
C {lab_pin.sym} 280 930 0 1 {name=lbp3 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 900 0 0 {name=Cp4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=lap4 lab=rp}
C {lab_pin.sym} 420 930 0 1 {name=lbp4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 900 0 0 {name=Cp5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 870 0 1 {name=lap5 lab=rp}
C {lab_pin.sym} 560 930 0 1 {name=lbp5 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=Cp6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=lap6 lab=rp}
C {lab_pin.sym} 700 930 0 1 {name=lbp6 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 900 0 0 {name=Cp7 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 870 0 1 {name=lap7 lab=rp}
C {lab_pin.sym} 840 930 0 1 {name=lbp7 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 900 0 0 {name=Cp8 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=lap8 lab=rp}
C {lab_pin.sym} 980 930 0 1 {name=lbp8 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 900 0 0 {name=Cp9 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=lap9 lab=rp}
C {lab_pin.sym} 1120 930 0 1 {name=lbp9 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 900 0 0 {name=Cp10 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=lap10 lab=rp}
C {lab_pin.sym} 1260 930 0 1 {name=lbp10 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=Cp11 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 1 {name=lap11 lab=rp}
C {lab_pin.sym} 1400 930 0 1 {name=lbp11 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 900 0 0 {name=Cp12 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 870 0 1 {name=lap12 lab=rp}
C {lab_pin.sym} 1540 930 0 1 {name=lbp12 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 900 0 0 {name=Cp13 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=lap13 lab=rp}
C {lab_pin.sym} 1680 930 0 1 {name=lbp13 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 900 0 0 {name=Cp14 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=lap14 lab=rp}
C {lab_pin.sym} 1820 930 0 1 {name=lbp14 lab=outn}
T {24 pF as 14 units of 29 x 29 um, inside the kit cell's 30 um limit} 0 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=Cn1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=lan1 lab=rn}
C {lab_pin.sym} 0 1230 0 1 {name=lbn1 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1200 0 0 {name=Cn2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 1170 0 1 {name=lan2 lab=rn}
C {lab_pin.sym} 140 1230 0 1 {name=lbn2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1200 0 0 {name=Cn3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=lan3 lab=rn}
C {lab_pin.sym} 280 1230 0 1 {name=lbn3 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1200 0 0 {name=Cn4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=lan4 lab=rn}
C {lab_pin.sym} 420 1230 0 1 {name=lbn4 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1200 0 0 {name=Cn5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1170 0 1 {name=lan5 lab=rn}
C {lab_pin.sym} 560 1230 0 1 {name=lbn5 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=Cn6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=lan6 lab=rn}
C {lab_pin.sym} 700 1230 0 1 {name=lbn6 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1200 0 0 {name=Cn7 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=lan7 lab=rn}
C {lab_pin.sym} 840 1230 0 1 {name=lbn7 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1200 0 0 {name=Cn8 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=lan8 lab=rn}
C {lab_pin.sym} 980 1230 0 1 {name=lbn8 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1200 0 0 {name=Cn9 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=lan9 lab=rn}
C {lab_pin.sym} 1120 1230 0 1 {name=lbn9 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1200 0 0 {name=Cn10 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=lan10 lab=rn}
C {lab_pin.sym} 1260 1230 0 1 {name=lbn10 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=Cn11 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=lan11 lab=rn}
C {lab_pin.sym} 1400 1230 0 1 {name=lbn11 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1200 0 0 {name=Cn12 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 1170 0 1 {name=lan12 lab=rn}
C {lab_pin.sym} 1540 1230 0 1 {name=lbn12 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1200 0 0 {name=Cn13 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 1 {name=lan13 lab=rn}
C {lab_pin.sym} 1680 1230 0 1 {name=lbn13 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1200 0 0 {name=Cn14 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=lan14 lab=rn}
C {lab_pin.sym} 1820 1230 0 1 {name=lbn14 lab=outp}
T {24 pF as 14 units of 29 x 29 um, inside the kit cell's 30 um limit} 0 1110 0 0 0.2 0.2 {}
