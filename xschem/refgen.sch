v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=ip}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=in}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=da}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=db}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vcm}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=ref_on}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=ref_neg}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=inj_on}
T {Reference and injector} -200 -480 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPIN0 L=16 W=2 nf=1 mult=16 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=ps_IN0}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {16 units of 0.081 uA, WL 32 um2 each} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 0 0 {name=MPCIN0 L=4 W=1 nf=1 mult=16 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=pcas}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=pcas}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=ps_IN0}
C {lab_pin.sym} 480 0 0 1 {name=l10 lab=vdd}
T {cascodes of the 16 input units} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=R0 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l193 lab=pcas}
C {lab_pin.sym} 200 830 0 1 {name=l194 lab=pr1}
C {lab_pin.sym} 180 800 0 0 {name=l195 lab=vss}
T {sets p-unit source Vsd near 0.2 V} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 800 0 0 {name=R1 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 770 0 1 {name=l198 lab=pr1}
C {lab_pin.sym} 460 830 0 1 {name=l199 lab=pr2}
C {lab_pin.sym} 440 800 0 0 {name=l200 lab=vss}
T {sets p-unit source Vsd near 0.2 V} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 800 0 0 {name=R2 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 770 0 1 {name=l203 lab=pr2}
C {lab_pin.sym} 720 830 0 1 {name=l204 lab=pr3}
C {lab_pin.sym} 700 800 0 0 {name=l205 lab=vss}
T {sets p-unit source Vsd near 0.2 V} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 800 0 0 {name=R3 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 770 0 1 {name=l208 lab=pr3}
C {lab_pin.sym} 980 830 0 1 {name=l209 lab=ibias}
C {lab_pin.sym} 960 800 0 0 {name=l210 lab=vss}
T {sets p-unit source Vsd near 0.2 V} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=MPF0 L=16 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l213 lab=ps_F0}
C {lab_pin.sym} 1220 800 0 0 {name=l214 lab=ibias}
C {lab_pin.sym} 1260 770 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l216 lab=vdd}
T {4 units feed the n-side diode} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MPCF0 L=4 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l219 lab=ngate}
C {lab_pin.sym} 1480 800 0 0 {name=l220 lab=pcas}
C {lab_pin.sym} 1520 770 0 1 {name=l221 lab=ps_F0}
C {lab_pin.sym} 1520 800 0 1 {name=l222 lab=vdd}
T {cascodes of the 4 feed units} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=MND0 L=20 W=1 nf=1 mult=4 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 770 0 1 {name=l225 lab=ns_D0}
C {lab_pin.sym} 1740 800 0 0 {name=l226 lab=ngate}
C {lab_pin.sym} 1780 830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1780 800 0 1 {name=l228 lab=vss}
T {n-side diode, 4 units} 1800 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 800 0 0 {name=MNCD0 L=2 W=4 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 770 0 1 {name=l231 lab=ngate}
C {lab_pin.sym} 2000 800 0 0 {name=l232 lab=ngate}
C {lab_pin.sym} 2040 830 0 1 {name=l233 lab=ns_D0}
C {lab_pin.sym} 2040 800 0 1 {name=l234 lab=vss}
T {cascode of the n-side diode} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MPR0 L=16 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 1 {name=l309 lab=ps_R0}
C {lab_pin.sym} 1220 1200 0 0 {name=l310 lab=ibias}
C {lab_pin.sym} 1260 1170 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1260 1200 0 1 {name=l312 lab=vdd}
T {0.081 uA unit, WL 32 um2 for about 1% matching} 1280 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MPCR0 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l315 lab=ref_p}
C {lab_pin.sym} 1480 1200 0 0 {name=l316 lab=pcas}
C {lab_pin.sym} 1520 1170 0 1 {name=l317 lab=ps_R0}
C {lab_pin.sym} 1520 1200 0 1 {name=l318 lab=vdd}
T {lvt cascode, weak inversion} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1200 0 0 {name=MNR0 L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l321 lab=ns_R0}
C {lab_pin.sym} 1740 1200 0 0 {name=l322 lab=ngate}
C {lab_pin.sym} 1780 1230 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1780 1200 0 1 {name=l324 lab=vss}
T {0.081 uA unit, WL 20 um2, high Vgs sets cascode room} 1800 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1200 0 0 {name=MNCR0 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 1 {name=l327 lab=ref_n}
C {lab_pin.sym} 2000 1200 0 0 {name=l328 lab=ngate}
C {lab_pin.sym} 2040 1230 0 1 {name=l329 lab=ns_R0}
C {lab_pin.sym} 2040 1200 0 1 {name=l330 lab=vss}
T {lvt self-cascode, gate shared with source} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPR1 L=16 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l333 lab=ps_R1}
C {lab_pin.sym} 180 1400 0 0 {name=l334 lab=ibias}
C {lab_pin.sym} 220 1370 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l336 lab=vdd}
T {0.081 uA unit, WL 32 um2 for about 1% matching} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1400 0 0 {name=MPCR1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1430 0 1 {name=l339 lab=ref_p}
C {lab_pin.sym} 440 1400 0 0 {name=l340 lab=pcas}
C {lab_pin.sym} 480 1370 0 1 {name=l341 lab=ps_R1}
C {lab_pin.sym} 480 1400 0 1 {name=l342 lab=vdd}
T {lvt cascode, weak inversion} 500 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MNR1 L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l345 lab=ns_R1}
C {lab_pin.sym} 700 1400 0 0 {name=l346 lab=ngate}
C {lab_pin.sym} 740 1430 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l348 lab=vss}
T {0.081 uA unit, WL 20 um2, high Vgs sets cascode room} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1400 0 0 {name=MNCR1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l351 lab=ref_n}
C {lab_pin.sym} 960 1400 0 0 {name=l352 lab=ngate}
C {lab_pin.sym} 1000 1430 0 1 {name=l353 lab=ns_R1}
C {lab_pin.sym} 1000 1400 0 1 {name=l354 lab=vss}
T {lvt self-cascode, gate shared with source} 1020 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MPJ0 L=16 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1430 0 1 {name=l357 lab=ps_J0}
C {lab_pin.sym} 1220 1400 0 0 {name=l358 lab=ibias}
C {lab_pin.sym} 1260 1370 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 1260 1400 0 1 {name=l360 lab=vdd}
T {0.081 uA unit, WL 32 um2 for about 1% matching} 1280 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1400 0 0 {name=MPCJ0 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=l363 lab=inj_p}
C {lab_pin.sym} 1480 1400 0 0 {name=l364 lab=pcas}
C {lab_pin.sym} 1520 1370 0 1 {name=l365 lab=ps_J0}
C {lab_pin.sym} 1520 1400 0 1 {name=l366 lab=vdd}
T {lvt cascode, weak inversion} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MNJ0 L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l369 lab=ns_J0}
C {lab_pin.sym} 1740 1400 0 0 {name=l370 lab=ngate}
C {lab_pin.sym} 1780 1430 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1780 1400 0 1 {name=l372 lab=vss}
T {0.081 uA unit, WL 20 um2, high Vgs sets cascode room} 1800 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1400 0 0 {name=MNCJ0 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 1370 0 1 {name=l375 lab=inj_n}
C {lab_pin.sym} 2000 1400 0 0 {name=l376 lab=ngate}
C {lab_pin.sym} 2040 1430 0 1 {name=l377 lab=ns_J0}
C {lab_pin.sym} 2040 1400 0 1 {name=l378 lab=vss}
T {lvt self-cascode, gate shared with source} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MSRPP L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l381 lab=ip}
C {lab_pin.sym} 180 1600 0 0 {name=l382 lab=sel_p_ip_b}
C {lab_pin.sym} 220 1570 0 1 {name=l383 lab=ref_p}
C {lab_pin.sym} 220 1600 0 1 {name=l384 lab=vdd}
T {steering switch, small for low charge injection} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=MSRPN L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1630 0 1 {name=l387 lab=in}
C {lab_pin.sym} 440 1600 0 0 {name=l388 lab=sel_p_in_b}
C {lab_pin.sym} 480 1570 0 1 {name=l389 lab=ref_p}
C {lab_pin.sym} 480 1600 0 1 {name=l390 lab=vdd}
T {steering switch, small for low charge injection} 500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1600 0 0 {name=MSRPD L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l393 lab=vcm}
C {lab_pin.sym} 700 1600 0 0 {name=l394 lab=ref_on}
C {lab_pin.sym} 740 1570 0 1 {name=l395 lab=ref_p}
C {lab_pin.sym} 740 1600 0 1 {name=l396 lab=vdd}
T {steering switch, small for low charge injection} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=MSRNN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l399 lab=in}
C {lab_pin.sym} 960 1600 0 0 {name=l400 lab=sel_p_ip}
C {lab_pin.sym} 1000 1630 0 1 {name=l401 lab=ref_n}
C {lab_pin.sym} 1000 1600 0 1 {name=l402 lab=vss}
T {steering switch, small for low charge injection} 1020 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1600 0 0 {name=MSRNP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l405 lab=ip}
C {lab_pin.sym} 1220 1600 0 0 {name=l406 lab=sel_p_in}
C {lab_pin.sym} 1260 1630 0 1 {name=l407 lab=ref_n}
C {lab_pin.sym} 1260 1600 0 1 {name=l408 lab=vss}
T {steering switch, small for low charge injection} 1280 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MSRND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l411 lab=vcm}
C {lab_pin.sym} 1480 1600 0 0 {name=l412 lab=ref_on_b}
C {lab_pin.sym} 1520 1630 0 1 {name=l413 lab=ref_n}
C {lab_pin.sym} 1520 1600 0 1 {name=l414 lab=vss}
T {steering switch, small for low charge injection} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1600 0 0 {name=MSJP L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1630 0 1 {name=l417 lab=db}
C {lab_pin.sym} 1740 1600 0 0 {name=l418 lab=inj_on_b}
C {lab_pin.sym} 1780 1570 0 1 {name=l419 lab=inj_p}
C {lab_pin.sym} 1780 1600 0 1 {name=l420 lab=vdd}
T {steering switch, small for low charge injection} 1800 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1600 0 0 {name=MSJPD L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 1630 0 1 {name=l423 lab=vcm}
C {lab_pin.sym} 2000 1600 0 0 {name=l424 lab=inj_on}
C {lab_pin.sym} 2040 1570 0 1 {name=l425 lab=inj_p}
C {lab_pin.sym} 2040 1600 0 1 {name=l426 lab=vdd}
T {steering switch, small for low charge injection} 2060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MSJN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l429 lab=da}
C {lab_pin.sym} 180 1800 0 0 {name=l430 lab=inj_on}
C {lab_pin.sym} 220 1830 0 1 {name=l431 lab=inj_n}
C {lab_pin.sym} 220 1800 0 1 {name=l432 lab=vss}
T {steering switch, small for low charge injection} 240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1800 0 0 {name=MSJND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l435 lab=vcm}
C {lab_pin.sym} 440 1800 0 0 {name=l436 lab=inj_on_b}
C {lab_pin.sym} 480 1830 0 1 {name=l437 lab=inj_n}
C {lab_pin.sym} 480 1800 0 1 {name=l438 lab=vss}
T {steering switch, small for low charge injection} 500 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=MNINVNEG L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l441 lab=ref_neg_b}
C {lab_pin.sym} 700 1800 0 0 {name=l442 lab=ref_neg}
C {lab_pin.sym} 740 1830 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 740 1800 0 1 {name=l444 lab=vss}
T {minimum inverter} 760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1800 0 0 {name=MPINVNEG L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1830 0 1 {name=l447 lab=ref_neg_b}
C {lab_pin.sym} 960 1800 0 0 {name=l448 lab=ref_neg}
C {lab_pin.sym} 1000 1770 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 1000 1800 0 1 {name=l450 lab=vdd}
T {minimum inverter} 1020 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=MNINVON L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l453 lab=ref_on_b}
C {lab_pin.sym} 1220 1800 0 0 {name=l454 lab=ref_on}
C {lab_pin.sym} 1260 1830 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 1260 1800 0 1 {name=l456 lab=vss}
T {minimum inverter} 1280 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MPINVON L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l459 lab=ref_on_b}
C {lab_pin.sym} 1480 1800 0 0 {name=l460 lab=ref_on}
C {lab_pin.sym} 1520 1770 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 1520 1800 0 1 {name=l462 lab=vdd}
T {minimum inverter} 1540 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1800 0 0 {name=MNINVINJ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1770 0 1 {name=l465 lab=inj_on_b}
C {lab_pin.sym} 1740 1800 0 0 {name=l466 lab=inj_on}
C {lab_pin.sym} 1780 1830 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 1780 1800 0 1 {name=l468 lab=vss}
T {minimum inverter} 1800 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1800 0 0 {name=MPINVINJ L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1830 0 1 {name=l471 lab=inj_on_b}
C {lab_pin.sym} 2000 1800 0 0 {name=l472 lab=inj_on}
C {lab_pin.sym} 2040 1770 0 1 {name=l473 lab=vdd}
C {lab_pin.sym} 2040 1800 0 1 {name=l474 lab=vdd}
T {minimum inverter} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MNSELIPA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l477 lab=sel_p_ip_b}
C {lab_pin.sym} 180 2000 0 0 {name=l478 lab=ref_on}
C {lab_pin.sym} 220 2030 0 1 {name=l479 lab=SELIP_x}
C {lab_pin.sym} 220 2000 0 1 {name=l480 lab=vss}
T {nand2} 240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2000 0 0 {name=MNSELIPB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1970 0 1 {name=l483 lab=SELIP_x}
C {lab_pin.sym} 440 2000 0 0 {name=l484 lab=ref_neg}
C {lab_pin.sym} 480 2030 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 480 2000 0 1 {name=l486 lab=vss}
T {nand2} 500 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2000 0 0 {name=MPSELIPA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l489 lab=sel_p_ip_b}
C {lab_pin.sym} 700 2000 0 0 {name=l490 lab=ref_on}
C {lab_pin.sym} 740 1970 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 740 2000 0 1 {name=l492 lab=vdd}
T {nand2} 760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2000 0 0 {name=MPSELIPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2030 0 1 {name=l495 lab=sel_p_ip_b}
C {lab_pin.sym} 960 2000 0 0 {name=l496 lab=ref_neg}
C {lab_pin.sym} 1000 1970 0 1 {name=l497 lab=vdd}
C {lab_pin.sym} 1000 2000 0 1 {name=l498 lab=vdd}
T {nand2} 1020 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2000 0 0 {name=MNSELINA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l501 lab=sel_p_in_b}
C {lab_pin.sym} 1220 2000 0 0 {name=l502 lab=ref_on}
C {lab_pin.sym} 1260 2030 0 1 {name=l503 lab=SELIN_x}
C {lab_pin.sym} 1260 2000 0 1 {name=l504 lab=vss}
T {nand2} 1280 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MNSELINB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l507 lab=SELIN_x}
C {lab_pin.sym} 1480 2000 0 0 {name=l508 lab=ref_neg_b}
C {lab_pin.sym} 1520 2030 0 1 {name=l509 lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l510 lab=vss}
T {nand2} 1540 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2000 0 0 {name=MPSELINA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2030 0 1 {name=l513 lab=sel_p_in_b}
C {lab_pin.sym} 1740 2000 0 0 {name=l514 lab=ref_on}
C {lab_pin.sym} 1780 1970 0 1 {name=l515 lab=vdd}
C {lab_pin.sym} 1780 2000 0 1 {name=l516 lab=vdd}
T {nand2} 1800 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2000 0 0 {name=MPSELINB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2030 0 1 {name=l519 lab=sel_p_in_b}
C {lab_pin.sym} 2000 2000 0 0 {name=l520 lab=ref_neg_b}
C {lab_pin.sym} 2040 1970 0 1 {name=l521 lab=vdd}
C {lab_pin.sym} 2040 2000 0 1 {name=l522 lab=vdd}
T {nand2} 2060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MNINVIP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l525 lab=sel_p_ip}
C {lab_pin.sym} 180 2200 0 0 {name=l526 lab=sel_p_ip_b}
C {lab_pin.sym} 220 2230 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 220 2200 0 1 {name=l528 lab=vss}
T {minimum inverter} 240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2200 0 0 {name=MPINVIP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2230 0 1 {name=l531 lab=sel_p_ip}
C {lab_pin.sym} 440 2200 0 0 {name=l532 lab=sel_p_ip_b}
C {lab_pin.sym} 480 2170 0 1 {name=l533 lab=vdd}
C {lab_pin.sym} 480 2200 0 1 {name=l534 lab=vdd}
T {minimum inverter} 500 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MNINVIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l537 lab=sel_p_in}
C {lab_pin.sym} 700 2200 0 0 {name=l538 lab=sel_p_in_b}
C {lab_pin.sym} 740 2230 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 740 2200 0 1 {name=l540 lab=vss}
T {minimum inverter} 760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2200 0 0 {name=MPINVIN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2230 0 1 {name=l543 lab=sel_p_in}
C {lab_pin.sym} 960 2200 0 0 {name=l544 lab=sel_p_in_b}
C {lab_pin.sym} 1000 2170 0 1 {name=l545 lab=vdd}
C {lab_pin.sym} 1000 2200 0 1 {name=l546 lab=vdd}
T {minimum inverter} 1020 2240 0 0 0.2 0.2 {}
T {Wire estimates, 0.1 fF/um of metal 1 or 2, cell about 100 x 80 um: current units in one row, switches and their gates in a row below} 0 2480 0 0 0.3 0.3 {}
C {capa.sym} 0 2600 0 0 {name=Cw_ibias m=1 value=10f}
C {lab_pin.sym} 0 2570 0 0 {name=lw_ibias lab=ibias}
C {lab_pin.sym} 0 2630 0 0 {name=lw_ibias_vss lab=vss}
T {estimate, 100 um, 10 fF} 20 2590 0 0 0.2 0.2 {}
C {capa.sym} 260 2600 0 0 {name=Cw_ps_IN0 m=1 value=4f}
C {lab_pin.sym} 260 2570 0 0 {name=lw_ps_IN0 lab=ps_IN0}
C {lab_pin.sym} 260 2630 0 0 {name=lw_ps_IN0_vss lab=vss}
T {estimate, 40 um, 4 fF} 280 2590 0 0 0.2 0.2 {}
C {capa.sym} 520 2600 0 0 {name=Cw_pcas m=1 value=10f}
C {lab_pin.sym} 520 2570 0 0 {name=lw_pcas lab=pcas}
C {lab_pin.sym} 520 2630 0 0 {name=lw_pcas_vss lab=vss}
T {estimate, 100 um, 10 fF} 540 2590 0 0 0.2 0.2 {}
C {capa.sym} 780 2600 0 0 {name=Cw_pr1 m=1 value=1f}
C {lab_pin.sym} 780 2570 0 0 {name=lw_pr1 lab=pr1}
C {lab_pin.sym} 780 2630 0 0 {name=lw_pr1_vss lab=vss}
T {estimate, 10 um, 1 fF} 800 2590 0 0 0.2 0.2 {}
C {capa.sym} 1040 2600 0 0 {name=Cw_pr2 m=1 value=1f}
C {lab_pin.sym} 1040 2570 0 0 {name=lw_pr2 lab=pr2}
C {lab_pin.sym} 1040 2630 0 0 {name=lw_pr2_vss lab=vss}
T {estimate, 10 um, 1 fF} 1060 2590 0 0 0.2 0.2 {}
C {capa.sym} 1300 2600 0 0 {name=Cw_pr3 m=1 value=1f}
C {lab_pin.sym} 1300 2570 0 0 {name=lw_pr3 lab=pr3}
C {lab_pin.sym} 1300 2630 0 0 {name=lw_pr3_vss lab=vss}
T {estimate, 10 um, 1 fF} 1320 2590 0 0 0.2 0.2 {}
C {capa.sym} 1560 2600 0 0 {name=Cw_ps_F0 m=1 value=1.5f}
C {lab_pin.sym} 1560 2570 0 0 {name=lw_ps_F0 lab=ps_F0}
C {lab_pin.sym} 1560 2630 0 0 {name=lw_ps_F0_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 1580 2590 0 0 0.2 0.2 {}
C {capa.sym} 1820 2600 0 0 {name=Cw_ngate m=1 value=10f}
C {lab_pin.sym} 1820 2570 0 0 {name=lw_ngate lab=ngate}
C {lab_pin.sym} 1820 2630 0 0 {name=lw_ngate_vss lab=vss}
T {estimate, 100 um, 10 fF} 1840 2590 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=Cw_ns_D0 m=1 value=1.5f}
C {lab_pin.sym} 0 2770 0 0 {name=lw_ns_D0 lab=ns_D0}
C {lab_pin.sym} 0 2830 0 0 {name=lw_ns_D0_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 20 2790 0 0 0.2 0.2 {}
C {capa.sym} 260 2800 0 0 {name=Cw_ps_R0 m=1 value=0.5f}
C {lab_pin.sym} 260 2770 0 0 {name=lw_ps_R0 lab=ps_R0}
C {lab_pin.sym} 260 2830 0 0 {name=lw_ps_R0_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 280 2790 0 0 0.2 0.2 {}
C {capa.sym} 520 2800 0 0 {name=Cw_ns_R0 m=1 value=0.5f}
C {lab_pin.sym} 520 2770 0 0 {name=lw_ns_R0 lab=ns_R0}
C {lab_pin.sym} 520 2830 0 0 {name=lw_ns_R0_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 540 2790 0 0 0.2 0.2 {}
C {capa.sym} 780 2800 0 0 {name=Cw_ps_R1 m=1 value=0.5f}
C {lab_pin.sym} 780 2770 0 0 {name=lw_ps_R1 lab=ps_R1}
C {lab_pin.sym} 780 2830 0 0 {name=lw_ps_R1_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 800 2790 0 0 0.2 0.2 {}
C {capa.sym} 1040 2800 0 0 {name=Cw_ns_R1 m=1 value=0.5f}
C {lab_pin.sym} 1040 2770 0 0 {name=lw_ns_R1 lab=ns_R1}
C {lab_pin.sym} 1040 2830 0 0 {name=lw_ns_R1_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 1060 2790 0 0 0.2 0.2 {}
C {capa.sym} 1300 2800 0 0 {name=Cw_ps_J0 m=1 value=0.5f}
C {lab_pin.sym} 1300 2770 0 0 {name=lw_ps_J0 lab=ps_J0}
C {lab_pin.sym} 1300 2830 0 0 {name=lw_ps_J0_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 1320 2790 0 0 0.2 0.2 {}
C {capa.sym} 1560 2800 0 0 {name=Cw_ns_J0 m=1 value=0.5f}
C {lab_pin.sym} 1560 2770 0 0 {name=lw_ns_J0 lab=ns_J0}
C {lab_pin.sym} 1560 2830 0 0 {name=lw_ns_J0_vss lab=vss}
T {estimate, 5 um, 0.5 fF} 1580 2790 0 0 0.2 0.2 {}
C {capa.sym} 1820 2800 0 0 {name=Cw_ref_p m=1 value=4f}
C {lab_pin.sym} 1820 2770 0 0 {name=lw_ref_p lab=ref_p}
C {lab_pin.sym} 1820 2830 0 0 {name=lw_ref_p_vss lab=vss}
T {estimate, 40 um, 4 fF} 1840 2790 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=Cw_ref_n m=1 value=4f}
C {lab_pin.sym} 0 2970 0 0 {name=lw_ref_n lab=ref_n}
C {lab_pin.sym} 0 3030 0 0 {name=lw_ref_n_vss lab=vss}
T {estimate, 40 um, 4 fF} 20 2990 0 0 0.2 0.2 {}
C {capa.sym} 260 3000 0 0 {name=Cw_inj_p m=1 value=3f}
C {lab_pin.sym} 260 2970 0 0 {name=lw_inj_p lab=inj_p}
C {lab_pin.sym} 260 3030 0 0 {name=lw_inj_p_vss lab=vss}
T {estimate, 30 um, 3 fF} 280 2990 0 0 0.2 0.2 {}
C {capa.sym} 520 3000 0 0 {name=Cw_inj_n m=1 value=3f}
C {lab_pin.sym} 520 2970 0 0 {name=lw_inj_n lab=inj_n}
C {lab_pin.sym} 520 3030 0 0 {name=lw_inj_n_vss lab=vss}
T {estimate, 30 um, 3 fF} 540 2990 0 0 0.2 0.2 {}
C {capa.sym} 780 3000 0 0 {name=Cw_ip m=1 value=3f}
C {lab_pin.sym} 780 2970 0 0 {name=lw_ip lab=ip}
C {lab_pin.sym} 780 3030 0 0 {name=lw_ip_vss lab=vss}
T {estimate, 30 um, 3 fF} 800 2990 0 0 0.2 0.2 {}
C {capa.sym} 1040 3000 0 0 {name=Cw_in m=1 value=3f}
C {lab_pin.sym} 1040 2970 0 0 {name=lw_in lab=in}
C {lab_pin.sym} 1040 3030 0 0 {name=lw_in_vss lab=vss}
T {estimate, 30 um, 3 fF} 1060 2990 0 0 0.2 0.2 {}
C {capa.sym} 1300 3000 0 0 {name=Cw_da m=1 value=3f}
C {lab_pin.sym} 1300 2970 0 0 {name=lw_da lab=da}
C {lab_pin.sym} 1300 3030 0 0 {name=lw_da_vss lab=vss}
T {estimate, 30 um, 3 fF} 1320 2990 0 0 0.2 0.2 {}
C {capa.sym} 1560 3000 0 0 {name=Cw_db m=1 value=3f}
C {lab_pin.sym} 1560 2970 0 0 {name=lw_db lab=db}
C {lab_pin.sym} 1560 3030 0 0 {name=lw_db_vss lab=vss}
T {estimate, 30 um, 3 fF} 1580 2990 0 0 0.2 0.2 {}
C {capa.sym} 1820 3000 0 0 {name=Cw_vcm m=1 value=4f}
C {lab_pin.sym} 1820 2970 0 0 {name=lw_vcm lab=vcm}
C {lab_pin.sym} 1820 3030 0 0 {name=lw_vcm_vss lab=vss}
T {estimate, 40 um, 4 fF} 1840 2990 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=Cw_ref_on m=1 value=4f}
C {lab_pin.sym} 0 3170 0 0 {name=lw_ref_on lab=ref_on}
C {lab_pin.sym} 0 3230 0 0 {name=lw_ref_on_vss lab=vss}
T {estimate, 40 um, 4 fF} 20 3190 0 0 0.2 0.2 {}
C {capa.sym} 260 3200 0 0 {name=Cw_ref_on_b m=1 value=2f}
C {lab_pin.sym} 260 3170 0 0 {name=lw_ref_on_b lab=ref_on_b}
C {lab_pin.sym} 260 3230 0 0 {name=lw_ref_on_b_vss lab=vss}
T {estimate, 20 um, 2 fF} 280 3190 0 0 0.2 0.2 {}
C {capa.sym} 520 3200 0 0 {name=Cw_ref_neg m=1 value=2f}
C {lab_pin.sym} 520 3170 0 0 {name=lw_ref_neg lab=ref_neg}
C {lab_pin.sym} 520 3230 0 0 {name=lw_ref_neg_vss lab=vss}
T {estimate, 20 um, 2 fF} 540 3190 0 0 0.2 0.2 {}
C {capa.sym} 780 3200 0 0 {name=Cw_ref_neg_b m=1 value=2f}
C {lab_pin.sym} 780 3170 0 0 {name=lw_ref_neg_b lab=ref_neg_b}
C {lab_pin.sym} 780 3230 0 0 {name=lw_ref_neg_b_vss lab=vss}
T {estimate, 20 um, 2 fF} 800 3190 0 0 0.2 0.2 {}
C {capa.sym} 1040 3200 0 0 {name=Cw_inj_on m=1 value=2f}
C {lab_pin.sym} 1040 3170 0 0 {name=lw_inj_on lab=inj_on}
C {lab_pin.sym} 1040 3230 0 0 {name=lw_inj_on_vss lab=vss}
T {estimate, 20 um, 2 fF} 1060 3190 0 0 0.2 0.2 {}
C {capa.sym} 1300 3200 0 0 {name=Cw_inj_on_b m=1 value=2f}
C {lab_pin.sym} 1300 3170 0 0 {name=lw_inj_on_b lab=inj_on_b}
C {lab_pin.sym} 1300 3230 0 0 {name=lw_inj_on_b_vss lab=vss}
T {estimate, 20 um, 2 fF} 1320 3190 0 0 0.2 0.2 {}
C {capa.sym} 1560 3200 0 0 {name=Cw_sel_p_ip_b m=1 value=2f}
C {lab_pin.sym} 1560 3170 0 0 {name=lw_sel_p_ip_b lab=sel_p_ip_b}
C {lab_pin.sym} 1560 3230 0 0 {name=lw_sel_p_ip_b_vss lab=vss}
T {estimate, 20 um, 2 fF} 1580 3190 0 0 0.2 0.2 {}
C {capa.sym} 1820 3200 0 0 {name=Cw_sel_p_in_b m=1 value=2f}
C {lab_pin.sym} 1820 3170 0 0 {name=lw_sel_p_in_b lab=sel_p_in_b}
C {lab_pin.sym} 1820 3230 0 0 {name=lw_sel_p_in_b_vss lab=vss}
T {estimate, 20 um, 2 fF} 1840 3190 0 0 0.2 0.2 {}
C {capa.sym} 0 3400 0 0 {name=Cw_sel_p_ip m=1 value=1.5f}
C {lab_pin.sym} 0 3370 0 0 {name=lw_sel_p_ip lab=sel_p_ip}
C {lab_pin.sym} 0 3430 0 0 {name=lw_sel_p_ip_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 20 3390 0 0 0.2 0.2 {}
C {capa.sym} 260 3400 0 0 {name=Cw_sel_p_in m=1 value=1.5f}
C {lab_pin.sym} 260 3370 0 0 {name=lw_sel_p_in lab=sel_p_in}
C {lab_pin.sym} 260 3430 0 0 {name=lw_sel_p_in_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 280 3390 0 0 0.2 0.2 {}
C {capa.sym} 520 3400 0 0 {name=Cw_SELIP_x m=1 value=0.3f}
C {lab_pin.sym} 520 3370 0 0 {name=lw_SELIP_x lab=SELIP_x}
C {lab_pin.sym} 520 3430 0 0 {name=lw_SELIP_x_vss lab=vss}
T {estimate, 3 um, 0.3 fF} 540 3390 0 0 0.2 0.2 {}
C {capa.sym} 780 3400 0 0 {name=Cw_SELIN_x m=1 value=0.3f}
C {lab_pin.sym} 780 3370 0 0 {name=lw_SELIN_x lab=SELIN_x}
C {lab_pin.sym} 780 3430 0 0 {name=lw_SELIN_x_vss lab=vss}
T {estimate, 3 um, 0.3 fF} 800 3390 0 0 0.2 0.2 {}
