v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2700 -660 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2700 480 0 1 {name=p2 lab=vss}
C {iopin.sym} -360 200 0 1 {name=p3 lab=ip}
C {iopin.sym} 360 200 0 0 {name=p4 lab=in}
C {iopin.sym} 1320 -220 0 0 {name=p5 lab=outp}
C {iopin.sym} -1320 -220 0 1 {name=p6 lab=outn}
C {iopin.sym} -2700 -300 0 1 {name=p7 lab=cmc_g}
C {iopin.sym} -2700 -200 0 1 {name=p8 lab=vbn}
C {iopin.sym} -2700 -100 0 1 {name=p9 lab=vn}
C {iopin.sym} -2700 0 0 1 {name=p10 lab=vn_g}
C {cgm.sym} -2300 -380 0 0 {name=xcgm}
N -2340 -380 -2400 -380 {}
C {lab_pin.sym} -2400 -380 0 0 {name=l1 lab=vdd}
N -2340 -360 -2400 -360 {}
C {lab_pin.sym} -2400 -360 0 0 {name=l2 lab=vss}
N -2340 -340 -2400 -340 {}
C {lab_pin.sym} -2400 -340 0 0 {name=l3 lab=vp}
N -2340 -320 -2400 -320 {}
C {lab_pin.sym} -2400 -320 0 0 {name=l4 lab=vn}
N -2340 -300 -2400 -300 {}
C {lab_pin.sym} -2400 -300 0 0 {name=l5 lab=vn_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1980 -520 0 0 {name=Mb1 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit} -1920 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1980 80 0 0 {name=Mb1d L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink unit diode} -1920 140 0 0 0.2 0.2 {}
N -1960 -490 -1960 -100 {}
N -1960 -100 -1960 0 {}
N -1960 0 -1960 50 {}
N -2000 80 -2020 80 {}
N -2020 80 -2020 0 {}
N -2020 0 -1960 0 {}
N -1960 -100 -1900 -100 {}
C {lab_pin.sym} -1900 -100 0 1 {name=l6 lab=vbn}
N -2000 -520 -2040 -520 {}
C {lab_pin.sym} -2040 -520 0 0 {name=l7 lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1700 -520 0 0 {name=Mb2 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit} -1640 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1680 -300 0 0 {name=Rcn L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
T {unit current times Rcn
puts the sinks about
0.17 V above vss} -1640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1700 80 0 0 {name=Mb2d L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of the
nfet cascodes} -1640 140 0 0 0.2 0.2 {}
N -1680 -490 -1680 -400 {}
N -1680 -400 -1680 -330 {}
N -1680 -400 -1620 -400 {}
C {lab_pin.sym} -1620 -400 0 1 {name=l8 lab=vbnc}
N -1680 -270 -1680 -100 {}
N -1680 -100 -1680 0 {}
N -1680 0 -1680 50 {}
C {lab_wire.sym} -1680 -100 3 0 {name=l9 lab=vbncd}
N -1720 80 -1740 80 {}
N -1740 80 -1740 0 {}
N -1740 0 -1680 0 {}
N -1700 -300 -1740 -300 {}
C {lab_pin.sym} -1740 -300 0 0 {name=l10 lab=vss}
N -1720 -520 -1760 -520 {}
C {lab_pin.sym} -1760 -520 0 0 {name=l11 lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1420 -520 0 0 {name=Mb3d L=3 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica of the
pfet cascodes} -1360 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1400 -340 0 0 {name=Rcp L=41 model=res_high_po_0p35 spiceprefix=X mult=1}
T {unit current times Rcp
leaves the tops about
0.2 V} -1360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 80 0 0 {name=Mb3 L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit} -1360 140 0 0 0.2 0.2 {}
N -1400 -490 -1400 -440 {}
N -1400 -440 -1400 -410 {}
N -1400 -410 -1400 -370 {}
N -1440 -520 -1460 -520 {}
N -1460 -520 -1460 -440 {}
N -1460 -440 -1400 -440 {}
C {lab_wire.sym} -1400 -410 0 0 {name=l12 lab=vbpcd}
N -1400 -310 -1400 -160 {}
N -1400 -160 -1400 50 {}
N -1400 -160 -1340 -160 {}
C {lab_pin.sym} -1340 -160 0 1 {name=l13 lab=vbpc}
N -1420 -340 -1460 -340 {}
C {lab_pin.sym} -1460 -340 0 0 {name=l14 lab=vss}
N -1440 80 -1480 80 {}
C {lab_pin.sym} -1480 80 0 0 {name=l15 lab=vbn}
N -1960 -550 -1960 -660 {}
N -1960 -520 -1920 -520 {}
C {lab_pin.sym} -1920 -520 0 1 {name=l16 lab=vdd}
N -1680 -550 -1680 -660 {}
N -1680 -520 -1640 -520 {}
C {lab_pin.sym} -1640 -520 0 1 {name=l17 lab=vdd}
N -1400 -550 -1400 -660 {}
N -1400 -520 -1360 -520 {}
C {lab_pin.sym} -1360 -520 0 1 {name=l18 lab=vdd}
N -1960 110 -1960 480 {}
N -1960 80 -1920 80 {}
C {lab_pin.sym} -1920 80 0 1 {name=l19 lab=vss}
N -1680 110 -1680 480 {}
N -1680 80 -1640 80 {}
C {lab_pin.sym} -1640 80 0 1 {name=l20 lab=vss}
N -1400 110 -1400 480 {}
N -1400 80 -1360 80 {}
C {lab_pin.sym} -1360 80 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -520 0 0 {name=Mpn L=4 W=80 nf=1 mult=4 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {four units, pair
current} -700 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -520 0 1 {name=Mcn L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit set by the CMFB} -450 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -340 0 0 {name=Mqn L=3 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pfet cascode, L = 3 to trade output
resistance against gate capacitance
at the fold} -740 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=Mkn L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet cascode, wide for
the low output end} -420 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 80 0 0 {name=Msn L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit, output
branch current} -420 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 200 0 0 {name=M1 L=1 W=20 nf=1 mult=4 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, 4 units of W/L 20,
short for a small input capacitance} -400 250 0 0 0.2 0.2 {}
N -480 -490 -480 -440 {}
N -280 -490 -280 -440 {}
N -480 -440 -380 -440 {}
N -380 -440 -280 -440 {}
N -280 -440 -160 -440 {}
N -480 -370 -480 -440 {}
C {lab_wire.sym} -380 -440 0 0 {name=l22 lab=fn}
N -160 -440 -160 170 {}
N -480 -310 -480 -220 {}
N -480 -220 -480 -130 {}
N -480 -70 -480 0 {}
N -480 0 -480 50 {}
C {lab_wire.sym} -480 0 3 0 {name=l23 lab=kn}
N -480 110 -480 480 {}
N -480 -550 -480 -660 {}
N -280 -550 -280 -660 {}
N -520 -520 -560 -520 {}
C {lab_pin.sym} -560 -520 0 0 {name=l24 lab=vp}
N -520 -340 -560 -340 {}
C {lab_pin.sym} -560 -340 0 0 {name=l25 lab=vbpc}
N -520 -100 -560 -100 {}
C {lab_pin.sym} -560 -100 0 0 {name=l26 lab=vbnc}
N -520 80 -560 80 {}
C {lab_pin.sym} -560 80 0 0 {name=l27 lab=vbn}
N -240 -520 -200 -520 {}
C {lab_pin.sym} -200 -520 0 1 {name=l28 lab=cmc_g}
N -480 -520 -440 -520 {}
C {lab_pin.sym} -440 -520 0 1 {name=l29 lab=vdd}
N -280 -520 -320 -520 {}
C {lab_pin.sym} -320 -520 0 0 {name=l30 lab=vdd}
N -480 -340 -440 -340 {}
C {lab_pin.sym} -440 -340 0 1 {name=l31 lab=vdd}
N -480 -100 -440 -100 {}
C {lab_pin.sym} -440 -100 0 1 {name=l32 lab=vss}
N -480 80 -440 80 {}
C {lab_pin.sym} -440 80 0 1 {name=l33 lab=vss}
N -160 200 -120 200 {}
C {lab_pin.sym} -120 200 0 1 {name=l34 lab=vss}
N -200 200 -360 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 -150 0 0 {name=Con1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {output load with Cs,
sets the fold margin} -940 -280 0 0 0.2 0.2 {}
N -680 -180 -680 -220 {}
N -680 -120 -680 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 -150 0 0 {name=Con2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -840 -180 -840 -220 {}
N -840 -120 -840 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -150 0 0 {name=Con3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -1000 -180 -1000 -220 {}
N -1000 -120 -1000 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1160 -150 0 0 {name=Con4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -1160 -180 -1160 -220 {}
N -1160 -120 -1160 480 {}
N -480 -220 -680 -220 {}
N -680 -220 -840 -220 {}
N -840 -220 -1000 -220 {}
N -1000 -220 -1160 -220 {}
N -1160 -220 -1320 -220 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -520 0 1 {name=Mpp L=4 W=80 nf=1 mult=4 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {four units, pair
current} 560 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -520 0 0 {name=Mcp L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit set by the CMFB} 306 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -340 0 1 {name=Mqp L=3 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pfet cascode, L = 3 to trade output
resistance against gate capacitance
at the fold} 580 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 1 {name=Mkp L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet cascode, wide for
the low output end} 300 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 1 {name=Msp L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit, output
branch current} 300 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 200 0 1 {name=M2 L=1 W=20 nf=1 mult=4 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, 4 units of W/L 20,
short for a small input capacitance} 190 250 0 0 0.2 0.2 {}
N 480 -490 480 -440 {}
N 280 -490 280 -440 {}
N 480 -440 380 -440 {}
N 380 -440 280 -440 {}
N 280 -440 160 -440 {}
N 480 -370 480 -440 {}
C {lab_wire.sym} 380 -440 0 0 {name=l35 lab=fp}
N 160 -440 160 170 {}
N 480 -310 480 -220 {}
N 480 -220 480 -130 {}
N 480 -70 480 0 {}
N 480 0 480 50 {}
C {lab_wire.sym} 480 0 3 0 {name=l36 lab=kp}
N 480 110 480 480 {}
N 480 -550 480 -660 {}
N 280 -550 280 -660 {}
N 520 -520 560 -520 {}
C {lab_pin.sym} 560 -520 0 1 {name=l37 lab=vp}
N 520 -340 560 -340 {}
C {lab_pin.sym} 560 -340 0 1 {name=l38 lab=vbpc}
N 520 -100 560 -100 {}
C {lab_pin.sym} 560 -100 0 1 {name=l39 lab=vbnc}
N 520 80 560 80 {}
C {lab_pin.sym} 560 80 0 1 {name=l40 lab=vbn}
N 240 -520 200 -520 {}
C {lab_pin.sym} 200 -520 0 0 {name=l41 lab=cmc_g}
N 480 -520 440 -520 {}
C {lab_pin.sym} 440 -520 0 0 {name=l42 lab=vdd}
N 280 -520 320 -520 {}
C {lab_pin.sym} 320 -520 0 1 {name=l43 lab=vdd}
N 480 -340 440 -340 {}
C {lab_pin.sym} 440 -340 0 0 {name=l44 lab=vdd}
N 480 -100 440 -100 {}
C {lab_pin.sym} 440 -100 0 0 {name=l45 lab=vss}
N 480 80 440 80 {}
C {lab_pin.sym} 440 80 0 0 {name=l46 lab=vss}
N 160 200 120 200 {}
C {lab_pin.sym} 120 200 0 0 {name=l47 lab=vss}
N 200 200 360 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -150 0 0 {name=Cop1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {output load with Cs,
sets the fold margin} 700 -280 0 0 0.2 0.2 {}
N 680 -180 680 -220 {}
N 680 -120 680 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -150 0 0 {name=Cop2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 840 -180 840 -220 {}
N 840 -120 840 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=Cop3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1000 -180 1000 -220 {}
N 1000 -120 1000 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -150 0 0 {name=Cop4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 1160 -180 1160 -220 {}
N 1160 -120 1160 480 {}
N 480 -220 680 -220 {}
N 680 -220 840 -220 {}
N 840 -220 1000 -220 {}
N 1000 -220 1160 -220 {}
N 1160 -220 1320 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 360 0 0 {name=M0 L=2 W=40 nf=1 mult=8 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, eight sink units} 130 380 0 0 0.2 0.2 {}
N -160 230 -160 280 {}
N -160 280 -80 280 {}
N -80 280 0 280 {}
N 0 280 160 280 {}
N 160 280 160 230 {}
C {lab_wire.sym} -80 280 0 0 {name=l48 lab=tail}
N 0 280 0 330 {}
N 0 390 0 480 {}
N -40 360 -80 360 {}
C {lab_pin.sym} -80 360 0 0 {name=l49 lab=vbn}
N 0 360 40 360 {}
C {lab_pin.sym} 40 360 0 1 {name=l50 lab=vss}
N -2700 -300 -2640 -300 {}
C {lab_pin.sym} -2640 -300 0 1 {name=l51 lab=cmc_g}
N -2700 -200 -2640 -200 {}
C {lab_pin.sym} -2640 -200 0 1 {name=l52 lab=vbn}
N -2700 -100 -2640 -100 {}
C {lab_pin.sym} -2640 -100 0 1 {name=l53 lab=vn}
N -2700 0 -2640 0 {}
C {lab_pin.sym} -2640 0 0 1 {name=l54 lab=vn_g}
N -2700 -660 -1960 -660 {}
N -1960 -660 -1680 -660 {}
N -1680 -660 -1400 -660 {}
N -1400 -660 -480 -660 {}
N -480 -660 -280 -660 {}
N -280 -660 280 -660 {}
N 280 -660 480 -660 {}
N -2700 480 -1960 480 {}
N -1960 480 -1680 480 {}
N -1680 480 -1400 480 {}
N -1400 480 -1160 480 {}
N -1160 480 -1000 480 {}
N -1000 480 -840 480 {}
N -840 480 -680 480 {}
N -680 480 -480 480 {}
N -480 480 0 480 {}
N 0 480 480 480 {}
N 480 480 680 480 {}
N 680 480 840 480 {}
N 840 480 1000 480 {}
N 1000 480 1160 480 {}
