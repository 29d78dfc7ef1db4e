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
C {iopin.sym} -600 -240 0 0 {name=p9 lab=da_g}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=db_g}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=trim}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vbp_return}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sense}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ta}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=da_g}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion for transconductance} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=trim}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=ta}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {weak inversion for transconductance} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=tb}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=db_g}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {weak inversion for transconductance} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=trim}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=tb}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {weak inversion for transconductance} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mta L=2 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {2.5 uA tail} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mtb L=2 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=tb}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {2.5 uA tail} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Ms L=10 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=sense}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=sense}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {balances the trim side} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Md L=20 W=3.6 nf=1 mult=1 ad=1.044 pd=7.78 as=1.044 ps=7.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l30 lab=trim}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=trim}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vdd}
T {trim pair's diode at its L, 1.26 uA, for a trim pole above the crossing} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Mf L=17 W=6.6 nf=1 mult=1 ad=1.914 pd=13.78 as=1.914 ps=13.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 330 0 1 {name=l34 lab=trim}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=vbp_return}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {takes 1.2 uA off the diode, for 1 uA a trim device} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Msm L=10 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lp100 lab=pull}
C {lab_pin.sym} -20 600 0 0 {name=lp101 lab=sense}
C {lab_pin.sym} 20 630 0 1 {name=lp102 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=lp103 lab=vdd}
T {copies the sense current, 2.5 uA when the drains sit at vcm} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mpr L=2 W=2.5 nf=1 mult=3 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=lp110 lab=pull}
C {lab_pin.sym} 380 600 0 0 {name=lp111 lab=vbn}
C {lab_pin.sym} 420 630 0 1 {name=lp112 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=lp113 lab=vss}
T {3.75 uA, so pull stays low until the drains are about 40 mV high} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mna L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=lp120 lab=da}
C {lab_pin.sym} 780 600 0 0 {name=lp121 lab=pull}
C {lab_pin.sym} 820 630 0 1 {name=lp122 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=lp123 lab=vss}
T {Pulls the drains down after a start-up overshoot, about 5 uA. It is off in operation, so it adds no offset.} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mnb L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=lp130 lab=db}
C {lab_pin.sym} 1180 600 0 0 {name=lp131 lab=pull}
C {lab_pin.sym} 1220 630 0 1 {name=lp132 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=lp133 lab=vss}
T {same as Mna} 1260 540 0 0 0.2 0.2 {}
T {Wire estimates, 0.1 fF/um of metal 1 or 2, cell about 50 x 40 um: the two pairs side by side, the trim diode and pull-down above} 0 880 0 0 0.3 0.3 {}
C {capa.sym} 0 1000 0 0 {name=Cw_sense m=1 value=4f}
C {lab_pin.sym} 0 970 0 0 {name=lw_sense lab=sense}
C {lab_pin.sym} 0 1030 0 0 {name=lw_sense_vss lab=vss}
T {estimate, 40 um, 4 fF} 20 990 0 0 0.2 0.2 {}
C {capa.sym} 260 1000 0 0 {name=Cw_da m=1 value=2f}
C {lab_pin.sym} 260 970 0 0 {name=lw_da lab=da}
C {lab_pin.sym} 260 1030 0 0 {name=lw_da_vss lab=vss}
T {estimate, 20 um, 2 fF} 280 990 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=Cw_db m=1 value=2f}
C {lab_pin.sym} 520 970 0 0 {name=lw_db lab=db}
C {lab_pin.sym} 520 1030 0 0 {name=lw_db_vss lab=vss}
T {estimate, 20 um, 2 fF} 540 990 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=Cw_ta m=1 value=1f}
C {lab_pin.sym} 780 970 0 0 {name=lw_ta lab=ta}
C {lab_pin.sym} 780 1030 0 0 {name=lw_ta_vss lab=vss}
T {estimate, 10 um, 1 fF} 800 990 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=Cw_tb m=1 value=1f}
C {lab_pin.sym} 1040 970 0 0 {name=lw_tb lab=tb}
C {lab_pin.sym} 1040 1030 0 0 {name=lw_tb_vss lab=vss}
T {estimate, 10 um, 1 fF} 1060 990 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=Cw_trim m=1 value=4f}
C {lab_pin.sym} 1300 970 0 0 {name=lw_trim lab=trim}
C {lab_pin.sym} 1300 1030 0 0 {name=lw_trim_vss lab=vss}
T {estimate, 40 um, 4 fF} 1320 990 0 0 0.2 0.2 {}
C {capa.sym} 1560 1000 0 0 {name=Cw_vcm m=1 value=2f}
C {lab_pin.sym} 1560 970 0 0 {name=lw_vcm lab=vcm}
C {lab_pin.sym} 1560 1030 0 0 {name=lw_vcm_vss lab=vss}
T {estimate, 20 um, 2 fF} 1580 990 0 0 0.2 0.2 {}
C {capa.sym} 1820 1000 0 0 {name=Cw_vbn m=1 value=3f}
C {lab_pin.sym} 1820 970 0 0 {name=lw_vbn lab=vbn}
C {lab_pin.sym} 1820 1030 0 0 {name=lw_vbn_vss lab=vss}
T {estimate, 30 um, 3 fF} 1840 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw_vbp_return m=1 value=1f}
C {lab_pin.sym} 0 1170 0 0 {name=lw_vbp_return lab=vbp_return}
C {lab_pin.sym} 0 1230 0 0 {name=lw_vbp_return_vss lab=vss}
T {estimate, 10 um, 1 fF} 20 1190 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=Cw_pull m=1 value=3f}
C {lab_pin.sym} 260 1170 0 0 {name=lw_pull lab=pull}
C {lab_pin.sym} 260 1230 0 0 {name=lw_pull_vss lab=vss}
T {estimate, 30 um, 3 fF} 280 1190 0 0 0.2 0.2 {}
