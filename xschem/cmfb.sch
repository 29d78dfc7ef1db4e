v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=cmc}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=vbn}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=int_rst}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 -560 0 0 {name=Rsp1 L=2712.69 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -560 0 0 {name=l1 lab=vss}
T {20 MOhm, a load light enough to keep the OTA gain, in xhigh poly to save area. One segment, because a chain of xhigh segments lets the kit model settle at false operating points of kilovolts.} 50 -580 0 0 0.2 0.2 {}
N 20 -590 20 -610 {}
C {lab_pin.sym} 20 -610 0 1 {name=l2 lab=outp}
N 20 -530 20 -510 {}
C {lab_pin.sym} 20 -510 0 1 {name=l10 lab=sense}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 -560 0 0 {name=Rsn1 L=2712.69 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -560 0 0 {name=l11 lab=vss}
T {20 MOhm, a load light enough to keep the OTA gain, in xhigh poly to save area. One segment, because a chain of xhigh segments lets the kit model settle at false operating points of kilovolts.} 450 -580 0 0 0.2 0.2 {}
N 420 -590 420 -610 {}
C {lab_pin.sym} 420 -610 0 1 {name=l12 lab=outn}
N 420 -530 420 -510 {}
C {lab_pin.sym} 420 -510 0 1 {name=l20 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=Csp model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {1.7 pF, well above the sense resistors own 0.4 pF, so the sense follows the outputs} 850 -20 0 0 0.2 0.2 {}
N 820 -30 820 -50 {}
C {lab_pin.sym} 820 -50 0 1 {name=l21 lab=outp}
N 820 30 820 50 {}
C {lab_pin.sym} 820 50 0 1 {name=l22 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 0 0 0 {name=Csn model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {1.7 pF, well above the sense resistors own 0.4 pF, so the sense follows the outputs} 1250 -20 0 0 0.2 0.2 {}
N 1220 -30 1220 -50 {}
C {lab_pin.sym} 1220 -50 0 1 {name=l23 lab=outn}
N 1220 30 1220 50 {}
C {lab_pin.sym} 1220 50 0 1 {name=l24 lab=sense}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=Mrp L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 780 320 0 0 {name=l26 lab=int_rst}
T {Reset switch. Sets the sense node to the output CM while the integrator is reset, because the sense resistors and their own capacitance settle in tens of microseconds.} 850 300 0 0 0.2 0.2 {}
N 820 290 820 270 {}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=outp}
N 820 350 820 370 {}
C {lab_pin.sym} 820 370 0 1 {name=l28 lab=sense}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 320 0 0 {name=Mrn L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l30 lab=int_rst}
T {reset switch} 1250 300 0 0 0.2 0.2 {}
N 1220 290 1220 270 {}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=outn}
N 1220 350 1220 370 {}
C {lab_pin.sym} 1220 370 0 1 {name=l32 lab=sense}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -240 0 0 {name=Mo L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -240 0 1 {name=l33 lab=vdd}
N 1580 -240 1580 -160 {}
N 1580 -160 1620 -160 {}
T {one unit} 1650 -260 0 0 0.2 0.2 {}
N 1620 -270 1620 -420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -80 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1580 -80 0 0 {name=l35 lab=sense}
T {weak inversion for gain} 1650 -100 0 0 0.2 0.2 {}
N 1620 -210 1620 -160 {}
N 1620 -160 1620 -110 {}
C {lab_pin.sym} 1620 -160 0 1 {name=l36 lab=other}
N 1620 -50 1620 -30 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 lab=ctail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -240 0 0 {name=Md L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -240 0 1 {name=l38 lab=vdd}
N 1980 -240 1980 -160 {}
N 1980 -160 2020 -160 {}
T {one unit, mirrors 1:1 into Mcn and Mcp} 2050 -260 0 0 0.2 0.2 {}
N 2020 -270 2020 -420 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -80 0 0 {name=M2 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1980 -80 0 0 {name=l40 lab=vcm}
T {weak inversion for gain} 2050 -100 0 0 0.2 0.2 {}
N 2020 -210 2020 -160 {}
N 2020 -160 2020 -110 {}
C {lab_pin.sym} 2020 -160 0 1 {name=l41 lab=cmc}
N 2020 -50 2020 -30 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l42 lab=ctail}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=M0 L=2 W=40 nf=1 mult=2 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 240 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2380 240 0 0 {name=l44 lab=vbn}
T {two sink units} 2450 220 0 0 0.2 0.2 {}
N 2420 210 2420 190 {}
C {lab_pin.sym} 2420 190 0 1 {name=l45 lab=ctail}
N 2420 270 2420 420 {}
N 1580 -420 1620 -420 {}
N 1620 -420 2020 -420 {}
C {lab_pin.sym} 1580 -420 0 0 {name=l46 lab=vdd}
N 2380 420 2420 420 {}
C {lab_pin.sym} 2380 420 0 0 {name=l47 lab=vss}
