v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1300 160 0 1 {name=p2 lab=vss}
C {iopin.sym} -1300 -520 0 1 {name=p3 lab=ip}
C {iopin.sym} -1300 520 0 1 {name=p4 lab=in}
C {iopin.sym} 2300 400 0 0 {name=p5 lab=outp}
C {iopin.sym} 2300 -400 0 0 {name=p6 lab=outn}
C {ipin.sym} -1300 0 0 0 {name=p7 lab=int_rst}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -100 0 0 {name=Mi2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 100 0 0 {name=Mi1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -800 -100 0 0 {name=Mi4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 100 0 0 {name=Mi3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1300 0 -1060 0 {}
N -1060 0 -1060 -100 {}
N -1060 -100 -1020 -100 {}
N -1060 0 -1060 100 {}
N -1060 100 -1020 100 {}
N -980 -70 -980 0 {}
N -980 0 -980 70 {}
N -980 0 -920 0 {}
N -920 0 -860 0 {}
C {lab_wire.sym} -920 0 0 0 {name=l1 lab=reset_b}
N -860 0 -860 -100 {}
N -860 -100 -820 -100 {}
N -860 0 -860 100 {}
N -860 100 -820 100 {}
N -780 -70 -780 0 {}
N -780 0 -780 70 {}
N -780 0 -700 0 {}
C {lab_pin.sym} -700 0 0 1 {name=l2 lab=reset}
N -980 -130 -980 -160 {}
N -780 -130 -780 -160 {}
N -1300 -160 -980 -160 {}
N -980 -160 -780 -160 {}
N -980 130 -980 160 {}
N -780 130 -780 160 {}
N -1300 160 -980 160 {}
N -980 160 -780 160 {}
N -980 -100 -940 -100 {}
C {lab_pin.sym} -940 -100 0 1 {name=l3 lab=vdd}
N -780 -100 -740 -100 {}
C {lab_pin.sym} -740 -100 0 1 {name=l4 lab=vdd}
N -980 100 -940 100 {}
C {lab_pin.sym} -940 100 0 1 {name=l5 lab=vss}
N -780 100 -740 100 {}
C {lab_pin.sym} -740 100 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -520 3 0 {name=Rp L=6.56 model=res_high_po_0p69 spiceprefix=X mult=1}
T {(1 + Co/Cf)/gm, sized from the simulated
lag; same width as Rb, so it tracks 1/gm} -1000 -570 0 0 0.2 0.2 {}
N -1300 -520 -700 -520 {}
N -700 -520 -590 -520 {}
N -560 -500 -560 -480 {}
C {lab_pin.sym} -560 -480 3 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -460 0 0 {name=Cp1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -300 -490 -300 -520 {}
N -300 -430 -300 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -460 0 0 {name=Cp2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -120 -490 -120 -520 {}
N -120 -430 -120 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -460 0 0 {name=Cp3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 60 -490 60 -520 {}
N 60 -430 60 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -460 0 0 {name=Cp4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 240 -490 240 -520 {}
N 240 -430 240 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -460 0 0 {name=Cp5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 420 -490 420 -520 {}
N 420 -430 420 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -460 0 0 {name=Cp6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 600 -490 600 -520 {}
N 600 -430 600 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -460 0 0 {name=Cp7 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 780 -490 780 -520 {}
N 780 -430 780 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -460 0 0 {name=Cp8 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 960 -490 960 -520 {}
N 960 -430 960 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -460 0 0 {name=Cp9 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1140 -490 1140 -520 {}
N 1140 -430 1140 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -460 0 0 {name=Cp10 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1320 -490 1320 -520 {}
N 1320 -430 1320 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -460 0 0 {name=Cp11 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1500 -490 1500 -520 {}
N 1500 -430 1500 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -460 0 0 {name=Cp12 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1680 -490 1680 -520 {}
N 1680 -430 1680 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -460 0 0 {name=Cp13 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1860 -490 1860 -520 {}
N 1860 -430 1860 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -460 0 0 {name=Cp14 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 2040 -490 2040 -520 {}
N 2040 -430 2040 -400 {}
N -530 -520 -420 -520 {}
N -420 -520 -300 -520 {}
N -300 -520 -120 -520 {}
N -120 -520 60 -520 {}
N 60 -520 240 -520 {}
N 240 -520 420 -520 {}
N 420 -520 600 -520 {}
N 600 -520 780 -520 {}
N 780 -520 960 -520 {}
N 960 -520 1140 -520 {}
N 1140 -520 1320 -520 {}
N 1320 -520 1500 -520 {}
N 1500 -520 1680 -520 {}
N 1680 -520 1860 -520 {}
N 1860 -520 2040 -520 {}
C {lab_wire.sym} -420 -520 0 0 {name=l8 lab=rp}
N -300 -400 -120 -400 {}
N -120 -400 60 -400 {}
N 60 -400 240 -400 {}
N 240 -400 420 -400 {}
N 420 -400 600 -400 {}
N 600 -400 780 -400 {}
N 780 -400 960 -400 {}
N 960 -400 1140 -400 {}
N 1140 -400 1320 -400 {}
N 1320 -400 1500 -400 {}
N 1500 -400 1680 -400 {}
N 1680 -400 1860 -400 {}
N 1860 -400 2040 -400 {}
N 2040 -400 2300 -400 {}
T {24 pF as 14 units of 29 x 29 um, inside the kit cell's 30 um limit} -100 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -250 0 0 {name=Mrp L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reset gate, lvt so it clears
24 pF within the 16 reset
clocks at slow_cold} -1000 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -250 2 0 {name=Mrpp L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -700 -520 -700 -300 {}
N -700 -300 -300 -300 {}
N -300 -300 -60 -300 {}
N -300 -300 -300 -280 {}
N -60 -300 -60 -280 {}
N -300 -220 -300 -200 {}
N -60 -220 -60 -200 {}
N -300 -200 -60 -200 {}
N -60 -200 2200 -200 {}
N 2200 -200 2200 -400 {}
N -340 -250 -380 -250 {}
C {lab_pin.sym} -380 -250 0 0 {name=l9 lab=reset}
N -20 -250 40 -250 {}
C {lab_pin.sym} 40 -250 0 1 {name=l10 lab=reset_b}
N -300 -250 -260 -250 {}
C {lab_pin.sym} -260 -250 0 1 {name=l11 lab=vss}
N -60 -250 -100 -250 {}
C {lab_pin.sym} -100 -250 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 520 3 0 {name=Rn L=6.56 model=res_high_po_0p69 spiceprefix=X mult=1}
T {(1 + Co/Cf)/gm, sized from the simulated
lag; same width as Rb, so it tracks 1/gm} -1000 540 0 0 0.2 0.2 {}
N -1300 520 -700 520 {}
N -700 520 -590 520 {}
N -560 540 -560 560 {}
C {lab_pin.sym} -560 560 3 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 460 2 0 {name=Cn1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -300 490 -300 520 {}
N -300 430 -300 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 460 2 0 {name=Cn2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -120 490 -120 520 {}
N -120 430 -120 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 460 2 0 {name=Cn3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 60 490 60 520 {}
N 60 430 60 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 460 2 0 {name=Cn4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 240 490 240 520 {}
N 240 430 240 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 460 2 0 {name=Cn5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 420 490 420 520 {}
N 420 430 420 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 460 2 0 {name=Cn6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 600 490 600 520 {}
N 600 430 600 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 460 2 0 {name=Cn7 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 780 490 780 520 {}
N 780 430 780 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 460 2 0 {name=Cn8 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 960 490 960 520 {}
N 960 430 960 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 460 2 0 {name=Cn9 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1140 490 1140 520 {}
N 1140 430 1140 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 460 2 0 {name=Cn10 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1320 490 1320 520 {}
N 1320 430 1320 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 460 2 0 {name=Cn11 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1500 490 1500 520 {}
N 1500 430 1500 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 460 2 0 {name=Cn12 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1680 490 1680 520 {}
N 1680 430 1680 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 460 2 0 {name=Cn13 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1860 490 1860 520 {}
N 1860 430 1860 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 460 2 0 {name=Cn14 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 2040 490 2040 520 {}
N 2040 430 2040 400 {}
N -530 520 -420 520 {}
N -420 520 -300 520 {}
N -300 520 -120 520 {}
N -120 520 60 520 {}
N 60 520 240 520 {}
N 240 520 420 520 {}
N 420 520 600 520 {}
N 600 520 780 520 {}
N 780 520 960 520 {}
N 960 520 1140 520 {}
N 1140 520 1320 520 {}
N 1320 520 1500 520 {}
N 1500 520 1680 520 {}
N 1680 520 1860 520 {}
N 1860 520 2040 520 {}
C {lab_wire.sym} -420 520 0 0 {name=l14 lab=rn}
N -300 400 -120 400 {}
N -120 400 60 400 {}
N 60 400 240 400 {}
N 240 400 420 400 {}
N 420 400 600 400 {}
N 600 400 780 400 {}
N 780 400 960 400 {}
N 960 400 1140 400 {}
N 1140 400 1320 400 {}
N 1320 400 1500 400 {}
N 1500 400 1680 400 {}
N 1680 400 1860 400 {}
N 1860 400 2040 400 {}
N 2040 400 2300 400 {}
T {24 pF as 14 units of 29 x 29 um, inside the kit cell's 30 um limit} -100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 250 2 1 {name=Mrn L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reset gate, lvt so it clears
24 pF within the 16 reset
clocks at slow_cold} -1000 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 250 0 1 {name=Mrnp L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -700 520 -700 300 {}
N -700 300 -300 300 {}
N -300 300 -60 300 {}
N -300 300 -300 280 {}
N -60 300 -60 280 {}
N -300 220 -300 200 {}
N -60 220 -60 200 {}
N -300 200 -60 200 {}
N -60 200 2200 200 {}
N 2200 200 2200 400 {}
N -340 250 -380 250 {}
C {lab_pin.sym} -380 250 0 0 {name=l15 lab=reset}
N -20 250 40 250 {}
C {lab_pin.sym} 40 250 0 1 {name=l16 lab=reset_b}
N -300 250 -260 250 {}
C {lab_pin.sym} -260 250 0 1 {name=l17 lab=vss}
N -60 250 -100 250 {}
C {lab_pin.sym} -100 250 0 0 {name=l18 lab=vdd}
