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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mrc L=1 W=5 nf=1 mult=8 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbnc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {low-voltage cascode input, W 5 like the tail cascodes} 60 -60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mtc L=1 W=5.16 nf=1 mult=31 ad=1.4964 pd=10.9 as=1.4964 ps=10.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=t0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
T {tail cascode, twice the sink width, so its Vdsat leaves the sink room at 1.62 V and 85 C} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mt L=2 W=2.58 nf=1 mult=31 ad=0.7482 pd=5.74 as=0.7482 ps=5.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=t0}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {31 units of 1.29 uA, W 2.58 so the tail is 40 uA} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mbr_c L=1 W=5.16 nf=1 mult=1 ad=1.4964 pd=10.9 as=1.4964 ps=10.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=ibref}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=br}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
T {cascode holds the gain ratio, tail cascode unit} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mbr L=2 W=2.58 nf=1 mult=1 ad=0.7482 pd=5.74 as=0.7482 ps=5.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=br}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vss}
T {one tail unit, 1.29 uA, tail to reference 31 x 4 = 124} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mbc L=2 W=2.5 nf=1 mult=4 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l28 lab=ibcmp}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 420 300 0 1 {name=l31 lab=vss}
T {5 uA for the comparator} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mps L=2 W=2.5 nf=1 mult=2 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l32 lab=ps}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 820 300 0 1 {name=l35 lab=vss}
T {2.5 uA into the p mirror} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mpd L=4 W=53.3 nf=1 mult=1 ad=15.457 pd=107.18 as=15.457 ps=107.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=pdiode}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=pdiode}
C {lab_pin.sym} 1220 300 0 1 {name=l39 lab=vdd}
T {L 4 like its copies, for matching} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=Mpn L=4 W=29 nf=1 mult=1 ad=8.41 pd=58.58 as=8.41 ps=58.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=pdiode}
C {lab_pin.sym} 1620 300 0 1 {name=l43 lab=vdd}
T {1.4 uA, L 4 so its mismatch leaves the sinks 56 mV of margin} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mncs L=4 W=1.1 nf=1 mult=1 ad=0.319 pd=2.78 as=0.319 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l44 lab=nc}
C {lab_pin.sym} 2020 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 2020 300 0 1 {name=l155 lab=vss}
T {triode foot of the cascode bias stack, W/L about a fifth of a tail unit: it sets every sink 60 to 65 mV above its Vdsat, and follows Vdsat over process and temperature} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mnc L=1 W=5.6 nf=1 mult=1 ad=1.624 pd=11.78 as=1.624 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=vbnc}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=nc}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {replica of one tail cascode at its current density} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=Mrrc L=1 W=10.87 nf=1 mult=1 ad=3.152 pd=22.32 as=3.152 ps=22.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l51 lab=rr}
C {lab_pin.sym} 420 630 0 1 {name=l52 lab=rd}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=vbpc_return}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vdd}
T {replica of the return cascode} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mrr L=17 W=30.2 nf=1 mult=1 ad=8.758 pd=60.98 as=8.758 ps=60.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l56 lab=rr}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=vbp_return}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vdd}
T {replica of the return, 1% wider than the ratio so the trim sits mid-range} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mrs_c L=1 W=5.16 nf=1 mult=3 ad=1.4964 pd=10.9 as=1.4964 ps=10.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l59 lab=rd}
C {lab_pin.sym} 1220 630 0 1 {name=l60 lab=rs}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=vbnc}
C {lab_pin.sym} 1220 600 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mrs L=2 W=2.58 nf=1 mult=3 ad=0.7482 pd=5.74 as=0.7482 ps=5.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=rs}
C {lab_pin.sym} 1620 630 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=vss}
T {three tail units; with the shift sink the replica carries four units, 5.16 uA, so the returns follow the 40 uA tail and the gates settle in about 1 us} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=Mpcr L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l68 lab=pcr}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=pcr}
C {lab_pin.sym} 2020 600 0 1 {name=l70 lab=vdd}
T {return cascode density} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=Rpcr L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l71 lab=pcr}
C {lab_pin.sym} 0 930 0 1 {name=l72 lab=vbpc_return}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=vss}
T {return sources and cascodes each keep over 100 mV of margin} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mpcr_s L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l78 lab=vbpc_return}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 820 900 0 1 {name=l81 lab=vss}
T {one unit straight onto the cascode gate, with no cascode, so it keeps its room at 1.62 V and -10 C} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=Mps_c L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l159 lab=pdiode}
C {lab_pin.sym} 1220 930 0 1 {name=l160 lab=ps}
C {lab_pin.sym} 1180 900 0 0 {name=l161 lab=vbn}
C {lab_pin.sym} 1220 900 0 1 {name=l162 lab=vss}
T {lvt cascode from vbn, which holds Mps near the reference's Vds so the p mirror ignores the supply, and needs no vbnc to start} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=Mpg L=4 W=56 nf=1 mult=1 ad=16.24 pd=112.58 as=16.24 ps=112.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2020 1230 0 1 {name=l114 lab=vgr}
C {lab_pin.sym} 1980 1200 0 0 {name=l115 lab=pdiode}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=vdd}
T {2.7 uA, the halves' density in the replica} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mrep L=18 W=6.25 nf=1 mult=1 ad=1.812 pd=13.08 as=1.812 ps=13.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l117 lab=vgr}
C {lab_pin.sym} 20 1530 0 1 {name=l118 lab=msr}
C {lab_pin.sym} -20 1500 0 0 {name=l119 lab=vgr}
C {lab_pin.sym} 20 1500 0 1 {name=l120 lab=vss}
T {replica half, at the halves' density} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=Mf L=2 W=17 nf=1 mult=1 ad=4.93 pd=34.58 as=4.93 ps=34.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 420 1530 0 1 {name=l122 lab=msr}
C {lab_pin.sym} 380 1500 0 0 {name=l123 lab=vbnc}
C {lab_pin.sym} 420 1500 0 1 {name=l124 lab=vss}
T {lvt follower from vbnc in weak inversion, so msr follows the tail stack's need and the tail cascode keeps 57 to 70 mV} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mfs L=2 W=2.5 nf=1 mult=7 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l125 lab=msr}
C {lab_pin.sym} 820 1530 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 780 1500 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 820 1500 0 1 {name=l128 lab=vss}
T {9 uA, the replica half and Mq return through it and the follower makes up the rest} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=Mpq L=4 W=85 nf=1 mult=1 ad=24.65 pd=170.58 as=24.65 ps=170.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l146 lab=q}
C {lab_pin.sym} 380 1800 0 0 {name=l147 lab=pdiode}
C {lab_pin.sym} 420 1800 0 1 {name=l148 lab=vdd}
T {4 uA, 3 uA of it into Mq} 460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mq L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l163 lab=q}
C {lab_pin.sym} 20 1830 0 1 {name=l164 lab=msr}
C {lab_pin.sym} -20 1800 0 0 {name=l165 lab=q}
C {lab_pin.sym} 20 1800 0 1 {name=l166 lab=vss}
T {strong inversion, so its Vgs of 0.91 to 0.98 V falls only 7% from ss and -10 C to ff and 85 C} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1800 0 0 {name=Rd1 L=430 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1770 0 1 {name=l149 lab=q}
C {lab_pin.sym} 800 1830 0 1 {name=l150 lab=vcmr}
C {lab_pin.sym} 780 1800 0 0 {name=l151 lab=vss}
T {takes 0.53 of Mq's Vgs with Rd2, so the drains sit 0.48 to 0.51 V above the common source at every resistor corner} 860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=Rd2 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l152 lab=vcmr}
C {lab_pin.sym} 1200 1230 0 1 {name=l153 lab=msr}
C {lab_pin.sym} 1180 1200 0 0 {name=l154 lab=vss}
T {lower leg, 1 uA} 1260 1140 0 0 0.2 0.2 {}
C {vg_buffer.sym} 1200 1500 0 0 {name=xvgbuf}
C {lab_pin.sym} 1160 1500 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1160 1520 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1160 1540 0 0 {name=l202 lab=vgr}
C {lab_pin.sym} 1160 1560 0 0 {name=l203 lab=vbn}
C {lab_pin.sym} 1240 1540 0 1 {name=l204 lab=vg}
C {lab_pin.sym} 1240 1560 0 1 {name=l205 lab=vg}
T {unity buffer, output joined to its feedback gate} 1260 1440 0 0 0.2 0.2 {}
C {vcm_buffer.sym} 1600 1500 0 0 {name=xvcmbuf}
C {lab_pin.sym} 1560 1500 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1560 1520 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1560 1540 0 0 {name=l208 lab=vcmr}
C {lab_pin.sym} 1560 1560 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 1640 1540 0 1 {name=l210 lab=vcm}
C {lab_pin.sym} 1640 1560 0 1 {name=l211 lab=vcm}
T {unity buffer, output joined to its feedback gate} 1660 1440 0 0 0.2 0.2 {}
T {Wire estimates, 0.1 fF/um of metal 1 or 2, cell about 140 x 100 um beside the core: unit mirrors in one row along the bottom, replicas and buffers in a row above} 0 2080 0 0 0.3 0.3 {}
C {capa.sym} 0 2200 0 0 {name=Cw_iref m=1 value=4f}
C {lab_pin.sym} 0 2170 0 0 {name=lw_iref lab=iref}
C {lab_pin.sym} 0 2230 0 0 {name=lw_iref_vss lab=vss}
T {estimate, 40 um, 4 fF} 20 2190 0 0 0.2 0.2 {}
C {capa.sym} 260 2200 0 0 {name=Cw_nref m=1 value=1f}
C {lab_pin.sym} 260 2170 0 0 {name=lw_nref lab=nref}
C {lab_pin.sym} 260 2230 0 0 {name=lw_nref_vss lab=vss}
T {estimate, 10 um, 1 fF} 280 2190 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=Cw_vbnc m=1 value=15f}
C {lab_pin.sym} 520 2170 0 0 {name=lw_vbnc lab=vbnc}
C {lab_pin.sym} 520 2230 0 0 {name=lw_vbnc_vss lab=vss}
T {estimate, 150 um, 15 fF} 540 2190 0 0 0.2 0.2 {}
C {capa.sym} 780 2200 0 0 {name=Cw_vbn m=1 value=15f}
C {lab_pin.sym} 780 2170 0 0 {name=lw_vbn lab=vbn}
C {lab_pin.sym} 780 2230 0 0 {name=lw_vbn_vss lab=vss}
T {estimate, 150 um, 15 fF} 800 2190 0 0 0.2 0.2 {}
C {capa.sym} 1040 2200 0 0 {name=Cw_t0 m=1 value=12f}
C {lab_pin.sym} 1040 2170 0 0 {name=lw_t0 lab=t0}
C {lab_pin.sym} 1040 2230 0 0 {name=lw_t0_vss lab=vss}
T {estimate, 120 um, 12 fF} 1060 2190 0 0 0.2 0.2 {}
C {capa.sym} 1300 2200 0 0 {name=Cw_tail m=1 value=13f}
C {lab_pin.sym} 1300 2170 0 0 {name=lw_tail lab=tail}
C {lab_pin.sym} 1300 2230 0 0 {name=lw_tail_vss lab=vss}
T {estimate, 130 um, 13 fF} 1320 2190 0 0 0.2 0.2 {}
C {capa.sym} 1560 2200 0 0 {name=Cw_ibref m=1 value=3f}
C {lab_pin.sym} 1560 2170 0 0 {name=lw_ibref lab=ibref}
C {lab_pin.sym} 1560 2230 0 0 {name=lw_ibref_vss lab=vss}
T {estimate, 30 um, 3 fF} 1580 2190 0 0 0.2 0.2 {}
C {capa.sym} 1820 2200 0 0 {name=Cw_br m=1 value=1f}
C {lab_pin.sym} 1820 2170 0 0 {name=lw_br lab=br}
C {lab_pin.sym} 1820 2230 0 0 {name=lw_br_vss lab=vss}
T {estimate, 10 um, 1 fF} 1840 2190 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw_ibcmp m=1 value=3f}
C {lab_pin.sym} 0 2370 0 0 {name=lw_ibcmp lab=ibcmp}
C {lab_pin.sym} 0 2430 0 0 {name=lw_ibcmp_vss lab=vss}
T {estimate, 30 um, 3 fF} 20 2390 0 0 0.2 0.2 {}
C {capa.sym} 260 2400 0 0 {name=Cw_pdiode m=1 value=8f}
C {lab_pin.sym} 260 2370 0 0 {name=lw_pdiode lab=pdiode}
C {lab_pin.sym} 260 2430 0 0 {name=lw_pdiode_vss lab=vss}
T {estimate, 80 um, 8 fF} 280 2390 0 0 0.2 0.2 {}
C {capa.sym} 520 2400 0 0 {name=Cw_nc m=1 value=2f}
C {lab_pin.sym} 520 2370 0 0 {name=lw_nc lab=nc}
C {lab_pin.sym} 520 2430 0 0 {name=lw_nc_vss lab=vss}
T {estimate, 20 um, 2 fF} 540 2390 0 0 0.2 0.2 {}
C {capa.sym} 780 2400 0 0 {name=Cw_vbp_return m=1 value=6f}
C {lab_pin.sym} 780 2370 0 0 {name=lw_vbp_return lab=vbp_return}
C {lab_pin.sym} 780 2430 0 0 {name=lw_vbp_return_vss lab=vss}
T {estimate, 60 um, 6 fF} 800 2390 0 0 0.2 0.2 {}
C {capa.sym} 1040 2400 0 0 {name=Cw_vbpc_return m=1 value=6f}
C {lab_pin.sym} 1040 2370 0 0 {name=lw_vbpc_return lab=vbpc_return}
C {lab_pin.sym} 1040 2430 0 0 {name=lw_vbpc_return_vss lab=vss}
T {estimate, 60 um, 6 fF} 1060 2390 0 0 0.2 0.2 {}
C {capa.sym} 1300 2400 0 0 {name=Cw_rr m=1 value=1f}
C {lab_pin.sym} 1300 2370 0 0 {name=lw_rr lab=rr}
C {lab_pin.sym} 1300 2430 0 0 {name=lw_rr_vss lab=vss}
T {estimate, 10 um, 1 fF} 1320 2390 0 0 0.2 0.2 {}
C {capa.sym} 1560 2400 0 0 {name=Cw_rs m=1 value=1f}
C {lab_pin.sym} 1560 2370 0 0 {name=lw_rs lab=rs}
C {lab_pin.sym} 1560 2430 0 0 {name=lw_rs_vss lab=vss}
T {estimate, 10 um, 1 fF} 1580 2390 0 0 0.2 0.2 {}
C {capa.sym} 1820 2400 0 0 {name=Cw_pcr m=1 value=3f}
C {lab_pin.sym} 1820 2370 0 0 {name=lw_pcr lab=pcr}
C {lab_pin.sym} 1820 2430 0 0 {name=lw_pcr_vss lab=vss}
T {estimate, 30 um, 3 fF} 1840 2390 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=Cw_ps m=1 value=1f}
C {lab_pin.sym} 0 2570 0 0 {name=lw_ps lab=ps}
C {lab_pin.sym} 0 2630 0 0 {name=lw_ps_vss lab=vss}
T {estimate, 10 um, 1 fF} 20 2590 0 0 0.2 0.2 {}
C {capa.sym} 1820 2600 0 0 {name=Cw_vgr m=1 value=4f}
C {lab_pin.sym} 1820 2570 0 0 {name=lw_vgr lab=vgr}
C {lab_pin.sym} 1820 2630 0 0 {name=lw_vgr_vss lab=vss}
T {estimate, 40 um, 4 fF} 1840 2590 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=Cw_msr m=1 value=3f}
C {lab_pin.sym} 0 2770 0 0 {name=lw_msr lab=msr}
C {lab_pin.sym} 0 2830 0 0 {name=lw_msr_vss lab=vss}
T {estimate, 30 um, 3 fF} 20 2790 0 0 0.2 0.2 {}
C {capa.sym} 260 2800 0 0 {name=Cw_vcmr m=1 value=3f}
C {lab_pin.sym} 260 2770 0 0 {name=lw_vcmr lab=vcmr}
C {lab_pin.sym} 260 2830 0 0 {name=lw_vcmr_vss lab=vss}
T {estimate, 30 um, 3 fF} 280 2790 0 0 0.2 0.2 {}
C {capa.sym} 520 2800 0 0 {name=Cw_vg m=1 value=4f}
C {lab_pin.sym} 520 2770 0 0 {name=lw_vg lab=vg}
C {lab_pin.sym} 520 2830 0 0 {name=lw_vg_vss lab=vss}
T {estimate, 40 um, 4 fF} 540 2790 0 0 0.2 0.2 {}
C {capa.sym} 780 2800 0 0 {name=Cw_vcm m=1 value=4f}
C {lab_pin.sym} 780 2770 0 0 {name=lw_vcm lab=vcm}
C {lab_pin.sym} 780 2830 0 0 {name=lw_vcm_vss lab=vss}
T {estimate, 40 um, 4 fF} 800 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1800 0 0 {name=Rsh L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l300 lab=rd}
C {lab_pin.sym} 1200 1830 0 1 {name=l301 lab=vbp_return}
C {lab_pin.sym} 1180 1800 0 0 {name=l302 lab=vss}
T {shift of about 0.25 V: the return gate sits below the replica drain, so the cascoded sink keeps its margin} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Msh L=2 W=2.58 nf=1 mult=1 ad=0.7482 pd=5.74 as=0.7482 ps=5.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l303 lab=vbp_return}
C {lab_pin.sym} 1620 1830 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l305 lab=vbn}
C {lab_pin.sym} 1620 1800 0 1 {name=l306 lab=vss}
T {one tail unit, the fourth of the replica, through the shift; alone, at the return gate} 1660 1740 0 0 0.2 0.2 {}
C {capa.sym} 1040 2800 0 0 {name=Cw_rd m=1 value=2f}
C {lab_pin.sym} 1040 2770 0 0 {name=lw_rd lab=rd}
C {lab_pin.sym} 1040 2830 0 0 {name=lw_rd_vss lab=vss}
T {estimate, 20 um, 2 fF} 1060 2790 0 0 0.2 0.2 {}
C {capa.sym} 1300 2800 0 0 {name=Cw_q m=1 value=2f}
C {lab_pin.sym} 1300 2770 0 0 {name=lw_q lab=q}
C {lab_pin.sym} 1300 2830 0 0 {name=lw_q_vss lab=vss}
T {estimate, 20 um, 2 fF} 1320 2790 0 0 0.2 0.2 {}
