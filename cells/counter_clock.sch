v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=inb}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {light load on in} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {light load on in} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 700 100 0 1 {name=l10 lab=inb}
C {devices/lab_pin.sym} 740 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {drives the clocks of three bits} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 960 100 0 1 {name=l14 lab=inb}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {drives the clocks of three bits} 1020 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 140 0 0 {name=p2 lab=ck}
C {devices/iopin.sym} -200 180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 220 0 0 {name=p4 lab=vss}
