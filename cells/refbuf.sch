v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l0_1 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l0_2 lab=sp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l0_3 lab=ref_in}
C {devices/lab_pin.sym} 20 200 0 1 {name=l0_4 lab=vdd}
T {schmitt stack} 60 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l1_1 lab=sp}
C {devices/lab_pin.sym} 320 230 0 1 {name=l1_2 lab=sy}
C {devices/lab_pin.sym} 280 200 0 0 {name=l1_3 lab=ref_in}
C {devices/lab_pin.sym} 320 200 0 1 {name=l1_4 lab=vdd}
T {schmitt stack} 360 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l2_1 lab=sy}
C {devices/lab_pin.sym} 620 230 0 1 {name=l2_2 lab=sn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l2_3 lab=ref_in}
C {devices/lab_pin.sym} 620 200 0 1 {name=l2_4 lab=vss}
T {schmitt stack} 660 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l3_1 lab=sn}
C {devices/lab_pin.sym} 920 230 0 1 {name=l3_2 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l3_3 lab=ref_in}
C {devices/lab_pin.sym} 920 200 0 1 {name=l3_4 lab=vss}
T {schmitt stack} 960 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l4_1 lab=vss}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l4_2 lab=sp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l4_3 lab=sy}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l4_4 lab=vdd}
T {feedback, sets the lower threshold} 1260 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l5_1 lab=sn}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l5_2 lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l5_3 lab=sy}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l5_4 lab=vss}
T {feedback, sets the upper threshold} 1560 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l6_1 lab=rb1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l6_2 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l6_3 lab=sy}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l6_4 lab=vss}
T {sharpens the schmitt output} 1860 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l7_1 lab=vdd}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l7_2 lab=rb1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l7_3 lab=sy}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l7_4 lab=vdd}
T {sharpens the schmitt output} 2160 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l8_1 lab=rb2}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l8_2 lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l8_3 lab=rb1}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l8_4 lab=vss}
T {taper} 2460 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l9_1 lab=vdd}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l9_2 lab=rb2}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l9_3 lab=rb1}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l9_4 lab=vdd}
T {taper} 2760 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l10_1 lab=ref}
C {devices/lab_pin.sym} 20 530 0 1 {name=l10_2 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10_3 lab=rb2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l10_4 lab=vss}
T {output, about 50 ps edges into the pfd} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l11_1 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11_2 lab=ref}
C {devices/lab_pin.sym} 280 500 0 0 {name=l11_3 lab=rb2}
C {devices/lab_pin.sym} 320 500 0 1 {name=l11_4 lab=vdd}
T {output, about 50 ps edges into the pfd} 360 440 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
