v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -200 200 -200 {lab=node}
N 200 -200 300 -200 {lab=node}
N 300 -200 500 -200 {lab=node}
N 500 -200 600 -200 {lab=node}
N 600 -200 800 -200 {lab=node}
N 800 -200 900 -200 {lab=node}
N 900 -200 1100 -200 {lab=node}
N 1100 -200 1200 -200 {lab=node}
N 200 -200 200 -160 {lab=node}
N 300 -200 300 -140 {lab=node}
N 200 -100 200 -60 {lab=x0}
N 200 -60 200 -20 {lab=x0}
N 300 -80 300 -60 {lab=x0}
N 200 -60 300 -60 {lab=x0}
N 200 40 200 100 {lab=vss}
N 500 -200 500 -160 {lab=node}
N 600 -200 600 -140 {lab=node}
N 500 -100 500 -60 {lab=x1}
N 500 -60 500 -20 {lab=x1}
N 600 -80 600 -60 {lab=x1}
N 500 -60 600 -60 {lab=x1}
N 500 40 500 100 {lab=vss}
N 800 -200 800 -160 {lab=node}
N 900 -200 900 -140 {lab=node}
N 800 -100 800 -60 {lab=x2}
N 800 -60 800 -20 {lab=x2}
N 900 -80 900 -60 {lab=x2}
N 800 -60 900 -60 {lab=x2}
N 800 40 800 100 {lab=vss}
N 1100 -200 1100 -160 {lab=node}
N 1200 -200 1200 -140 {lab=node}
N 1100 -100 1100 -60 {lab=x3}
N 1100 -60 1100 -20 {lab=x3}
N 1200 -80 1200 -60 {lab=x3}
N 1100 -60 1200 -60 {lab=x3}
N 1100 40 1100 100 {lab=vss}
N -100 100 200 100 {lab=vss}
N 200 100 500 100 {lab=vss}
N 500 100 800 100 {lab=vss}
N 800 100 1100 100 {lab=vss}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=node}
C {devices/ipin.sym} -100 200 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -100 240 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -100 280 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -100 320 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -100 360 0 0 {name=p6 lab=bandb0}
C {devices/ipin.sym} -100 400 0 0 {name=p7 lab=bandb1}
C {devices/ipin.sym} -100 440 0 0 {name=p8 lab=bandb2}
C {devices/ipin.sym} -100 480 0 0 {name=p9 lab=bandb3}
C {devices/iopin.sym} -100 100 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -130 0 0 {name=C1 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -110 0 0 {name=MK0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -110 0 0 {name=l1 lab=band0}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 10 0 0 {name=MS0 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 10 0 0 {name=l3 lab=bandb0}
C {devices/lab_pin.sym} 200 10 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -130 0 0 {name=C2 model=cap_mim_m3_1 W=1.0 L=1.0 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -110 0 0 {name=MK1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -110 0 0 {name=l5 lab=band1}
C {devices/lab_pin.sym} 600 -110 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 10 0 0 {name=MS1 W=1.0 L=0.15 nf=1 mult=1 ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 10 0 0 {name=l7 lab=bandb1}
C {devices/lab_pin.sym} 500 10 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -130 0 0 {name=C3 model=cap_mim_m3_1 W=1.0 L=1.0 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -110 0 0 {name=MK2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -110 0 0 {name=l9 lab=band2}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 10 0 0 {name=MS2 W=2.0 L=0.15 nf=1 mult=1 ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 10 0 0 {name=l11 lab=bandb2}
C {devices/lab_pin.sym} 800 10 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -130 0 0 {name=C4 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -110 0 0 {name=MK3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -110 0 0 {name=l13 lab=band3}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 10 0 0 {name=MS3 W=4.0 L=0.15 nf=1 mult=1 ad="'4.0*0.29'" as="'4.0*0.29'" pd="'2*(4.0+0.29)'" ps="'2*(4.0+0.29)'" nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 10 0 0 {name=l15 lab=bandb3}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l16 lab=vss}
C {devices/lab_wire.sym} 200 -60 0 0 {name=l17 lab=x0}
C {devices/lab_wire.sym} 500 -60 0 0 {name=l18 lab=x1}
C {devices/lab_wire.sym} 800 -60 0 0 {name=l19 lab=x2}
C {devices/lab_wire.sym} 1100 -60 0 0 {name=l20 lab=x3}
T {bit 0, one 1.0 x 1.0 um unit, the kit's narrowest mim} 60 -280 0 0 0.2 0.2 {}
T {bit 1, 2 units} 480 -280 0 0 0.2 0.2 {}
T {bit 2, 4 units} 780 -280 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1080 -280 0 0 0.2 0.2 {}
T {switch scaled with its capacitor, ron*c under 10 ps} 60 140 0 0 0.2 0.2 {}
T {keeper, ties the plate to its node while the switch is off so no junction rectifies} 60 -320 0 0 0.2 0.2 {}
