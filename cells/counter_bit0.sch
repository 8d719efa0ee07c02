v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=q0b}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {logic in stage 1, minimum} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 lab=q1b}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {logic in stage 1, minimum} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 700 100 0 1 {name=l10 lab=q2b}
C {devices/lab_pin.sym} 740 130 0 0 {name=l11 lab=n2}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {logic in stage 1, minimum} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 960 100 0 1 {name=l14 lab=p0}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {logic in stage 1, minimum} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l17 lab=u1}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l18 lab=q0b}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {pmos stack of three or more, 2x minimum} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l21 lab=u2}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l22 lab=q1b}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l23 lab=u1}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
T {pmos stack of three or more, 2x minimum} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l25 lab=u2}
C {devices/lab_pin.sym} 180 320 0 1 {name=l26 lab=q2b}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 lab=u1}
C {devices/lab_pin.sym} 220 320 0 0 {name=l28 lab=vdd}
T {pmos stack of three or more, 2x minimum} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 320 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l29 lab=u2}
C {devices/lab_pin.sym} 440 320 0 1 {name=l30 lab=p0}
C {devices/lab_pin.sym} 480 290 0 0 {name=l31 lab=u1}
C {devices/lab_pin.sym} 480 320 0 0 {name=l32 lab=vdd}
T {pmos stack of three or more, 2x minimum} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 700 320 0 1 {name=l34 lab=ck}
C {devices/lab_pin.sym} 740 290 0 0 {name=l35 lab=u2}
C {devices/lab_pin.sym} 740 320 0 0 {name=l36 lab=vdd}
T {clock next to x, 2x minimum} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 320 0 0 {name=M10 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l37 lab=y}
C {devices/lab_pin.sym} 960 320 0 1 {name=l38 lab=ck}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l40 lab=vdd}
T {precharge, 1.5x minimum} 1020 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 320 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l42 lab=x}
C {devices/lab_pin.sym} 1260 350 0 0 {name=l43 lab=s2}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l44 lab=vss}
T {evaluate, minimum} 1280 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l46 lab=ck}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l48 lab=vss}
T {evaluate, minimum} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M13 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l49 lab=q0b}
C {devices/lab_pin.sym} 180 540 0 1 {name=l50 lab=y}
C {devices/lab_pin.sym} 220 510 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 540 0 0 {name=l52 lab=vdd}
T {output pull-up, 1.5x minimum} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 540 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 510 0 0 {name=l53 lab=q0b}
C {devices/lab_pin.sym} 440 540 0 1 {name=l54 lab=ck}
C {devices/lab_pin.sym} 480 570 0 0 {name=l55 lab=s3}
C {devices/lab_pin.sym} 480 540 0 0 {name=l56 lab=vss}
T {minimum} 500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l57 lab=s3}
C {devices/lab_pin.sym} 700 540 0 1 {name=l58 lab=y}
C {devices/lab_pin.sym} 740 570 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 540 0 0 {name=l60 lab=vss}
T {minimum} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 540 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l61 lab=q0}
C {devices/lab_pin.sym} 960 540 0 1 {name=l62 lab=q0b}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l64 lab=vdd}
T {l=0.5 slows the rise, hold margin against evaluating nodes} 1020 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 540 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l65 lab=q0}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l66 lab=q0b}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l68 lab=vss}
T {minimum} 1280 580 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=p0}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=q1b}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=q2b}
C {devices/opin.sym} -200 260 0 0 {name=p5 lab=q0}
C {devices/opin.sym} -200 300 0 0 {name=p6 lab=q0b}
C {devices/iopin.sym} -200 340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 380 0 0 {name=p8 lab=vss}
