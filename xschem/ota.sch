v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=ip}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=in}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=cmc_g}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=vbn}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=vn}
C {iopin.sym} -600 -200 0 0 {name=p10 lab=vn_g}
C {cgm.sym} -200 -700 0 0 {name=xcgm}
C {lab_pin.sym} -240 -700 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -240 -680 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -240 -660 0 0 {name=l3 lab=vp}
C {lab_pin.sym} -240 -640 0 0 {name=l4 lab=vn}
C {lab_pin.sym} -240 -620 0 0 {name=l5 lab=vn_g}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=Mb1 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=vp}
T {one unit} 50 -100 0 0 0.2 0.2 {}
N 20 -110 20 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mb1d L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
N -20 80 -20 0 {}
N -20 0 20 0 {}
T {sink unit diode} 50 60 0 0 0.2 0.2 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vbn}
N 20 110 20 420 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=Mb2 L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -160 0 0 {name=l11 lab=vp}
T {one unit} 450 -180 0 0 0.2 0.2 {}
N 420 -190 420 -420 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 0 0 0 {name=Rcn L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 0 0 0 {name=l12 lab=vss}
T {unit current times Rcn puts the sinks about 0.17 V above vss} 450 -20 0 0 0.2 0.2 {}
N 420 -130 420 -80 {}
N 420 -80 420 -30 {}
C {lab_pin.sym} 420 -80 0 1 {name=l13 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=Mb2d L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 160 0 1 {name=l14 lab=vss}
N 380 160 380 80 {}
N 380 80 420 80 {}
T {replica of the nfet cascodes} 450 140 0 0 0.2 0.2 {}
N 420 30 420 80 {}
N 420 80 420 130 {}
C {lab_pin.sym} 420 80 0 1 {name=l15 lab=vbncd}
N 420 190 420 420 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=Mb3d L=4 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -160 0 1 {name=l16 lab=vdd}
N 780 -160 780 -80 {}
N 780 -80 820 -80 {}
T {replica of the pfet cascodes} 850 -180 0 0 0.2 0.2 {}
N 820 -190 820 -420 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 0 0 0 {name=Rcp L=41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 0 0 0 {name=l17 lab=vss}
T {unit current times Rcp leaves the tops about 0.2 V} 850 -20 0 0 0.2 0.2 {}
N 820 -130 820 -80 {}
N 820 -80 820 -30 {}
C {lab_pin.sym} 820 -80 0 1 {name=l18 lab=vbpcd}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=Mb3 L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 160 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l20 lab=vbn}
T {one sink unit} 850 140 0 0 0.2 0.2 {}
N 820 30 820 80 {}
N 820 80 820 130 {}
C {lab_pin.sym} 820 80 0 1 {name=l21 lab=vbpc}
N 820 190 820 420 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -320 0 0 {name=Mcn L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -320 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 -320 0 0 {name=l23 lab=cmc_g}
T {one unit set by the CMFB} 1350 -340 0 0 0.2 0.2 {}
N 1320 -350 1320 -420 {}
N 1320 -290 1320 -270 {}
C {lab_pin.sym} 1320 -270 0 1 {name=l24 lab=fn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -240 0 0 {name=Mpn L=4 W=80 nf=1 mult=4 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -240 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1680 -240 0 0 {name=l26 lab=vp}
T {four units, pair current} 1750 -260 0 0 0.2 0.2 {}
N 1720 -270 1720 -420 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -80 0 0 {name=Mqn L=4 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1680 -80 0 0 {name=l28 lab=vbpc}
T {pfet cascode, long for output resistance} 1750 -100 0 0 0.2 0.2 {}
N 1720 -210 1720 -160 {}
N 1720 -160 1720 -110 {}
C {lab_pin.sym} 1720 -160 0 1 {name=l29 lab=fn}
C {sky130_fd_pr/nfet_01v8.sym} 1700 80 0 0 {name=Mkn L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 80 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1680 80 0 0 {name=l31 lab=vbnc}
T {nfet cascode, wide for the low output end} 1750 60 0 0 0.2 0.2 {}
N 1720 -50 1720 0 {}
N 1720 0 1720 50 {}
C {lab_pin.sym} 1720 0 0 1 {name=l32 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=Msn L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 240 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1680 240 0 0 {name=l34 lab=vbn}
T {one sink unit, output branch current} 1750 220 0 0 0.2 0.2 {}
N 1720 110 1720 160 {}
N 1720 160 1720 210 {}
C {lab_pin.sym} 1720 160 0 1 {name=l35 lab=kn}
N 1720 270 1720 420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 160 0 0 {name=M1 L=2 W=40 nf=1 mult=4 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 160 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2080 160 0 0 {name=l37 lab=ip}
T {input pair, 4 units of the cell density} 2150 140 0 0 0.2 0.2 {}
N 2120 130 2120 110 {}
C {lab_pin.sym} 2120 110 0 1 {name=l38 lab=fn}
N 2120 190 2120 210 {}
C {lab_pin.sym} 2120 210 0 1 {name=l39 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -320 0 0 {name=Mcp L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -320 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2480 -320 0 0 {name=l41 lab=cmc_g}
T {one unit set by the CMFB} 2550 -340 0 0 0.2 0.2 {}
N 2520 -350 2520 -420 {}
N 2520 -290 2520 -270 {}
C {lab_pin.sym} 2520 -270 0 1 {name=l42 lab=fp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -240 0 0 {name=Mpp L=4 W=80 nf=1 mult=4 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -240 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2880 -240 0 0 {name=l44 lab=vp}
T {four units, pair current} 2950 -260 0 0 0.2 0.2 {}
N 2920 -270 2920 -420 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -80 0 0 {name=Mqp L=4 W=160 nf=1 mult=1 ad=46.4 pd=320.58 as=46.4 ps=320.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -80 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2880 -80 0 0 {name=l46 lab=vbpc}
T {pfet cascode, long for output resistance} 2950 -100 0 0 0.2 0.2 {}
N 2920 -210 2920 -160 {}
N 2920 -160 2920 -110 {}
C {lab_pin.sym} 2920 -160 0 1 {name=l47 lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 2900 80 0 0 {name=Mkp L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 80 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2880 80 0 0 {name=l49 lab=vbnc}
T {nfet cascode, wide for the low output end} 2950 60 0 0 0.2 0.2 {}
N 2920 -50 2920 0 {}
N 2920 0 2920 50 {}
C {lab_pin.sym} 2920 0 0 1 {name=l50 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 2900 240 0 0 {name=Msp L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 240 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2880 240 0 0 {name=l52 lab=vbn}
T {one sink unit, output branch current} 2950 220 0 0 0.2 0.2 {}
N 2920 110 2920 160 {}
N 2920 160 2920 210 {}
C {lab_pin.sym} 2920 160 0 1 {name=l53 lab=kp}
N 2920 270 2920 420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 160 0 0 {name=M2 L=2 W=40 nf=1 mult=4 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 160 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3280 160 0 0 {name=l55 lab=in}
T {input pair, 4 units of the cell density} 3350 140 0 0 0.2 0.2 {}
N 3320 130 3320 110 {}
C {lab_pin.sym} 3320 110 0 1 {name=l56 lab=fp}
N 3320 190 3320 210 {}
C {lab_pin.sym} 3320 210 0 1 {name=l57 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 3900 320 0 0 {name=M0 L=2 W=40 nf=1 mult=8 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 320 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3880 320 0 0 {name=l59 lab=vbn}
T {tail, eight sink units} 3950 300 0 0 0.2 0.2 {}
N 3920 290 3920 270 {}
C {lab_pin.sym} 3920 270 0 1 {name=l60 lab=tail}
N 3920 350 3920 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 320 0 0 {name=Con1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {output load with Cs, sets the fold margin} 4350 300 0 0 0.2 0.2 {}
N 4320 290 4320 270 {}
C {lab_pin.sym} 4320 270 0 1 {name=l61 lab=outn}
N 4320 350 4320 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 320 0 0 {name=Con2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 4520 290 4520 270 {}
C {lab_pin.sym} 4520 270 0 1 {name=l62 lab=outn}
N 4520 350 4520 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 320 0 0 {name=Con3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 4720 290 4720 270 {}
C {lab_pin.sym} 4720 270 0 1 {name=l63 lab=outn}
N 4720 350 4720 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4920 320 0 0 {name=Con4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 4920 290 4920 270 {}
C {lab_pin.sym} 4920 270 0 1 {name=l64 lab=outn}
N 4920 350 4920 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 320 0 0 {name=Cop1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {output load with Cs, sets the fold margin} 5150 300 0 0 0.2 0.2 {}
N 5120 290 5120 270 {}
C {lab_pin.sym} 5120 270 0 1 {name=l65 lab=outp}
N 5120 350 5120 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5320 320 0 0 {name=Cop2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 5320 290 5320 270 {}
C {lab_pin.sym} 5320 270 0 1 {name=l66 lab=outp}
N 5320 350 5320 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5520 320 0 0 {name=Cop3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 5520 290 5520 270 {}
C {lab_pin.sym} 5520 270 0 1 {name=l67 lab=outp}
N 5520 350 5520 420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 320 0 0 {name=Cop4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N 5720 290 5720 270 {}
C {lab_pin.sym} 5720 270 0 1 {name=l68 lab=outp}
N 5720 350 5720 420 {}
N -20 -420 20 -420 {}
N 20 -420 420 -420 {}
N 420 -420 820 -420 {}
N 820 -420 1320 -420 {}
N 1320 -420 1720 -420 {}
N 1720 -420 2520 -420 {}
N 2520 -420 2920 -420 {}
C {lab_pin.sym} -20 -420 0 0 {name=l69 lab=vdd}
N -20 420 20 420 {}
N 20 420 420 420 {}
N 420 420 820 420 {}
N 820 420 1720 420 {}
N 1720 420 2920 420 {}
N 2920 420 3920 420 {}
N 3920 420 4320 420 {}
N 4320 420 4520 420 {}
N 4520 420 4720 420 {}
N 4720 420 4920 420 {}
N 4920 420 5120 420 {}
N 5120 420 5320 420 {}
N 5320 420 5520 420 {}
N 5520 420 5720 420 {}
C {lab_pin.sym} -20 420 0 0 {name=l70 lab=vss}
