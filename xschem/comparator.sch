v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=outp}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=clk}
C {opin.sym} -200 -280 0 0 {name=p7 lab=cmp}
T {Comparator} -200 -480 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB0 L=2 W=2 nf=1 mult=5 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {5 uA input diode, 5 units} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPM L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=nbias}
C {lab_pin.sym} 1480 0 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l34 lab=vdd}
T {1 uA to the n diode} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MNB L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 1740 0 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1780 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l40 lab=vss}
T {1 uA unit} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MNT0 L=2 W=2 nf=1 mult=13 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 2000 0 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 2040 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2040 0 0 1 {name=l46 lab=vss}
T {13 uA preamp tail, 13 units} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 400 0 0 {name=MINP L=1 W=50 nf=1 mult=1 ad=14.5 pd=100.58 as=14.5 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l121 lab=pa_n}
C {lab_pin.sym} 1220 400 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 1260 430 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 1260 400 0 1 {name=l124 lab=vss}
T {WL 50 um2 against offset, weak inversion for gm} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MINN L=1 W=50 nf=1 mult=1 ad=14.5 pd=100.58 as=14.5 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l127 lab=pa_p}
C {lab_pin.sym} 1480 400 0 0 {name=l128 lab=outn}
C {lab_pin.sym} 1520 430 0 1 {name=l129 lab=tail}
C {lab_pin.sym} 1520 400 0 1 {name=l130 lab=vss}
T {WL 50 um2 against offset, weak inversion for gm} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 400 0 0 {name=RLP L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 370 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1760 430 0 1 {name=l134 lab=pa_p}
C {lab_pin.sym} 1740 400 0 0 {name=l135 lab=vss}
T {load, gain 7 to 10 over corners} 1800 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 400 0 0 {name=RLN L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 370 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2020 430 0 1 {name=l139 lab=pa_n}
C {lab_pin.sym} 2000 400 0 0 {name=l140 lab=vss}
T {load, gain 7 to 10 over corners} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l143 lab=pa_p}
C {lab_pin.sym} 200 630 0 1 {name=l144 lab=vss}
T {sets 4 ns lag, keeps noise under 0.2 mV} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 600 0 0 {name=CN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l147 lab=pa_n}
C {lab_pin.sym} 460 630 0 1 {name=l148 lab=vss}
T {sets 4 ns lag, keeps noise under 0.2 mV} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MNCK L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l151 lab=clk_b}
C {lab_pin.sym} 700 600 0 0 {name=l152 lab=clk}
C {lab_pin.sym} 740 630 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l154 lab=vss}
T {latch clock driver} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=MPCK L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l157 lab=clk_b}
C {lab_pin.sym} 960 600 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 1000 570 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1000 600 0 1 {name=l160 lab=vdd}
T {latch clock driver} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MLT L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l163 lab=lat_t}
C {lab_pin.sym} 1220 600 0 0 {name=l164 lab=clk_b}
C {lab_pin.sym} 1260 630 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=l166 lab=vss}
T {latch tail switch} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MLIA L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l169 lab=lat_xa}
C {lab_pin.sym} 1480 600 0 0 {name=l170 lab=pa_p}
C {lab_pin.sym} 1520 630 0 1 {name=l171 lab=lat_t}
C {lab_pin.sym} 1520 600 0 1 {name=l172 lab=vss}
T {latch input, offset divided by preamp gain} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MLIB L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l175 lab=lat_xb}
C {lab_pin.sym} 1740 600 0 0 {name=l176 lab=pa_n}
C {lab_pin.sym} 1780 630 0 1 {name=l177 lab=lat_t}
C {lab_pin.sym} 1780 600 0 1 {name=l178 lab=vss}
T {latch input, offset divided by preamp gain} 1800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MLNA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l181 lab=lat_a}
C {lab_pin.sym} 2000 600 0 0 {name=l182 lab=lat_b}
C {lab_pin.sym} 2040 630 0 1 {name=l183 lab=lat_xa}
C {lab_pin.sym} 2040 600 0 1 {name=l184 lab=vss}
T {regeneration} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MLNB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l187 lab=lat_b}
C {lab_pin.sym} 180 800 0 0 {name=l188 lab=lat_a}
C {lab_pin.sym} 220 830 0 1 {name=l189 lab=lat_xb}
C {lab_pin.sym} 220 800 0 1 {name=l190 lab=vss}
T {regeneration} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MLPA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l193 lab=lat_a}
C {lab_pin.sym} 440 800 0 0 {name=l194 lab=lat_b}
C {lab_pin.sym} 480 770 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 480 800 0 1 {name=l196 lab=vdd}
T {regeneration} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MLPB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l199 lab=lat_b}
C {lab_pin.sym} 700 800 0 0 {name=l200 lab=lat_a}
C {lab_pin.sym} 740 770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l202 lab=vdd}
T {regeneration} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=MLRA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 830 0 1 {name=l205 lab=lat_a}
C {lab_pin.sym} 960 800 0 0 {name=l206 lab=clk_b}
C {lab_pin.sym} 1000 770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1000 800 0 1 {name=l208 lab=vdd}
T {reset while clk is high} 1020 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=MLRB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l211 lab=lat_b}
C {lab_pin.sym} 1220 800 0 0 {name=l212 lab=clk_b}
C {lab_pin.sym} 1260 770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l214 lab=vdd}
T {reset while clk is high} 1280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MLRXA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l217 lab=lat_xa}
C {lab_pin.sym} 1480 800 0 0 {name=l218 lab=clk_b}
C {lab_pin.sym} 1520 770 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l220 lab=vdd}
T {reset while clk is high} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=MLRXB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 830 0 1 {name=l223 lab=lat_xb}
C {lab_pin.sym} 1740 800 0 0 {name=l224 lab=clk_b}
C {lab_pin.sym} 1780 770 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1780 800 0 1 {name=l226 lab=vdd}
T {reset while clk is high} 1800 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=MNBA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 770 0 1 {name=l229 lab=dec_a}
C {lab_pin.sym} 2000 800 0 0 {name=l230 lab=lat_a}
C {lab_pin.sym} 2040 830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2040 800 0 1 {name=l232 lab=vss}
T {equal load on both latch outputs} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPBA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l235 lab=dec_a}
C {lab_pin.sym} 180 1000 0 0 {name=l236 lab=lat_a}
C {lab_pin.sym} 220 970 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l238 lab=vdd}
T {equal load on both latch outputs} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=MNBB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l241 lab=dec_b}
C {lab_pin.sym} 440 1000 0 0 {name=l242 lab=lat_b}
C {lab_pin.sym} 480 1030 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 480 1000 0 1 {name=l244 lab=vss}
T {equal load on both latch outputs} 500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MPBB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l247 lab=dec_b}
C {lab_pin.sym} 700 1000 0 0 {name=l248 lab=lat_b}
C {lab_pin.sym} 740 970 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 740 1000 0 1 {name=l250 lab=vdd}
T {equal load on both latch outputs} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MNSRQA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l253 lab=hold}
C {lab_pin.sym} 960 1000 0 0 {name=l254 lab=dec_b}
C {lab_pin.sym} 1000 1030 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1000 1000 0 1 {name=l256 lab=vss}
T {nor2} 1020 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MNSRQB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l259 lab=hold}
C {lab_pin.sym} 1220 1000 0 0 {name=l260 lab=hold_b}
C {lab_pin.sym} 1260 1030 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1260 1000 0 1 {name=l262 lab=vss}
T {nor2} 1280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPSRQA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l265 lab=hold}
C {lab_pin.sym} 1480 1000 0 0 {name=l266 lab=dec_b}
C {lab_pin.sym} 1520 970 0 1 {name=l267 lab=SRQ_x}
C {lab_pin.sym} 1520 1000 0 1 {name=l268 lab=vdd}
T {nor2} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1000 0 0 {name=MPSRQB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 1 {name=l271 lab=SRQ_x}
C {lab_pin.sym} 1740 1000 0 0 {name=l272 lab=hold_b}
C {lab_pin.sym} 1780 970 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1780 1000 0 1 {name=l274 lab=vdd}
T {nor2} 1800 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=MNSRQBA L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 970 0 1 {name=l277 lab=hold_b}
C {lab_pin.sym} 2000 1000 0 0 {name=l278 lab=dec_a}
C {lab_pin.sym} 2040 1030 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2040 1000 0 1 {name=l280 lab=vss}
T {nor2} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNSRQBB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l283 lab=hold_b}
C {lab_pin.sym} 180 1200 0 0 {name=l284 lab=hold}
C {lab_pin.sym} 220 1230 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l286 lab=vss}
T {nor2} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=MPSRQBA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1230 0 1 {name=l289 lab=hold_b}
C {lab_pin.sym} 440 1200 0 0 {name=l290 lab=dec_a}
C {lab_pin.sym} 480 1170 0 1 {name=l291 lab=SRQB_x}
C {lab_pin.sym} 480 1200 0 1 {name=l292 lab=vdd}
T {nor2} 500 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MPSRQBB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l295 lab=SRQB_x}
C {lab_pin.sym} 700 1200 0 0 {name=l296 lab=hold}
C {lab_pin.sym} 740 1170 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l298 lab=vdd}
T {nor2} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=MNOUT L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l301 lab=cmp}
C {lab_pin.sym} 960 1200 0 0 {name=l302 lab=hold_b}
C {lab_pin.sym} 1000 1230 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1000 1200 0 1 {name=l304 lab=vss}
T {drives a buffer input} 1020 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MPOUT L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 1 {name=l307 lab=cmp}
C {lab_pin.sym} 1220 1200 0 0 {name=l308 lab=hold_b}
C {lab_pin.sym} 1260 1170 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1260 1200 0 1 {name=l310 lab=vdd}
T {drives a buffer input} 1280 1240 0 0 0.2 0.2 {}
T {Wire estimates, 0.1 fF/um of metal 1 or 2, cell about 50 x 40 um: bias and preamplifier on the left, latch and output latch to the right} 0 1480 0 0 0.3 0.3 {}
C {capa.sym} 0 1600 0 0 {name=Cw_ibias m=1 value=3f}
C {lab_pin.sym} 0 1570 0 0 {name=lw_ibias lab=ibias}
C {lab_pin.sym} 0 1630 0 0 {name=lw_ibias_vss lab=vss}
T {estimate, 30 um, 3 fF} 20 1590 0 0 0.2 0.2 {}
C {capa.sym} 260 1600 0 0 {name=Cw_nbias m=1 value=2f}
C {lab_pin.sym} 260 1570 0 0 {name=lw_nbias lab=nbias}
C {lab_pin.sym} 260 1630 0 0 {name=lw_nbias_vss lab=vss}
T {estimate, 20 um, 2 fF} 280 1590 0 0 0.2 0.2 {}
C {capa.sym} 520 1600 0 0 {name=Cw_tail m=1 value=1.5f}
C {lab_pin.sym} 520 1570 0 0 {name=lw_tail lab=tail}
C {lab_pin.sym} 520 1630 0 0 {name=lw_tail_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 540 1590 0 0 0.2 0.2 {}
C {capa.sym} 780 1600 0 0 {name=Cw_outp m=1 value=2f}
C {lab_pin.sym} 780 1570 0 0 {name=lw_outp lab=outp}
C {lab_pin.sym} 780 1630 0 0 {name=lw_outp_vss lab=vss}
T {estimate, 20 um, 2 fF} 800 1590 0 0 0.2 0.2 {}
C {capa.sym} 1040 1600 0 0 {name=Cw_outn m=1 value=2f}
C {lab_pin.sym} 1040 1570 0 0 {name=lw_outn lab=outn}
C {lab_pin.sym} 1040 1630 0 0 {name=lw_outn_vss lab=vss}
T {estimate, 20 um, 2 fF} 1060 1590 0 0 0.2 0.2 {}
C {capa.sym} 1300 1600 0 0 {name=Cw_pa_p m=1 value=2f}
C {lab_pin.sym} 1300 1570 0 0 {name=lw_pa_p lab=pa_p}
C {lab_pin.sym} 1300 1630 0 0 {name=lw_pa_p_vss lab=vss}
T {estimate, 20 um, 2 fF} 1320 1590 0 0 0.2 0.2 {}
C {capa.sym} 1560 1600 0 0 {name=Cw_pa_n m=1 value=2f}
C {lab_pin.sym} 1560 1570 0 0 {name=lw_pa_n lab=pa_n}
C {lab_pin.sym} 1560 1630 0 0 {name=lw_pa_n_vss lab=vss}
T {estimate, 20 um, 2 fF} 1580 1590 0 0 0.2 0.2 {}
C {capa.sym} 1820 1600 0 0 {name=Cw_clk m=1 value=2f}
C {lab_pin.sym} 1820 1570 0 0 {name=lw_clk lab=clk}
C {lab_pin.sym} 1820 1630 0 0 {name=lw_clk_vss lab=vss}
T {estimate, 20 um, 2 fF} 1840 1590 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=Cw_clk_b m=1 value=4f}
C {lab_pin.sym} 0 1770 0 0 {name=lw_clk_b lab=clk_b}
C {lab_pin.sym} 0 1830 0 0 {name=lw_clk_b_vss lab=vss}
T {estimate, 40 um, 4 fF} 20 1790 0 0 0.2 0.2 {}
C {capa.sym} 260 1800 0 0 {name=Cw_lat_t m=1 value=1f}
C {lab_pin.sym} 260 1770 0 0 {name=lw_lat_t lab=lat_t}
C {lab_pin.sym} 260 1830 0 0 {name=lw_lat_t_vss lab=vss}
T {estimate, 10 um, 1 fF} 280 1790 0 0 0.2 0.2 {}
C {capa.sym} 520 1800 0 0 {name=Cw_lat_xa m=1 value=1f}
C {lab_pin.sym} 520 1770 0 0 {name=lw_lat_xa lab=lat_xa}
C {lab_pin.sym} 520 1830 0 0 {name=lw_lat_xa_vss lab=vss}
T {estimate, 10 um, 1 fF} 540 1790 0 0 0.2 0.2 {}
C {capa.sym} 780 1800 0 0 {name=Cw_lat_xb m=1 value=1f}
C {lab_pin.sym} 780 1770 0 0 {name=lw_lat_xb lab=lat_xb}
C {lab_pin.sym} 780 1830 0 0 {name=lw_lat_xb_vss lab=vss}
T {estimate, 10 um, 1 fF} 800 1790 0 0 0.2 0.2 {}
C {capa.sym} 1040 1800 0 0 {name=Cw_lat_a m=1 value=1.5f}
C {lab_pin.sym} 1040 1770 0 0 {name=lw_lat_a lab=lat_a}
C {lab_pin.sym} 1040 1830 0 0 {name=lw_lat_a_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 1060 1790 0 0 0.2 0.2 {}
C {capa.sym} 1300 1800 0 0 {name=Cw_lat_b m=1 value=1.5f}
C {lab_pin.sym} 1300 1770 0 0 {name=lw_lat_b lab=lat_b}
C {lab_pin.sym} 1300 1830 0 0 {name=lw_lat_b_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 1320 1790 0 0 0.2 0.2 {}
C {capa.sym} 1560 1800 0 0 {name=Cw_dec_a m=1 value=1f}
C {lab_pin.sym} 1560 1770 0 0 {name=lw_dec_a lab=dec_a}
C {lab_pin.sym} 1560 1830 0 0 {name=lw_dec_a_vss lab=vss}
T {estimate, 10 um, 1 fF} 1580 1790 0 0 0.2 0.2 {}
C {capa.sym} 1820 1800 0 0 {name=Cw_dec_b m=1 value=1f}
C {lab_pin.sym} 1820 1770 0 0 {name=lw_dec_b lab=dec_b}
C {lab_pin.sym} 1820 1830 0 0 {name=lw_dec_b_vss lab=vss}
T {estimate, 10 um, 1 fF} 1840 1790 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cw_hold m=1 value=1.5f}
C {lab_pin.sym} 0 1970 0 0 {name=lw_hold lab=hold}
C {lab_pin.sym} 0 2030 0 0 {name=lw_hold_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 20 1990 0 0 0.2 0.2 {}
C {capa.sym} 260 2000 0 0 {name=Cw_hold_b m=1 value=1.5f}
C {lab_pin.sym} 260 1970 0 0 {name=lw_hold_b lab=hold_b}
C {lab_pin.sym} 260 2030 0 0 {name=lw_hold_b_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 280 1990 0 0 0.2 0.2 {}
C {capa.sym} 520 2000 0 0 {name=Cw_SRQ_x m=1 value=0.3f}
C {lab_pin.sym} 520 1970 0 0 {name=lw_SRQ_x lab=SRQ_x}
C {lab_pin.sym} 520 2030 0 0 {name=lw_SRQ_x_vss lab=vss}
T {estimate, 3 um, 0.3 fF} 540 1990 0 0 0.2 0.2 {}
C {capa.sym} 780 2000 0 0 {name=Cw_SRQB_x m=1 value=0.3f}
C {lab_pin.sym} 780 1970 0 0 {name=lw_SRQB_x lab=SRQB_x}
C {lab_pin.sym} 780 2030 0 0 {name=lw_SRQB_x_vss lab=vss}
T {estimate, 3 um, 0.3 fF} 800 1990 0 0 0.2 0.2 {}
C {capa.sym} 1040 2000 0 0 {name=Cw_cmp m=1 value=1.5f}
C {lab_pin.sym} 1040 1970 0 0 {name=lw_cmp lab=cmp}
C {lab_pin.sym} 1040 2030 0 0 {name=lw_cmp_vss lab=vss}
T {estimate, 15 um, 1.5 fF} 1060 1990 0 0 0.2 0.2 {}
