v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1900 -360 0 1 {name=p2 lab=vss}
C {iopin.sym} -1900 260 0 1 {name=p3 lab=vg}
C {iopin.sym} -1900 220 0 1 {name=p4 lab=ms}
C {iopin.sym} -1900 -100 0 1 {name=p5 lab=da}
C {iopin.sym} -1900 300 0 1 {name=p6 lab=db}
C {iopin.sym} 120 -460 3 0 {name=p7 lab=ip}
C {iopin.sym} 60 -460 3 0 {name=p8 lab=in}
C {iopin.sym} -1000 -300 0 1 {name=p9 lab=ip_g}
C {iopin.sym} -1000 -340 0 1 {name=p10 lab=in_g}
C {iopin.sym} -300 -460 3 0 {name=p11 lab=outp}
C {iopin.sym} 500 100 0 0 {name=p12 lab=outn}
C {iopin.sym} 100 120 0 1 {name=p13 lab=vcm}
C {ipin.sym} 100 180 0 0 {name=p14 lab=int_rst}
C {iopin.sym} -1900 420 0 1 {name=p15 lab=trim}
C {iopin.sym} 100 140 0 1 {name=p16 lab=cmc}
C {iopin.sym} -500 120 0 0 {name=p17 lab=cmc_g}
C {iopin.sym} -1900 340 0 1 {name=p18 lab=vbp_return}
C {iopin.sym} -1900 380 0 1 {name=p19 lab=vbpc_return}
C {magfet.sym} -1600 0 0 1 {name=xhalves}
C {returns.sym} -1000 -40 0 0 {name=xreturns}
N -1560 0 -1300 0 {}
N -1300 0 -1040 0 {}
N -1560 20 -1260 20 {}
N -1260 20 -1040 20 {}
N -1560 80 -1530 80 {}
N -1530 80 -1530 160 {}
C {lab_pin.sym} -1530 160 3 0 {name=l1 lab=vss}
N -1560 60 -1500 60 {}
N -1500 60 -1500 220 {}
N -1500 220 -1900 220 {}
N -1560 40 -1460 40 {}
N -1460 40 -1460 260 {}
N -1460 260 -1900 260 {}
N -1300 0 -1300 -100 {}
N -1300 -100 -1900 -100 {}
N -1260 20 -1260 300 {}
N -1260 300 -1900 300 {}
N -1040 40 -1120 40 {}
N -1120 40 -1120 340 {}
N -1120 340 -1900 340 {}
N -1040 60 -1100 60 {}
N -1100 60 -1100 380 {}
N -1100 380 -1900 380 {}
N -1040 80 -1080 80 {}
N -1080 80 -1080 420 {}
N -1080 420 -1900 420 {}
N -1040 -40 -1070 -40 {}
C {lab_pin.sym} -1070 -40 0 0 {name=l2 lab=vdd}
N -1040 -20 -1070 -20 {}
C {lab_pin.sym} -1070 -20 0 0 {name=l3 lab=vss}
C {ota.sym} -600 0 0 1 {name=xota}
C {cmfb.sym} 200 40 0 0 {name=xcmfb}
C {intcap.sym} 200 -260 0 0 {name=xintcap}
N -560 0 -540 0 {}
C {lab_pin.sym} -540 0 0 1 {name=l4 lab=vdd}
N -560 20 -540 20 {}
C {lab_pin.sym} -540 20 0 1 {name=l5 lab=vss}
N -560 40 -480 40 {}
N -480 40 -480 -300 {}
N -480 -300 -1000 -300 {}
N -560 60 -460 60 {}
N -460 60 -460 -340 {}
N -460 -340 -1000 -340 {}
N -560 80 -300 80 {}
N -300 80 160 80 {}
N -560 100 -260 100 {}
N -260 100 -40 100 {}
N -40 100 160 100 {}
C {lab_wire.sym} -40 100 0 0 {name=l6 lab=outn}
N -300 80 -300 -180 {}
N -300 -180 160 -180 {}
N -260 100 -260 -160 {}
N -260 -160 160 -160 {}
N -300 -180 -300 -460 {}
N -560 120 -500 120 {}
N -560 140 -180 140 {}
N -180 140 -180 160 {}
N -180 160 -40 160 {}
N -40 160 160 160 {}
C {lab_wire.sym} -40 160 0 0 {name=l7 lab=vbn}
N -560 160 -500 160 {}
N -500 160 -500 180 {}
N -500 180 -560 180 {}
C {lab_wire.sym} -500 160 0 0 {name=l8 lab=cgm_vn}
T {The constant-gm loop closes
here (cgm_vn on both pins), so
a testbench can open it on the
ota cell alone.} -500 200 0 0 0.2 0.2 {}
N 160 40 140 40 {}
C {lab_pin.sym} 140 40 0 0 {name=l9 lab=vdd}
N 160 60 140 60 {}
C {lab_pin.sym} 140 60 0 0 {name=l10 lab=vss}
N 160 120 100 120 {}
N 160 140 100 140 {}
N 160 180 100 180 {}
N 160 -260 140 -260 {}
C {lab_pin.sym} 140 -260 0 0 {name=l11 lab=vdd}
N 160 -240 140 -240 {}
C {lab_pin.sym} 140 -240 0 0 {name=l12 lab=vss}
N 160 -220 120 -220 {}
N 120 -220 120 -460 {}
N 160 -200 60 -200 {}
N 60 -200 60 -460 {}
N 160 -140 120 -140 {}
C {lab_pin.sym} 120 -140 0 0 {name=l13 lab=int_rst}
N 500 100 460 100 {}
C {lab_pin.sym} 460 100 0 0 {name=l14 lab=outn}
N -1900 -400 -1840 -400 {}
C {lab_pin.sym} -1840 -400 0 1 {name=l15 lab=vdd}
N -1900 -360 -1840 -360 {}
C {lab_pin.sym} -1840 -360 0 1 {name=l16 lab=vss}
