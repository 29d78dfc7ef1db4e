v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=iref}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=tail}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vg}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vcm}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=ibref}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=ibcmp}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vbnc}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vbp_return}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vbpc_return}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=vbp_ota}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=vbpc_ota}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mrc L=1 W=2.5 nf=1 mult=8 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbnc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {low-voltage cascode input} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mr L=2 W=2.5 nf=1 mult=8 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {eight units of 1.25 uA, W 2.5 each} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=Rf L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {filters the mirror gate line} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mtc L=1 W=2.5 nf=1 mult=31 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=t0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
T {tail cascode} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mt L=2 W=2.5 nf=1 mult=31 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=t0}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {31 units, 38.75 uA} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mbr_c L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=ibref}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=br}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
T {cascode holds the gain ratio} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mbr L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=br}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vss}
T {one unit, tail to reference 31 x 4 = 124} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mbc L=2 W=2.5 nf=1 mult=4 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l28 lab=ibcmp}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 420 300 0 1 {name=l31 lab=vss}
T {5 uA for the comparator} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mps L=2 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l32 lab=pdiode}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 820 300 0 1 {name=l35 lab=vss}
T {no cascode, so the bias starts from a supply ramp} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mpd L=1 W=13.33 nf=1 mult=1 ad=3.866 pd=27.24 as=3.866 ps=27.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=pdiode}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=pdiode}
C {lab_pin.sym} 1220 300 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=Mpn L=1 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=pdiode}
C {lab_pin.sym} 1620 300 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=Rnc L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 1 {name=l44 lab=vbnc}
C {lab_pin.sym} 2000 330 0 1 {name=l45 lab=nc}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=vss}
T {sinks keep about 0.15 V} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mnc L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=nc}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=nc}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {cascode density} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=Mrrc L=1 W=10.87 nf=1 mult=1 ad=3.152 pd=22.32 as=3.152 ps=22.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=rr}
C {lab_pin.sym} 420 630 0 1 {name=l52 lab=vbp_return}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=vbpc_return}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vdd}
T {replica of the return cascode} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mrr L=17 W=29.9 nf=1 mult=1 ad=8.671 pd=60.38 as=8.671 ps=60.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l56 lab=rr}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=vbp_return}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vdd}
T {replica of the return} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mrs_c L=1 W=2.5 nf=1 mult=4 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l59 lab=vbp_return}
C {lab_pin.sym} 1220 630 0 1 {name=l60 lab=rs}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=vbnc}
C {lab_pin.sym} 1220 600 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mrs L=2 W=2.5 nf=1 mult=4 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=rs}
C {lab_pin.sym} 1620 630 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=vss}
T {5 uA, so the return gates settle in about 1 us} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=Mpcr L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l68 lab=pcr}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=pcr}
C {lab_pin.sym} 2020 600 0 1 {name=l70 lab=vdd}
T {return cascode density} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=Rpcr L=372 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l71 lab=pcr}
C {lab_pin.sym} 0 930 0 1 {name=l72 lab=vbpc_return}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=vss}
T {returns keep about 0.4 V} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Mpcr_c L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l74 lab=vbpc_return}
C {lab_pin.sym} 420 930 0 1 {name=l75 lab=pcr_s}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=vbnc}
C {lab_pin.sym} 420 900 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mpcr_s L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l78 lab=pcr_s}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 820 900 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mpoc L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l82 lab=po}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=vbp_ota}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=vbpc_ota}
C {lab_pin.sym} 1220 900 0 1 {name=l85 lab=vdd}
T {replica of the OTA cascode} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=Mpo L=1 W=13.33 nf=1 mult=1 ad=3.866 pd=27.24 as=3.866 ps=27.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 930 0 1 {name=l87 lab=po}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=vbp_ota}
C {lab_pin.sym} 1620 900 0 1 {name=l89 lab=vdd}
T {replica of the OTA top} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mpos_c L=1 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l90 lab=vbp_ota}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=pos}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=vbnc}
C {lab_pin.sym} 2020 900 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mpos L=2 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l94 lab=pos}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 20 1200 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=Mpco L=0.5 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l99 lab=pco}
C {lab_pin.sym} 380 1200 0 0 {name=l100 lab=pco}
C {lab_pin.sym} 420 1200 0 1 {name=l101 lab=vdd}
T {OTA cascode density} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1200 0 0 {name=Rpco L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l102 lab=pco}
C {lab_pin.sym} 800 1230 0 1 {name=l103 lab=vbpc_ota}
C {lab_pin.sym} 780 1200 0 0 {name=l104 lab=vss}
T {OTA tops keep about 0.15 V} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mpco_c L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 lab=vbpc_ota}
C {lab_pin.sym} 1220 1230 0 1 {name=l106 lab=pco_s}
C {lab_pin.sym} 1180 1200 0 0 {name=l107 lab=vbnc}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Mpco_s L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l109 lab=pco_s}
C {lab_pin.sym} 1620 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 1620 1200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=Mpg L=1 W=11 nf=1 mult=1 ad=3.19 pd=22.58 as=3.19 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2020 1230 0 1 {name=l114 lab=vgr}
C {lab_pin.sym} 1980 1200 0 0 {name=l115 lab=pdiode}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mrep L=18 W=6.25 nf=1 mult=1 ad=1.812 pd=13.08 as=1.812 ps=13.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l117 lab=vgr}
C {lab_pin.sym} 20 1530 0 1 {name=l118 lab=msr}
C {lab_pin.sym} -20 1500 0 0 {name=l119 lab=vgr}
C {lab_pin.sym} 20 1500 0 1 {name=l120 lab=vss}
T {replica half, 1/8 at 2.5 uA} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=Mmsr L=0.5 W=200 nf=1 mult=1 ad=58 pd=400.58 as=58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l121 lab=msr}
C {lab_pin.sym} 420 1530 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l123 lab=msr}
C {lab_pin.sym} 420 1500 0 1 {name=l124 lab=vss}
T {replica sink, holds the common source near 0.38 V so the halves keep 0.4 V} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=Mg1 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l125 lab=gx}
C {lab_pin.sym} 820 1530 0 1 {name=l126 lab=gt}
C {lab_pin.sym} 780 1500 0 0 {name=l127 lab=vgr}
C {lab_pin.sym} 820 1500 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=Mg2 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l129 lab=vg}
C {lab_pin.sym} 1220 1530 0 1 {name=l130 lab=gt}
C {lab_pin.sym} 1180 1500 0 0 {name=l131 lab=vg}
C {lab_pin.sym} 1220 1500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Mgt L=2 W=2.5 nf=1 mult=4 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l133 lab=gt}
C {lab_pin.sym} 1620 1530 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1580 1500 0 0 {name=l135 lab=vbn}
C {lab_pin.sym} 1620 1500 0 1 {name=l136 lab=vss}
T {5 uA, slews the 15 pF of the halves' gates at start-up} 1660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=Mgl1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2020 1530 0 1 {name=l138 lab=gx}
C {lab_pin.sym} 1980 1500 0 0 {name=l139 lab=gx}
C {lab_pin.sym} 2020 1500 0 1 {name=l140 lab=vdd}
T {weak inversion leaves the pair its headroom} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=Mgl2 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l142 lab=vg}
C {lab_pin.sym} -20 1800 0 0 {name=l143 lab=gx}
C {lab_pin.sym} 20 1800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=Mpv L=1 W=11 nf=1 mult=1 ad=3.19 pd=22.58 as=3.19 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l146 lab=vcmr}
C {lab_pin.sym} 380 1800 0 0 {name=l147 lab=pdiode}
C {lab_pin.sym} 420 1800 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1800 0 0 {name=Rov L=152 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1770 0 1 {name=l149 lab=vcmr}
C {lab_pin.sym} 800 1830 0 1 {name=l150 lab=msr}
C {lab_pin.sym} 780 1800 0 0 {name=l151 lab=vss}
T {drain overdrive above the common source, vcm near 0.78 V at tt} 860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=Mb1 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l152 lab=bx}
C {lab_pin.sym} 1220 1830 0 1 {name=l153 lab=bt}
C {lab_pin.sym} 1180 1800 0 0 {name=l154 lab=vcmr}
C {lab_pin.sym} 1220 1800 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=Mb2 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l156 lab=vcm}
C {lab_pin.sym} 1620 1830 0 1 {name=l157 lab=bt}
C {lab_pin.sym} 1580 1800 0 0 {name=l158 lab=vcm}
C {lab_pin.sym} 1620 1800 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=Mbt L=2 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l160 lab=bt}
C {lab_pin.sym} 2020 1830 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 2020 1800 0 1 {name=l163 lab=vss}
T {2.5 uA buffer} 2060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=Mbl1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l165 lab=bx}
C {lab_pin.sym} -20 2100 0 0 {name=l166 lab=bx}
C {lab_pin.sym} 20 2100 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=Mbl2 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 420 2130 0 1 {name=l169 lab=vcm}
C {lab_pin.sym} 380 2100 0 0 {name=l170 lab=bx}
C {lab_pin.sym} 420 2100 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=Cvcm model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l172 lab=vcm}
C {lab_pin.sym} 800 2130 0 1 {name=l173 lab=vss}
T {buffer compensation} 860 2040 0 0 0.2 0.2 {}
