v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 460 0 1 {name=p2 lab=vss}
C {iopin.sym} -1000 -240 0 1 {name=p3 lab=outp}
C {iopin.sym} -1000 240 0 1 {name=p4 lab=outn}
C {iopin.sym} 760 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} 760 -100 0 0 {name=p6 lab=cmc}
C {iopin.sym} -1000 380 0 1 {name=p7 lab=vbn}
C {ipin.sym} -1000 420 0 0 {name=p8 lab=int_rst}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -700 -120 0 0 {name=Rsp1 L=2712.69 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {20 MOhm, a load light enough to keep the
OTA gain, in xhigh poly to save area.
One segment, because a chain of xhigh
segments lets the kit model settle at
false operating points of kilovolts.} -900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 -120 0 0 {name=Csp model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {1.7 pF, well above the sense
resistors own 0.4 pF, so the sense
follows the outputs} -620 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -120 0 0 {name=Mrp L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Reset switch. Sets the sense node to the
output CM while the integrator is reset,
because the sense resistors and their
own capacitance settle in tens of
microseconds.} -400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -700 120 2 1 {name=Rsn1 L=2712.69 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {20 MOhm, a load light enough to keep the
OTA gain, in xhigh poly to save area.
One segment, because a chain of xhigh
segments lets the kit model settle at
false operating points of kilovolts.} -900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 120 2 1 {name=Csn model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {1.7 pF, well above the sense
resistors own 0.4 pF, so the sense
follows the outputs} -620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 120 2 1 {name=Mrn L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reset switch} -400 300 0 0 0.2 0.2 {}
N -700 -150 -700 -240 {}
N -450 -150 -450 -240 {}
N -200 -150 -200 -240 {}
N -700 -90 -700 0 {}
N -450 -90 -450 0 {}
N -200 -90 -200 0 {}
N -1000 -240 -700 -240 {}
N -700 -240 -450 -240 {}
N -450 -240 -200 -240 {}
N -720 -120 -760 -120 {}
C {lab_pin.sym} -760 -120 0 0 {name=l1 lab=vss}
N -240 -120 -280 -120 {}
C {lab_pin.sym} -280 -120 0 0 {name=l2 lab=int_rst}
N -200 -120 -160 -120 {}
C {lab_pin.sym} -160 -120 0 1 {name=l3 lab=vss}
N -700 150 -700 240 {}
N -450 150 -450 240 {}
N -200 150 -200 240 {}
N -700 90 -700 0 {}
N -450 90 -450 0 {}
N -200 90 -200 0 {}
N -1000 240 -700 240 {}
N -700 240 -450 240 {}
N -450 240 -200 240 {}
N -720 120 -760 120 {}
C {lab_pin.sym} -760 120 0 0 {name=l4 lab=vss}
N -240 120 -280 120 {}
C {lab_pin.sym} -280 120 0 0 {name=l5 lab=int_rst}
N -200 120 -160 120 {}
C {lab_pin.sym} -160 120 0 1 {name=l6 lab=vss}
N -700 0 -450 0 {}
N -450 0 -200 0 {}
N -200 0 -80 0 {}
N -80 0 100 0 {}
N 100 0 100 160 {}
N 100 160 180 160 {}
C {lab_wire.sym} -80 0 0 0 {name=l7 lab=sense}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion
for gain} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 1 {name=M2 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion
for gain} 580 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=Mo L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit} 100 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -160 0 1 {name=Md L=4 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {one unit, mirrors 1:1
into Mcn and Mcp} 580 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 340 0 0 {name=M0 L=2 W=40 nf=1 mult=2 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two sink units} 400 290 0 0 0.2 0.2 {}
N 220 -130 220 -100 {}
N 220 -100 220 40 {}
N 220 40 220 130 {}
C {lab_wire.sym} 220 40 3 0 {name=l8 lab=other}
N 180 -160 160 -160 {}
N 160 -160 160 -100 {}
N 160 -100 220 -100 {}
N 500 -130 500 -100 {}
N 500 -100 500 130 {}
N 540 -160 560 -160 {}
N 560 -160 560 -100 {}
N 560 -100 500 -100 {}
N 560 -100 760 -100 {}
N 540 160 760 160 {}
N 220 190 220 240 {}
N 220 240 290 240 {}
N 290 240 360 240 {}
N 360 240 500 240 {}
N 500 240 500 190 {}
N 360 240 360 310 {}
C {lab_wire.sym} 290 240 0 0 {name=l9 lab=ctail}
N 320 340 280 340 {}
C {lab_pin.sym} 280 340 0 0 {name=l10 lab=vbn}
N -1000 380 -940 380 {}
C {lab_pin.sym} -940 380 0 1 {name=l11 lab=vbn}
N -1000 420 -940 420 {}
C {lab_pin.sym} -940 420 0 1 {name=l12 lab=int_rst}
N 220 160 260 160 {}
C {lab_pin.sym} 260 160 0 1 {name=l13 lab=vss}
N 500 160 460 160 {}
C {lab_pin.sym} 460 160 0 0 {name=l14 lab=vss}
N 360 340 400 340 {}
C {lab_pin.sym} 400 340 0 1 {name=l15 lab=vss}
N 220 -160 260 -160 {}
C {lab_pin.sym} 260 -160 0 1 {name=l16 lab=vdd}
N 500 -160 460 -160 {}
C {lab_pin.sym} 460 -160 0 0 {name=l17 lab=vdd}
N -1000 -460 220 -460 {}
N 220 -460 500 -460 {}
N 220 -190 220 -460 {}
N 500 -190 500 -460 {}
N 360 370 360 460 {}
N -1000 460 360 460 {}
