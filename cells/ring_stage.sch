v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPSa W=10 L=0.3 nf=1 mult=4 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 lab=spa}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
T {starving, 4x10/0.3, 2.3 times the vp diode, l=0.3 for flicker} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=MPIa W=12 L=0.15 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l7 lab=spa}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l8 lab=vdd}
T {switch, wide so the starving device sets the current} 500 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNIa W=6 L=0.15 nf=1 mult=1 ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'" nrd="'0.29/6'" nrs="'0.29/6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l11 lab=sna}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l12 lab=vss}
T {switch, wide so the starving device sets the current} 760 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=MNSa W=10 L=0.3 nf=1 mult=2 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l13 lab=sna}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l16 lab=vss}
T {starving, 2x10/0.3, 2.3 times the vn diode, l=0.3 for flicker} 1020 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 0 {name=MPCSa W=14 L=0.3 nf=1 mult=1 ad="'14*0.29'" as="'14*0.29'" pd="'2*(14+0.29)'" ps="'2*(14+0.29)'" nrd="'0.29/14'" nrs="'0.29/14'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -370 0 0 {name=l17 lab=cpa}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l18 lab=vp}
C {devices/lab_pin.sym} 1260 -430 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l20 lab=vdd}
T {coupling leg starved at 0.35 of the main leg} 1280 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MPCa W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l22 lab=out_b}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l23 lab=cpa}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l24 lab=vdd}
T {cross coupling, a quarter of the switch} 1540 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -400 0 0 {name=MNCa W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -430 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l26 lab=out_b}
C {devices/lab_pin.sym} 1780 -370 0 0 {name=l27 lab=cna}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l28 lab=vss}
T {cross coupling, a quarter of the switch} 1800 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -400 0 0 {name=MNCSa W=7 L=0.3 nf=1 mult=1 ad="'7*0.29'" as="'7*0.29'" pd="'2*(7+0.29)'" ps="'2*(7+0.29)'" nrd="'0.29/7'" nrs="'0.29/7'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=l29 lab=cna}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l30 lab=vn}
C {devices/lab_pin.sym} 2040 -370 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l32 lab=vss}
T {coupling leg starved at 0.35 of the main leg} 2060 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MPSb W=10 L=0.3 nf=1 mult=4 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l33 lab=spb}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l34 lab=vp}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l36 lab=vdd}
T {starving, 4x10/0.3, 2.3 times the vp diode, l=0.3 for flicker} 240 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -140 0 0 {name=MPIb W=12 L=0.15 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29/12'" nrs="'0.29/12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l37 lab=out_b}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l38 lab=in_b}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l39 lab=spb}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l40 lab=vdd}
T {switch, wide so the starving device sets the current} 500 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=MNIb W=6 L=0.15 nf=1 mult=1 ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'" nrd="'0.29/6'" nrs="'0.29/6'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l41 lab=out_b}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l42 lab=in_b}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l43 lab=snb}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l44 lab=vss}
T {switch, wide so the starving device sets the current} 760 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -140 0 0 {name=MNSb W=10 L=0.3 nf=1 mult=2 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l45 lab=snb}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l46 lab=vn}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=l48 lab=vss}
T {starving, 2x10/0.3, 2.3 times the vn diode, l=0.3 for flicker} 1020 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -140 0 0 {name=MPCSb W=14 L=0.3 nf=1 mult=1 ad="'14*0.29'" as="'14*0.29'" pd="'2*(14+0.29)'" ps="'2*(14+0.29)'" nrd="'0.29/14'" nrs="'0.29/14'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 0 {name=l49 lab=cpb}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l50 lab=vp}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l52 lab=vdd}
T {coupling leg starved at 0.35 of the main leg} 1280 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 0 0 {name=MPCb W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -110 0 0 {name=l53 lab=out_b}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l54 lab=out}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l55 lab=cpb}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l56 lab=vdd}
T {cross coupling, a quarter of the switch} 1540 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -140 0 0 {name=MNCb W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l57 lab=out_b}
C {devices/lab_pin.sym} 1740 -140 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 1780 -110 0 0 {name=l59 lab=cnb}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l60 lab=vss}
T {cross coupling, a quarter of the switch} 1800 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -140 0 0 {name=MNCSb W=7 L=0.3 nf=1 mult=1 ad="'7*0.29'" as="'7*0.29'" pd="'2*(7+0.29)'" ps="'2*(7+0.29)'" nrd="'0.29/7'" nrs="'0.29/7'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -170 0 0 {name=l61 lab=cnb}
C {devices/lab_pin.sym} 2000 -140 0 0 {name=l62 lab=vn}
C {devices/lab_pin.sym} 2040 -110 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2040 -140 0 0 {name=l64 lab=vss}
T {coupling leg starved at 0.35 of the main leg} 2060 -100 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -200 -320 0 0 {name=p3 lab=out}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=out_b}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=vn}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=vp}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p8 lab=vss}
