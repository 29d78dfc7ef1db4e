v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=ms}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=da}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=db}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=ip}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=in}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=ip_g}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=in_g}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=outp}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=outn}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=vcm}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=int_rst}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=trim}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=cmc}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=cmc_g}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=vbp_return}
C {iopin.sym} -600 -40 0 0 {name=p19 lab=vbpc_return}
C {magfet.sym} 0 0 0 0 {name=xhalves}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=da}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=db}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=vg}
C {lab_pin.sym} -40 60 0 0 {name=l4 lab=ms}
C {lab_pin.sym} -40 80 0 0 {name=l5 lab=vss}
C {returns.sym} 400 0 0 0 {name=xreturns}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 360 20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 40 0 0 {name=l8 lab=da}
C {lab_pin.sym} 360 60 0 0 {name=l9 lab=db}
C {lab_pin.sym} 360 80 0 0 {name=l10 lab=vbp_return}
C {lab_pin.sym} 360 100 0 0 {name=l11 lab=vbpc_return}
C {lab_pin.sym} 360 120 0 0 {name=l12 lab=trim}
C {ota.sym} 800 0 0 0 {name=xota}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 20 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 760 40 0 0 {name=l15 lab=ip_g}
C {lab_pin.sym} 760 60 0 0 {name=l16 lab=in_g}
C {lab_pin.sym} 760 80 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 760 100 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 760 120 0 0 {name=l19 lab=cmc_g}
C {lab_pin.sym} 760 140 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 760 160 0 0 {name=l21 lab=cgm_vn}
C {lab_pin.sym} 760 180 0 0 {name=l22 lab=cgm_vn}
C {cmfb.sym} 1200 0 0 0 {name=xcmfb}
C {lab_pin.sym} 1160 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1160 20 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1160 40 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1160 60 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1160 80 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 1160 100 0 0 {name=l28 lab=cmc}
C {lab_pin.sym} 1160 120 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 1160 140 0 0 {name=l30 lab=int_rst}
C {intcap.sym} 1600 0 0 0 {name=xintcap}
C {lab_pin.sym} 1560 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 20 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1560 40 0 0 {name=l33 lab=ip}
C {lab_pin.sym} 1560 60 0 0 {name=l34 lab=in}
C {lab_pin.sym} 1560 80 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1560 100 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 1560 120 0 0 {name=l37 lab=int_rst}
T {The constant-gm loop closes here (cgm_vn on both pins), so a testbench can open it on the ota cell alone.} 800 240 0 0 0.2 0.2 {}
