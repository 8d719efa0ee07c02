v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 200 0 0 {name=p1 lab=dac0}
C {devices/ipin.sym} 520 200 0 0 {name=p2 lab=dac1}
C {devices/ipin.sym} 940 200 0 0 {name=p3 lab=dac2}
C {devices/ipin.sym} 1360 200 0 0 {name=p4 lab=dac3}
C {devices/ipin.sym} 1780 200 0 0 {name=p5 lab=dac4}
C {devices/ipin.sym} 2200 200 0 0 {name=p6 lab=dac5}
C {devices/ipin.sym} 3040 200 0 0 {name=p7 lab=swap}
C {devices/iopin.sym} -200 -500 0 0 {name=p8 lab=a}
C {devices/iopin.sym} -200 -300 0 0 {name=p9 lab=b}
C {devices/iopin.sym} -200 -800 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 -800 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=Ma_0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -220 0 0 {name=Mb_0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -40 0 0 {name=C_0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=Mi_0p W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=Mi_0n W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -420 0 0 {name=Ma_1 W=0.42 L=0.15 nf=1 mult=2 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -220 0 0 {name=Mb_1 W=0.42 L=0.15 nf=1 mult=2 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -40 0 0 {name=C_1 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 150 0 0 {name=Mi_1p W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 250 0 0 {name=Mi_1n W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -420 0 0 {name=Ma_2 W=0.42 L=0.15 nf=1 mult=4 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=Mb_2 W=0.42 L=0.15 nf=1 mult=4 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -40 0 0 {name=C_2 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 150 0 0 {name=Mi_2p W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 250 0 0 {name=Mi_2n W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -420 0 0 {name=Ma_3 W=0.42 L=0.15 nf=1 mult=8 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -220 0 0 {name=Mb_3 W=0.42 L=0.15 nf=1 mult=8 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -40 0 0 {name=C_3 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 150 0 0 {name=Mi_3p W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 250 0 0 {name=Mi_3n W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -420 0 0 {name=Ma_4 W=0.42 L=0.15 nf=1 mult=16 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -220 0 0 {name=Mb_4 W=0.42 L=0.15 nf=1 mult=16 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -40 0 0 {name=C_4 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 150 0 0 {name=Mi_4p W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 250 0 0 {name=Mi_4n W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -420 0 0 {name=Ma_5 W=0.42 L=0.15 nf=1 mult=32 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -220 0 0 {name=Mb_5 W=0.42 L=0.15 nf=1 mult=32 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -40 0 0 {name=C_5 model=cap_mim_m3_1 W=2 L=2 MF=32 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 150 0 0 {name=Mi_5p W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=Mi_5n W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -420 0 0 {name=Ma_fix W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -220 0 0 {name=Mb_fix W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -40 0 0 {name=C_fix model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -420 0 0 {name=Ma_trim W=0.42 L=0.15 nf=1 mult=9 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -220 0 0 {name=Mb_trim W=0.42 L=0.15 nf=1 mult=9 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 -40 0 0 {name=C_trim model=cap_mim_m3_1 W=2 L=2 MF=9 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3140 150 0 0 {name=Mi_trimp W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 250 0 0 {name=Mi_trimn W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {generated by tools/monitor_schematic.py, edit the generator and run it again} -200 -900 0 0 0.4 0.4 {}
T {bit b moves 2^b units to a while it is high, else to b; one unit stays on b, and the trim moves with swap} -200 -720 0 0 0.3 0.3 {}
T {units 2x2 um with a switch pair each; the trim of 9 units cancels the slicer's offset} -200 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l2 lab=vdd}
N 220 -450 220 -500 {}
N 380 -250 380 -300 {}
N 220 -390 220 -100 {}
N 220 -100 380 -100 {}
N 380 -190 380 -100 {}
C {devices/lab_wire.sym} 300 -100 0 0 {name=w1 lab=u_0}
N 300 -100 300 -70 {}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l3 lab=vss}
N 100 200 180 200 {}
C {devices/lab_pin.sym} 220 150 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 220 250 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 220 120 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 280 0 1 {name=l7 lab=vss}
N 180 150 180 200 {}
N 180 200 180 250 {}
N 220 180 220 200 {}
N 220 200 220 220 {}
C {devices/lab_wire.sym} 220 200 0 0 {name=w2 lab=db0}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l8 lab=db0}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l9 lab=dac0}
N 140 200 140 100 {}
N 140 100 320 100 {}
N 320 100 320 -220 {}
N 320 -220 340 -220 {}
T {bit 0, 1 unit} 160 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l11 lab=vdd}
N 640 -450 640 -500 {}
N 800 -250 800 -300 {}
N 640 -390 640 -100 {}
N 640 -100 800 -100 {}
N 800 -190 800 -100 {}
C {devices/lab_wire.sym} 720 -100 0 0 {name=w3 lab=u_1}
N 720 -100 720 -70 {}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l12 lab=vss}
N 520 200 600 200 {}
C {devices/lab_pin.sym} 640 150 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 640 250 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 640 120 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 640 280 0 1 {name=l16 lab=vss}
N 600 150 600 200 {}
N 600 200 600 250 {}
N 640 180 640 200 {}
N 640 200 640 220 {}
C {devices/lab_wire.sym} 640 200 0 0 {name=w4 lab=db1}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l17 lab=db1}
C {devices/lab_pin.sym} 760 -220 0 0 {name=l18 lab=dac1}
N 560 200 560 100 {}
N 560 100 740 100 {}
N 740 100 740 -220 {}
N 740 -220 760 -220 {}
T {bit 1, 2 units} 580 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -420 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l20 lab=vdd}
N 1060 -450 1060 -500 {}
N 1220 -250 1220 -300 {}
N 1060 -390 1060 -100 {}
N 1060 -100 1220 -100 {}
N 1220 -190 1220 -100 {}
C {devices/lab_wire.sym} 1140 -100 0 0 {name=w5 lab=u_2}
N 1140 -100 1140 -70 {}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l21 lab=vss}
N 940 200 1020 200 {}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1060 280 0 1 {name=l25 lab=vss}
N 1020 150 1020 200 {}
N 1020 200 1020 250 {}
N 1060 180 1060 200 {}
N 1060 200 1060 220 {}
C {devices/lab_wire.sym} 1060 200 0 0 {name=w6 lab=db2}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l26 lab=db2}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l27 lab=dac2}
N 980 200 980 100 {}
N 980 100 1160 100 {}
N 1160 100 1160 -220 {}
N 1160 -220 1180 -220 {}
T {bit 2, 4 units} 1000 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -420 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1640 -220 0 1 {name=l29 lab=vdd}
N 1480 -450 1480 -500 {}
N 1640 -250 1640 -300 {}
N 1480 -390 1480 -100 {}
N 1480 -100 1640 -100 {}
N 1640 -190 1640 -100 {}
C {devices/lab_wire.sym} 1560 -100 0 0 {name=w7 lab=u_3}
N 1560 -100 1560 -70 {}
C {devices/lab_pin.sym} 1560 -10 0 1 {name=l30 lab=vss}
N 1360 200 1440 200 {}
C {devices/lab_pin.sym} 1480 150 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1480 120 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1480 280 0 1 {name=l34 lab=vss}
N 1440 150 1440 200 {}
N 1440 200 1440 250 {}
N 1480 180 1480 200 {}
N 1480 200 1480 220 {}
C {devices/lab_wire.sym} 1480 200 0 0 {name=w8 lab=db3}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l35 lab=db3}
C {devices/lab_pin.sym} 1600 -220 0 0 {name=l36 lab=dac3}
N 1400 200 1400 100 {}
N 1400 100 1580 100 {}
N 1580 100 1580 -220 {}
N 1580 -220 1600 -220 {}
T {bit 3, 8 units} 1420 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 -420 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2060 -220 0 1 {name=l38 lab=vdd}
N 1900 -450 1900 -500 {}
N 2060 -250 2060 -300 {}
N 1900 -390 1900 -100 {}
N 1900 -100 2060 -100 {}
N 2060 -190 2060 -100 {}
C {devices/lab_wire.sym} 1980 -100 0 0 {name=w9 lab=u_4}
N 1980 -100 1980 -70 {}
C {devices/lab_pin.sym} 1980 -10 0 1 {name=l39 lab=vss}
N 1780 200 1860 200 {}
C {devices/lab_pin.sym} 1900 150 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1900 120 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l43 lab=vss}
N 1860 150 1860 200 {}
N 1860 200 1860 250 {}
N 1900 180 1900 200 {}
N 1900 200 1900 220 {}
C {devices/lab_wire.sym} 1900 200 0 0 {name=w10 lab=db4}
C {devices/lab_pin.sym} 1860 -420 0 0 {name=l44 lab=db4}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l45 lab=dac4}
N 1820 200 1820 100 {}
N 1820 100 2000 100 {}
N 2000 100 2000 -220 {}
N 2000 -220 2020 -220 {}
T {bit 4, 16 units} 1840 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2480 -220 0 1 {name=l47 lab=vdd}
N 2320 -450 2320 -500 {}
N 2480 -250 2480 -300 {}
N 2320 -390 2320 -100 {}
N 2320 -100 2480 -100 {}
N 2480 -190 2480 -100 {}
C {devices/lab_wire.sym} 2400 -100 0 0 {name=w11 lab=u_5}
N 2400 -100 2400 -70 {}
C {devices/lab_pin.sym} 2400 -10 0 1 {name=l48 lab=vss}
N 2200 200 2280 200 {}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2320 250 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2320 280 0 1 {name=l52 lab=vss}
N 2280 150 2280 200 {}
N 2280 200 2280 250 {}
N 2320 180 2320 200 {}
N 2320 200 2320 220 {}
C {devices/lab_wire.sym} 2320 200 0 0 {name=w12 lab=db5}
C {devices/lab_pin.sym} 2280 -420 0 0 {name=l53 lab=db5}
C {devices/lab_pin.sym} 2440 -220 0 0 {name=l54 lab=dac5}
N 2240 200 2240 100 {}
N 2240 100 2420 100 {}
N 2420 100 2420 -220 {}
N 2420 -220 2440 -220 {}
T {bit 5, 32 units} 2260 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2740 -420 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2900 -220 0 1 {name=l56 lab=vdd}
N 2740 -450 2740 -500 {}
N 2900 -250 2900 -300 {}
N 2740 -390 2740 -100 {}
N 2740 -100 2900 -100 {}
N 2900 -190 2900 -100 {}
C {devices/lab_wire.sym} 2820 -100 0 0 {name=w13 lab=u_fix}
N 2820 -100 2820 -70 {}
C {devices/lab_pin.sym} 2820 -10 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2700 -420 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2860 -220 0 0 {name=l59 lab=vss}
T {1 unit, always on b} 2680 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 -420 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l61 lab=vdd}
N 3160 -450 3160 -500 {}
N 3320 -250 3320 -300 {}
N 3160 -390 3160 -100 {}
N 3160 -100 3320 -100 {}
N 3320 -190 3320 -100 {}
C {devices/lab_wire.sym} 3240 -100 0 0 {name=w14 lab=u_trim}
N 3240 -100 3240 -70 {}
C {devices/lab_pin.sym} 3240 -10 0 1 {name=l62 lab=vss}
N 3040 200 3120 200 {}
C {devices/lab_pin.sym} 3160 150 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3160 250 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3160 120 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 3160 280 0 1 {name=l66 lab=vss}
N 3120 150 3120 200 {}
N 3120 200 3120 250 {}
N 3160 180 3160 200 {}
N 3160 200 3160 220 {}
C {devices/lab_wire.sym} 3160 200 0 0 {name=w15 lab=swap_b}
C {devices/lab_pin.sym} 3120 -420 0 0 {name=l67 lab=swap}
C {devices/lab_pin.sym} 3280 -220 0 0 {name=l68 lab=swap_b}
T {trim 9 units: on a while swap is low} 3100 360 0 0 0.2 0.2 {}
T {switches 0.42/0.15 per unit, so every unit carries the same junctions} 200 420 0 0 0.2 0.2 {}
N -200 -500 220 -500 {}
N 220 -500 640 -500 {}
N 640 -500 1060 -500 {}
N 1060 -500 1480 -500 {}
N 1480 -500 1900 -500 {}
N 1900 -500 2320 -500 {}
N 2320 -500 2740 -500 {}
N 2740 -500 3160 -500 {}
N -200 -300 380 -300 {}
N 380 -300 800 -300 {}
N 800 -300 1220 -300 {}
N 1220 -300 1640 -300 {}
N 1640 -300 2060 -300 {}
N 2060 -300 2480 -300 {}
N 2480 -300 2900 -300 {}
N 2900 -300 3320 -300 {}
