v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=1.1 L=1.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l1 lab=node}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l2 lab=x0}
T {bit 0, 1 unit of 1.1x1.1 um} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MS0 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l3 lab=x0}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l4 lab=bandb0}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 lab=vss}
T {switch scaled with its capacitor, ron*c under 10 ps} 500 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2 model=cap_mim_m3_1 W=1.1 L=1.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l7 lab=node}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l8 lab=x1}
T {bit 1, 2 units of 1.1x1.1 um} 760 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MS1 W=1.0 L=0.15 nf=1 mult=1 ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l9 lab=x1}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l10 lab=bandb1}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l12 lab=vss}
T {switch scaled with its capacitor, ron*c under 10 ps} 240 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -140 0 0 {name=C3 model=cap_mim_m3_1 W=1.1 L=1.1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l13 lab=node}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l14 lab=x2}
T {bit 2, 4 units of 1.1x1.1 um} 500 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=MS2 W=2.0 L=0.15 nf=1 mult=1 ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l15 lab=x2}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l16 lab=bandb2}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l18 lab=vss}
T {switch scaled with its capacitor, ron*c under 10 ps} 760 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C4 model=cap_mim_m3_1 W=1.1 L=1.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 0 {name=l19 lab=node}
C {devices/lab_pin.sym} 200 150 0 0 {name=l20 lab=x3}
T {bit 3, 8 units of 1.1x1.1 um} 240 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MS3 W=4.0 L=0.15 nf=1 mult=1 ad="'4.0*0.29'" as="'4.0*0.29'" pd="'2*(4.0+0.29)'" ps="'2*(4.0+0.29)'" nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 90 0 0 {name=l21 lab=x3}
C {devices/lab_pin.sym} 440 120 0 0 {name=l22 lab=bandb3}
C {devices/lab_pin.sym} 480 150 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 480 120 0 0 {name=l24 lab=vss}
T {switch scaled with its capacitor, ron*c under 10 ps} 500 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MK0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l101 lab=node}
C {devices/lab_pin.sym} 180 380 0 0 {name=l102 lab=band0}
C {devices/lab_pin.sym} 220 410 0 0 {name=l103 lab=x0}
C {devices/lab_pin.sym} 220 380 0 0 {name=l104 lab=vss}
T {keeper, ties the plate to its node while the switch is off so no junction rectifies} 240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 380 0 0 {name=MK1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l105 lab=node}
C {devices/lab_pin.sym} 440 380 0 0 {name=l106 lab=band1}
C {devices/lab_pin.sym} 480 410 0 0 {name=l107 lab=x1}
C {devices/lab_pin.sym} 480 380 0 0 {name=l108 lab=vss}
T {keeper} 500 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 380 0 0 {name=MK2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 0 {name=l109 lab=node}
C {devices/lab_pin.sym} 700 380 0 0 {name=l110 lab=band2}
C {devices/lab_pin.sym} 740 410 0 0 {name=l111 lab=x2}
C {devices/lab_pin.sym} 740 380 0 0 {name=l112 lab=vss}
T {keeper} 760 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 380 0 0 {name=MK3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l113 lab=node}
C {devices/lab_pin.sym} 960 380 0 0 {name=l114 lab=band3}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l115 lab=x3}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l116 lab=vss}
T {keeper} 1020 420 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=bandb0}
C {devices/ipin.sym} -200 -160 0 0 {name=p7 lab=bandb1}
C {devices/ipin.sym} -200 -120 0 0 {name=p8 lab=bandb2}
C {devices/ipin.sym} -200 -80 0 0 {name=p9 lab=bandb3}
C {devices/iopin.sym} -200 -40 0 0 {name=p10 lab=vss}
