v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=xd}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=q0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=d1}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {terminal count 001, minimum} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=d1}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 lab=q1b}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 lab=d2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {terminal count 001, minimum} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=d2}
C {devices/lab_pin.sym} 700 100 0 1 {name=l10 lab=q2b}
C {devices/lab_pin.sym} 740 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {terminal count 001, minimum} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l13 lab=ud}
C {devices/lab_pin.sym} 960 100 0 1 {name=l14 lab=q0}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
T {parallel, 1.5x minimum} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M5 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l17 lab=ud}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l18 lab=q1b}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {parallel, 1.5x minimum} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M6 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l21 lab=ud}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l22 lab=q2b}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
T {parallel, 1.5x minimum} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M7 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l25 lab=xd}
C {devices/lab_pin.sym} 180 320 0 1 {name=l26 lab=in}
C {devices/lab_pin.sym} 220 290 0 0 {name=l27 lab=ud}
C {devices/lab_pin.sym} 220 320 0 0 {name=l28 lab=vdd}
T {clock next to xd} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 320 0 0 {name=M8 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l29 lab=yd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l30 lab=in}
C {devices/lab_pin.sym} 480 290 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 480 320 0 0 {name=l32 lab=vdd}
T {precharge, 1.5x minimum} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l33 lab=yd}
C {devices/lab_pin.sym} 700 320 0 1 {name=l34 lab=xd}
C {devices/lab_pin.sym} 740 350 0 0 {name=l35 lab=ds2}
C {devices/lab_pin.sym} 740 320 0 0 {name=l36 lab=vss}
T {evaluate, minimum} 760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 320 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l37 lab=ds2}
C {devices/lab_pin.sym} 960 320 0 1 {name=l38 lab=in}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l40 lab=vss}
T {evaluate, minimum} 1020 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 320 0 0 {name=M11 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 350 0 0 {name=l41 lab=divb}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l42 lab=yd}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l44 lab=vdd}
T {output pull-up, 1.5x minimum} 1280 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l45 lab=divb}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l46 lab=in}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l47 lab=ds3}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l48 lab=vss}
T {minimum} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l49 lab=ds3}
C {devices/lab_pin.sym} 180 540 0 1 {name=l50 lab=yd}
C {devices/lab_pin.sym} 220 570 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 540 0 0 {name=l52 lab=vss}
T {minimum} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=M14 W=1.3 L=0.15 nf=1 mult=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l53 lab=div}
C {devices/lab_pin.sym} 440 540 0 1 {name=l54 lab=divb}
C {devices/lab_pin.sym} 480 510 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 480 540 0 0 {name=l56 lab=vdd}
T {drives the dtc input and its wire} 500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=M15 W=0.65 L=0.15 nf=1 mult=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l57 lab=div}
C {devices/lab_pin.sym} 700 540 0 1 {name=l58 lab=divb}
C {devices/lab_pin.sym} 740 570 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 540 0 0 {name=l60 lab=vss}
T {drives the dtc input and its wire} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l61 lab=xm}
C {devices/lab_pin.sym} 960 540 0 1 {name=l62 lab=s}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l63 lab=m1}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l64 lab=vss}
T {terminal count and s, minimum} 1020 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 540 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l65 lab=m1}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l66 lab=q0}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l67 lab=m2}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l68 lab=vss}
T {terminal count and s, minimum} 1280 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 540 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l69 lab=m2}
C {devices/lab_pin.sym} 1480 540 0 1 {name=l70 lab=q1b}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l71 lab=m3}
C {devices/lab_pin.sym} 1520 540 0 0 {name=l72 lab=vss}
T {terminal count and s, minimum} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l73 lab=m3}
C {devices/lab_pin.sym} 180 760 0 1 {name=l74 lab=q2b}
C {devices/lab_pin.sym} 220 790 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l76 lab=vss}
T {terminal count and s, minimum} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=M20 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 790 0 0 {name=l77 lab=um}
C {devices/lab_pin.sym} 440 760 0 1 {name=l78 lab=s}
C {devices/lab_pin.sym} 480 730 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 480 760 0 0 {name=l80 lab=vdd}
T {parallel, 1.5x minimum} 500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 760 0 0 {name=M21 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 790 0 0 {name=l81 lab=um}
C {devices/lab_pin.sym} 700 760 0 1 {name=l82 lab=q0}
C {devices/lab_pin.sym} 740 730 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 740 760 0 0 {name=l84 lab=vdd}
T {parallel, 1.5x minimum} 760 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 760 0 0 {name=M22 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 0 {name=l85 lab=um}
C {devices/lab_pin.sym} 960 760 0 1 {name=l86 lab=q1b}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1000 760 0 0 {name=l88 lab=vdd}
T {parallel, 1.5x minimum} 1020 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 760 0 0 {name=M23 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 790 0 0 {name=l89 lab=um}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l90 lab=q2b}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1260 760 0 0 {name=l92 lab=vdd}
T {parallel, 1.5x minimum} 1280 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=M24 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 790 0 0 {name=l93 lab=xm}
C {devices/lab_pin.sym} 1480 760 0 1 {name=l94 lab=in}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l95 lab=um}
C {devices/lab_pin.sym} 1520 760 0 0 {name=l96 lab=vdd}
T {clock next to xm} 1540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M25 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l97 lab=ym}
C {devices/lab_pin.sym} 180 980 0 1 {name=l98 lab=in}
C {devices/lab_pin.sym} 220 950 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 220 980 0 0 {name=l100 lab=vdd}
T {precharge, 1.5x minimum} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 980 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 950 0 0 {name=l101 lab=ym}
C {devices/lab_pin.sym} 440 980 0 1 {name=l102 lab=xm}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l103 lab=ms2}
C {devices/lab_pin.sym} 480 980 0 0 {name=l104 lab=vss}
T {evaluate, minimum} 500 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 980 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 0 {name=l105 lab=ms2}
C {devices/lab_pin.sym} 700 980 0 1 {name=l106 lab=in}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 740 980 0 0 {name=l108 lab=vss}
T {evaluate, minimum} 760 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 980 0 0 {name=M28 W=0.64 L=0.15 nf=1 mult=1 ad="'0.64*0.29'" as="'0.64*0.29'" pd="'2*(0.64+0.29)'" ps="'2*(0.64+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l109 lab=mcb}
C {devices/lab_pin.sym} 960 980 0 1 {name=l110 lab=ym}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1000 980 0 0 {name=l112 lab=vdd}
T {output pull-up, 1.5x minimum} 1020 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 950 0 0 {name=l113 lab=mcb}
C {devices/lab_pin.sym} 1220 980 0 1 {name=l114 lab=in}
C {devices/lab_pin.sym} 1260 1010 0 0 {name=l115 lab=ms3}
C {devices/lab_pin.sym} 1260 980 0 0 {name=l116 lab=vss}
T {minimum} 1280 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 980 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l117 lab=ms3}
C {devices/lab_pin.sym} 1480 980 0 1 {name=l118 lab=ym}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 980 0 0 {name=l120 lab=vss}
T {minimum} 1540 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l121 lab=mc}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l122 lab=mcb}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l124 lab=vdd}
T {static mc for the prescaler, 2:1} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l125 lab=mc}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l126 lab=mcb}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l128 lab=vss}
T {minimum} 500 1240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 140 0 0 {name=p2 lab=s}
C {devices/ipin.sym} -200 180 0 0 {name=p3 lab=q0}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=q1b}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=q2b}
C {devices/opin.sym} -200 300 0 0 {name=p6 lab=mc}
C {devices/opin.sym} -200 340 0 0 {name=p7 lab=div}
C {devices/iopin.sym} -200 380 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 420 0 0 {name=p9 lab=vss}
