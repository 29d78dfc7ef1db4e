v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 460 0 1 {name=p2 lab=vss}
C {iopin.sym} -800 60 0 1 {name=p3 lab=da}
C {iopin.sym} 700 60 0 0 {name=p4 lab=db}
C {iopin.sym} -800 -320 0 1 {name=p5 lab=vbp_return}
C {iopin.sym} -800 -120 0 1 {name=p6 lab=vbpc_return}
C {iopin.sym} -800 -400 0 1 {name=p7 lab=trim}
C {sky130_fd_pr/pfet_01v8.sym} -400 -320 0 0 {name=Mra L=17 W=110 nf=1 mult=1 ad=31.9 pd=220.6 as=31.9 ps=220.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {WL 1870 um2 for 0.13%
matching, Vov 0.3 V} -620 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 1 {name=Mrb L=17 W=110 nf=1 mult=1 ad=31.9 pd=220.6 as=31.9 ps=220.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {WL 1870 um2 for 0.13%
matching, Vov 0.3 V} 480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -120 0 0 {name=Mca L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode, fits under
vdd at 1.62 V} -620 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -120 0 1 {name=Mcb L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode, fits under
vdd at 1.62 V} 480 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -320 0 1 {name=Mta L=20 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {trim 1.25 uA, 6% of the
return. The kit's longest
L at a low W/L gives a
low gm/I and about 1 mT
of offset. Larger gates
slow the drain CM loop.} -130 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -320 0 0 {name=Mtb L=20 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as Mta} 10 -300 0 0 0.2 0.2 {}
N -380 -350 -380 -480 {}
N 380 -350 380 -480 {}
N -180 -350 -180 -480 {}
N 180 -350 180 -480 {}
N -380 -290 -380 -240 {}
N -380 -240 -380 -150 {}
N 380 -290 380 -240 {}
N 380 -240 380 -150 {}
N -180 -290 -180 -240 {}
N -180 -240 -280 -240 {}
N -280 -240 -380 -240 {}
N 180 -290 180 -240 {}
N 180 -240 280 -240 {}
N 280 -240 380 -240 {}
C {lab_wire.sym} -280 -240 0 0 {name=l1 lab=sa}
C {lab_wire.sym} 280 -240 0 0 {name=l2 lab=sb}
N -380 -320 -280 -320 {}
N -280 -320 -180 -320 {}
N -280 -320 -280 -480 {}
N 380 -320 280 -320 {}
N 280 -320 180 -320 {}
N 280 -320 280 -480 {}
N -380 -120 -300 -120 {}
C {lab_pin.sym} -300 -120 0 1 {name=l3 lab=vdd}
N 380 -120 300 -120 {}
C {lab_pin.sym} 300 -120 0 0 {name=l4 lab=vdd}
N -420 -320 -800 -320 {}
N -420 -120 -800 -120 {}
N 420 -320 460 -320 {}
C {lab_pin.sym} 460 -320 0 1 {name=l5 lab=vbp_return}
N 420 -120 460 -120 {}
C {lab_pin.sym} 460 -120 0 1 {name=l6 lab=vbpc_return}
N -140 -320 0 -320 {}
N 0 -320 140 -320 {}
N 0 -320 0 -400 {}
C {lab_pin.sym} 0 -400 1 0 {name=l7 lab=trim}
N -800 -400 -740 -400 {}
C {lab_pin.sym} -740 -400 0 1 {name=l8 lab=trim}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 220 0 0 {name=Cda model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {with its three ring units, about 7 pF,
so that the drain CM loop keeps its
margin with the drains shorted} -700 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 220 0 0 {name=Cda1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 220 0 0 {name=Cda2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -680 220 0 0 {name=Cda3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {ring units of the array} -700 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 220 0 0 {name=Cdb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {same as Cda} 420 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 220 0 0 {name=Cdb1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 220 0 0 {name=Cdb2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 220 0 0 {name=Cdb3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
N -380 -90 -380 60 {}
N -380 60 -380 190 {}
N -380 250 -380 460 {}
N 380 -90 380 60 {}
N 380 60 380 190 {}
N 380 250 380 460 {}
N -380 60 -480 60 {}
N -480 60 -580 60 {}
N -580 60 -680 60 {}
N -680 60 -800 60 {}
N 380 60 480 60 {}
N 480 60 580 60 {}
N 580 60 680 60 {}
N 680 60 700 60 {}
N -480 60 -480 190 {}
N -480 250 -480 460 {}
N -580 60 -580 190 {}
N -580 250 -580 460 {}
N -680 60 -680 190 {}
N -680 250 -680 460 {}
N 480 60 480 190 {}
N 480 250 480 460 {}
N 580 60 580 190 {}
N 580 250 580 460 {}
N 680 60 680 190 {}
N 680 250 680 460 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -120 0 0 {name=Mkp L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, under 1
uA} 980 -210 0 0 0.2 0.2 {}
N 960 -150 960 -480 {}
N 920 -120 880 -120 {}
C {lab_pin.sym} 880 -120 0 0 {name=l9 lab=vss}
N 960 -120 1020 -120 {}
C {lab_pin.sym} 1020 -120 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 300 0 0 {name=Mka L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, so it still
releases at the lowest
vcm} 790 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 300 0 0 {name=Mkb L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same load on
both drains} 1090 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 300 0 0 {name=Mk L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Start-up kick. The return
gates are slow to come down
past 30 pF, so this pulls them
low until the drains rise.} 1480 100 0 0 0.2 0.2 {}
N 960 -90 960 200 {}
N 960 200 960 270 {}
N 960 200 1080 200 {}
N 1080 200 1200 200 {}
N 1200 200 1200 270 {}
C {lab_wire.sym} 1080 200 0 0 {name=l11 lab=kick}
N 1200 200 1340 200 {}
N 1340 200 1340 300 {}
N 1340 300 1400 300 {}
N 920 300 880 300 {}
C {lab_pin.sym} 880 300 0 0 {name=l12 lab=da}
N 1160 300 1120 300 {}
C {lab_pin.sym} 1120 300 0 0 {name=l13 lab=db}
N 1440 270 1440 200 {}
C {lab_pin.sym} 1440 200 0 1 {name=l14 lab=vbp_return}
N 960 330 960 460 {}
N 960 300 1000 300 {}
C {lab_pin.sym} 1000 300 0 1 {name=l15 lab=vss}
N 1200 330 1200 460 {}
N 1200 300 1240 300 {}
C {lab_pin.sym} 1240 300 0 1 {name=l16 lab=vss}
N 1440 330 1440 460 {}
N 1440 300 1480 300 {}
C {lab_pin.sym} 1480 300 0 1 {name=l17 lab=vss}
N -800 -480 -380 -480 {}
N -380 -480 -280 -480 {}
N -280 -480 -180 -480 {}
N -180 -480 180 -480 {}
N 180 -480 280 -480 {}
N 280 -480 380 -480 {}
N 380 -480 960 -480 {}
N -800 460 -680 460 {}
N -680 460 -580 460 {}
N -580 460 -480 460 {}
N -480 460 -380 460 {}
N -380 460 380 460 {}
N 380 460 480 460 {}
N 480 460 580 460 {}
N 580 460 680 460 {}
N 680 460 960 460 {}
N 960 460 1200 460 {}
N 1200 460 1440 460 {}
