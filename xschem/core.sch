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
C {iopin.sym} -600 -240 0 0 {name=p9 lab=outp}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=outn}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vcm}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=int_rst}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=sel_int}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=short_d}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=vbn}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=vbnc}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=vbp_return}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=vbpc_return}
C {iopin.sym} -600 -40 0 0 {name=p19 lab=vbp_ota}
C {iopin.sym} -600 -20 0 0 {name=p20 lab=vbpc_ota}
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
C {dcm_amp.sym} 800 0 0 0 {name=xdcm}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 20 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 760 40 0 0 {name=l15 lab=da}
C {lab_pin.sym} 760 60 0 0 {name=l16 lab=db}
C {lab_pin.sym} 760 80 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 760 100 0 0 {name=l18 lab=trim}
C {lab_pin.sym} 760 120 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 760 140 0 0 {name=l20 lab=vbp_return}
C {steer.sym} 1200 0 0 0 {name=xsteer}
C {lab_pin.sym} 1160 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1160 20 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1160 40 0 0 {name=l23 lab=da}
C {lab_pin.sym} 1160 60 0 0 {name=l24 lab=db}
C {lab_pin.sym} 1160 80 0 0 {name=l25 lab=ip}
C {lab_pin.sym} 1160 100 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1160 120 0 0 {name=l27 lab=sel_int}
C {lab_pin.sym} 1160 140 0 0 {name=l28 lab=short_d}
C {ota.sym} 1600 0 0 0 {name=xota}
C {lab_pin.sym} 1560 0 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1560 20 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1560 40 0 0 {name=l31 lab=ip}
C {lab_pin.sym} 1560 60 0 0 {name=l32 lab=in}
C {lab_pin.sym} 1560 80 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1560 100 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 1560 120 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 1560 140 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 1560 160 0 0 {name=l37 lab=vbp_ota}
C {lab_pin.sym} 1560 180 0 0 {name=l38 lab=vbpc_ota}
C {lab_pin.sym} 1560 200 0 0 {name=l39 lab=cmc}
C {cmfb.sym} 2000 0 0 0 {name=xcmfb}
C {lab_pin.sym} 1960 0 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1960 20 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1960 40 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 1960 60 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1960 80 0 0 {name=l44 lab=vcm}
C {lab_pin.sym} 1960 100 0 0 {name=l45 lab=cmc}
C {lab_pin.sym} 1960 120 0 0 {name=l46 lab=vbn}
C {intcap.sym} 0 300 0 0 {name=xintcap}
C {lab_pin.sym} -40 300 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -40 320 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -40 340 0 0 {name=l49 lab=ip}
C {lab_pin.sym} -40 360 0 0 {name=l50 lab=in}
C {lab_pin.sym} -40 380 0 0 {name=l51 lab=outp}
C {lab_pin.sym} -40 400 0 0 {name=l52 lab=outn}
C {lab_pin.sym} -40 420 0 0 {name=l53 lab=int_rst}
