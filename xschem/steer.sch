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
C {iopin.sym} -600 -320 0 0 {name=p5 lab=ip}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=in}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=sel_int}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=short_d}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mns_join L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=join_slow}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sel_int}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {starved stage sets the off delay} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mps_join L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=join_slow}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=sel_int}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {starved stage sets the off delay} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cd_join model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=join_slow}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
T {delay capacitor} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mnd_join L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=join_delayed}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=join_slow}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpd_join L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=join_delayed}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=join_slow}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mpo1_join L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=join_m}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=sel_int}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=vdd}
T {nor: on at once, off after the delay} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mpo2_join L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=join_m}
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=join_b}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=join_delayed}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mno1_join L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=join_b}
C {lab_pin.sym} 420 330 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=sel_int}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mno2_join L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=join_b}
C {lab_pin.sym} 820 330 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=join_delayed}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mni_join L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=join}
C {lab_pin.sym} 1220 330 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=join_b}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mpi_join L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l40 lab=join}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=join_b}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mns_short L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l43 lab=short_slow}
C {lab_pin.sym} 2020 330 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=short_d}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=vss}
T {starved stage sets the off delay} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mps_short L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=short_slow}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=short_d}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vdd}
T {starved stage sets the off delay} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cd_short model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l51 lab=short_slow}
C {lab_pin.sym} 400 630 0 1 {name=l52 lab=vss}
T {delay capacitor} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mnd_short L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l53 lab=short_delayed}
C {lab_pin.sym} 820 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l55 lab=short_slow}
C {lab_pin.sym} 820 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mpd_short L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l58 lab=short_delayed}
C {lab_pin.sym} 1180 600 0 0 {name=l59 lab=short_slow}
C {lab_pin.sym} 1220 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Mpo1_short L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1620 630 0 1 {name=l62 lab=short_m}
C {lab_pin.sym} 1580 600 0 0 {name=l63 lab=short_d}
C {lab_pin.sym} 1620 600 0 1 {name=l64 lab=vdd}
T {nor: on at once, off after the delay} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mpo2_short L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=short_m}
C {lab_pin.sym} 2020 630 0 1 {name=l66 lab=short_b}
C {lab_pin.sym} 1980 600 0 0 {name=l67 lab=short_delayed}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mno1_short L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=short_b}
C {lab_pin.sym} 20 930 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=short_d}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Mno2_short L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l73 lab=short_b}
C {lab_pin.sym} 420 930 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l75 lab=short_delayed}
C {lab_pin.sym} 420 900 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mni_short L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 lab=short}
C {lab_pin.sym} 820 930 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l79 lab=short_b}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mpi_short L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l82 lab=short}
C {lab_pin.sym} 1180 900 0 0 {name=l83 lab=short_b}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=Msia L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l85 lab=da}
C {lab_pin.sym} 1620 930 0 1 {name=l86 lab=ip}
C {lab_pin.sym} 1580 900 0 0 {name=l87 lab=join}
C {lab_pin.sym} 1620 900 0 1 {name=l88 lab=vss}
T {lvt and eight times the drain short, because the halves turn the join resistance into lost current} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=Mpia L=0.35 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=ip}
C {lab_pin.sym} 2020 930 0 1 {name=l90 lab=da}
C {lab_pin.sym} 1980 900 0 0 {name=l91 lab=join_b}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=Msib L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=db}
C {lab_pin.sym} 20 1230 0 1 {name=l94 lab=in}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=join}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=Mpib L=0.35 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l97 lab=in}
C {lab_pin.sym} 420 1230 0 1 {name=l98 lab=db}
C {lab_pin.sym} 380 1200 0 0 {name=l99 lab=join_b}
C {lab_pin.sym} 420 1200 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=Mss L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l101 lab=da}
C {lab_pin.sym} 820 1230 0 1 {name=l102 lab=db}
C {lab_pin.sym} 780 1200 0 0 {name=l103 lab=short}
C {lab_pin.sym} 820 1200 0 1 {name=l104 lab=vss}
T {drain short, lvt and wide like the join} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Mpss L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 lab=db}
C {lab_pin.sym} 1220 1230 0 1 {name=l106 lab=da}
C {lab_pin.sym} 1180 1200 0 0 {name=l107 lab=short_b}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 lab=vdd}
T {Wire estimates, 0.1 fF/um of metal 1 or 2, cell about 60 x 30 um: the two delay chains in a row, the switches at the drain end} 0 1480 0 0 0.3 0.3 {}
C {capa.sym} 0 1600 0 0 {name=Cw_sel_int m=1 value=2f}
C {lab_pin.sym} 0 1570 0 0 {name=lw_sel_int lab=sel_int}
C {lab_pin.sym} 0 1630 0 0 {name=lw_sel_int_vss lab=vss}
T {estimate, 20 um, 2 fF} 20 1590 0 0 0.2 0.2 {}
C {capa.sym} 260 1600 0 0 {name=Cw_short_d m=1 value=2f}
C {lab_pin.sym} 260 1570 0 0 {name=lw_short_d lab=short_d}
C {lab_pin.sym} 260 1630 0 0 {name=lw_short_d_vss lab=vss}
T {estimate, 20 um, 2 fF} 280 1590 0 0 0.2 0.2 {}
C {capa.sym} 520 1600 0 0 {name=Cw_join_slow m=1 value=1f}
C {lab_pin.sym} 520 1570 0 0 {name=lw_join_slow lab=join_slow}
C {lab_pin.sym} 520 1630 0 0 {name=lw_join_slow_vss lab=vss}
T {estimate, 10 um, 1 fF} 540 1590 0 0 0.2 0.2 {}
C {capa.sym} 780 1600 0 0 {name=Cw_join_delayed m=1 value=1f}
C {lab_pin.sym} 780 1570 0 0 {name=lw_join_delayed lab=join_delayed}
C {lab_pin.sym} 780 1630 0 0 {name=lw_join_delayed_vss lab=vss}
T {estimate, 10 um, 1 fF} 800 1590 0 0 0.2 0.2 {}
C {capa.sym} 1040 1600 0 0 {name=Cw_join_m m=1 value=0.5f}
C {lab_pin.sym} 1040 1570 0 0 {name=lw_join_m lab=join_m}
C {lab_pin.sym} 1040 1630 0 0 {name=lw_join_m_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 1060 1590 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=Cw_join_b m=1 value=3f}
C {lab_pin.sym} 1300 1570 0 0 {name=lw_join_b lab=join_b}
C {lab_pin.sym} 1300 1630 0 0 {name=lw_join_b_vss lab=vss}
T {estimate, 30 um, 3 fF} 1320 1590 0 0 0.2 0.2 {}
C {capa.sym} 1560 1600 0 0 {name=Cw_join m=1 value=3f}
C {lab_pin.sym} 1560 1570 0 0 {name=lw_join lab=join}
C {lab_pin.sym} 1560 1630 0 0 {name=lw_join_vss lab=vss}
T {estimate, 30 um, 3 fF} 1580 1590 0 0 0.2 0.2 {}
C {capa.sym} 1820 1600 0 0 {name=Cw_short_slow m=1 value=1f}
C {lab_pin.sym} 1820 1570 0 0 {name=lw_short_slow lab=short_slow}
C {lab_pin.sym} 1820 1630 0 0 {name=lw_short_slow_vss lab=vss}
T {estimate, 10 um, 1 fF} 1840 1590 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=Cw_short_delayed m=1 value=1f}
C {lab_pin.sym} 0 1770 0 0 {name=lw_short_delayed lab=short_delayed}
C {lab_pin.sym} 0 1830 0 0 {name=lw_short_delayed_vss lab=vss}
T {estimate, 10 um, 1 fF} 20 1790 0 0 0.2 0.2 {}
C {capa.sym} 260 1800 0 0 {name=Cw_short_m m=1 value=0.5f}
C {lab_pin.sym} 260 1770 0 0 {name=lw_short_m lab=short_m}
C {lab_pin.sym} 260 1830 0 0 {name=lw_short_m_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 280 1790 0 0 0.2 0.2 {}
C {capa.sym} 520 1800 0 0 {name=Cw_short_b m=1 value=3f}
C {lab_pin.sym} 520 1770 0 0 {name=lw_short_b lab=short_b}
C {lab_pin.sym} 520 1830 0 0 {name=lw_short_b_vss lab=vss}
T {estimate, 30 um, 3 fF} 540 1790 0 0 0.2 0.2 {}
C {capa.sym} 780 1800 0 0 {name=Cw_short m=1 value=2f}
C {lab_pin.sym} 780 1770 0 0 {name=lw_short lab=short}
C {lab_pin.sym} 780 1830 0 0 {name=lw_short_vss lab=vss}
T {estimate, 20 um, 2 fF} 800 1790 0 0 0.2 0.2 {}
C {capa.sym} 1040 1800 0 0 {name=Cw_da m=1 value=2f}
C {lab_pin.sym} 1040 1770 0 0 {name=lw_da lab=da}
C {lab_pin.sym} 1040 1830 0 0 {name=lw_da_vss lab=vss}
T {estimate, 20 um, 2 fF} 1060 1790 0 0 0.2 0.2 {}
C {capa.sym} 1300 1800 0 0 {name=Cw_db m=1 value=2f}
C {lab_pin.sym} 1300 1770 0 0 {name=lw_db lab=db}
C {lab_pin.sym} 1300 1830 0 0 {name=lw_db_vss lab=vss}
T {estimate, 20 um, 2 fF} 1320 1790 0 0 0.2 0.2 {}
C {capa.sym} 1560 1800 0 0 {name=Cw_ip m=1 value=1.5f}
C {lab_pin.sym} 1560 1770 0 0 {name=lw_ip lab=ip}
C {lab_pin.sym} 1560 1830 0 0 {name=lw_ip_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 1580 1790 0 0 0.2 0.2 {}
C {capa.sym} 1820 1800 0 0 {name=Cw_in m=1 value=1.5f}
C {lab_pin.sym} 1820 1770 0 0 {name=lw_in lab=in}
C {lab_pin.sym} 1820 1830 0 0 {name=lw_in_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 1840 1790 0 0 0.2 0.2 {}
