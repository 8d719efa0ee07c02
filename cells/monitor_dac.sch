v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=dac0}
C {devices/ipin.sym} 180 0 0 0 {name=p2 lab=dac1}
C {devices/ipin.sym} 480 0 0 0 {name=p3 lab=dac2}
C {devices/ipin.sym} 780 0 0 0 {name=p4 lab=dac3}
C {devices/ipin.sym} 1080 0 0 0 {name=p5 lab=dac4}
C {devices/ipin.sym} 1380 0 0 0 {name=p6 lab=dac5}
C {devices/ipin.sym} -200 -700 0 0 {name=p7 lab=window}
C {devices/ipin.sym} -200 -640 0 0 {name=p8 lab=window_b}
C {devices/ipin.sym} -200 220 0 0 {name=p9 lab=ng}
C {devices/opin.sym} 2600 -400 0 0 {name=p10 lab=node_a}
C {devices/opin.sym} 2200 -300 0 0 {name=p11 lab=node_b}
C {devices/iopin.sym} -200 -820 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -780 0 0 {name=p13 lab=vss}
T {bit b steers 2^b units of the integrators' mirror onto dac_out or into vdd, so no source ever leaves saturation;} -200 -920 0 0 0.3 0.3 {}
T {dac_out, which also carries 32 units that are always on, feeds node_b over the window and vdd outside it. 64 fixed units feed node_a over the same window,} -200 -890 0 0 0.3 0.3 {}
T {so code k balances at 34 % + 0.5 % x k.} -200 -860 0 0 0.3 0.3 {}
N -200 -700 -100 -700 {lab=window}
C {devices/lab_pin.sym} -100 -700 0 1 {name=l1 lab=window}
N -200 -640 -100 -640 {lab=window_b}
C {devices/lab_pin.sym} -100 -640 0 1 {name=l2 lab=window_b}
T {sources: units of 0.5/2 um, the integrators' own: 100 nA each, 1 % of a source} 0 260 0 0 0.2 0.2 {}
T {switch and dump of bit b 0.42 x 2^b / 0.15: each carries its units at the same drop, so every unit sits at the same drain voltage} 0 285 0 0 0.2 0.2 {}
T {(one 0.42 um switch for every bit left the MSB's units 2.6 % short of the LSB's at tt and 3.1 % at ss)} 0 310 0 0 0.2 0.2 {}
T {inverters 0.84/0.42, twice that for bit 4 and four times for bit 5, whose dumps are wide: all static during a comparison} 0 335 0 0 0.2 0.2 {}
N -120 0 -70 0 {lab=dac0}
N -70 0 -20 0 {lab=dac0}
N -70 0 -70 -350 {lab=dac0}
N -70 -350 40 -350 {lab=dac0}
N 40 -410 40 -350 {lab=dac0}
N 40 -350 40 -290 {lab=dac0}
C {sky130_fd_pr/pfet_01v8.sym} 60 -410 0 0 {name=Mip0 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 -290 0 0 {name=Min0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -440 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 80 -410 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 80 -290 0 1 {name=l13 lab=vss}
N 80 -380 80 -350 {lab=dac0_b}
N 80 -350 80 -320 {lab=dac0_b}
N 80 -350 160 -350 {lab=dac0_b}
N 160 -350 160 -60 {lab=dac0_b}
N 160 -60 60 -60 {lab=dac0_b}
N 60 -60 60 0 {lab=dac0_b}
N 60 0 80 0 {lab=dac0_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msw0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mdd0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Msrc0 W=0.5 L=2 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l18 lab=vss}
N 20 -30 20 -100 {lab=dac_out}
N 20 30 20 80 {lab=d0}
N 20 80 20 120 {lab=d0}
N 120 30 120 80 {lab=d0}
N 120 80 20 80 {lab=d0}
N -20 150 -20 220 {lab=ng}
N 180 0 230 0 {lab=dac1}
N 230 0 280 0 {lab=dac1}
N 230 0 230 -350 {lab=dac1}
N 230 -350 340 -350 {lab=dac1}
N 340 -410 340 -350 {lab=dac1}
N 340 -350 340 -290 {lab=dac1}
C {sky130_fd_pr/pfet_01v8.sym} 360 -410 0 0 {name=Mip1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -290 0 0 {name=Min1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 380 -410 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l23 lab=vss}
N 380 -380 380 -350 {lab=dac1_b}
N 380 -350 380 -320 {lab=dac1_b}
N 380 -350 460 -350 {lab=dac1_b}
N 460 -350 460 -60 {lab=dac1_b}
N 460 -60 360 -60 {lab=dac1_b}
N 360 -60 360 0 {lab=dac1_b}
N 360 0 380 0 {lab=dac1_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msw1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mdd1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Msrc1 W=0.5 L=2 nf=1 mult=2 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 320 150 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l28 lab=vss}
N 320 -30 320 -100 {lab=dac_out}
N 320 30 320 80 {lab=d1}
N 320 80 320 120 {lab=d1}
N 420 30 420 80 {lab=d1}
N 420 80 320 80 {lab=d1}
N 280 150 280 220 {lab=ng}
N 480 0 530 0 {lab=dac2}
N 530 0 580 0 {lab=dac2}
N 530 0 530 -350 {lab=dac2}
N 530 -350 640 -350 {lab=dac2}
N 640 -410 640 -350 {lab=dac2}
N 640 -350 640 -290 {lab=dac2}
C {sky130_fd_pr/pfet_01v8.sym} 660 -410 0 0 {name=Mip2 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 -290 0 0 {name=Min2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -440 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 680 -410 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 680 -260 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 680 -290 0 1 {name=l33 lab=vss}
N 680 -380 680 -350 {lab=dac2_b}
N 680 -350 680 -320 {lab=dac2_b}
N 680 -350 760 -350 {lab=dac2_b}
N 760 -350 760 -60 {lab=dac2_b}
N 760 -60 660 -60 {lab=dac2_b}
N 660 -60 660 0 {lab=dac2_b}
N 660 0 680 0 {lab=dac2_b}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msw2 W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mdd2 W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Msrc2 W=0.5 L=2 nf=1 mult=4 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 620 150 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 620 180 0 1 {name=l38 lab=vss}
N 620 -30 620 -100 {lab=dac_out}
N 620 30 620 80 {lab=d2}
N 620 80 620 120 {lab=d2}
N 720 30 720 80 {lab=d2}
N 720 80 620 80 {lab=d2}
N 580 150 580 220 {lab=ng}
N 780 0 830 0 {lab=dac3}
N 830 0 880 0 {lab=dac3}
N 830 0 830 -350 {lab=dac3}
N 830 -350 940 -350 {lab=dac3}
N 940 -410 940 -350 {lab=dac3}
N 940 -350 940 -290 {lab=dac3}
C {sky130_fd_pr/pfet_01v8.sym} 960 -410 0 0 {name=Mip3 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -290 0 0 {name=Min3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -260 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 980 -290 0 1 {name=l43 lab=vss}
N 980 -380 980 -350 {lab=dac3_b}
N 980 -350 980 -320 {lab=dac3_b}
N 980 -350 1060 -350 {lab=dac3_b}
N 1060 -350 1060 -60 {lab=dac3_b}
N 1060 -60 960 -60 {lab=dac3_b}
N 960 -60 960 0 {lab=dac3_b}
N 960 0 980 0 {lab=dac3_b}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Msw3 W=3.36 L=0.15 nf=1 mult=1 ad="'3.36*0.29'" as="'3.36*0.29'" pd="'2*(3.36+0.29)'" ps="'2*(3.36+0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mdd3 W=3.36 L=0.15 nf=1 mult=1 ad="'3.36*0.29'" as="'3.36*0.29'" pd="'2*(3.36+0.29)'" ps="'2*(3.36+0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Msrc3 W=0.5 L=2 nf=1 mult=8 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 920 150 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 180 0 1 {name=l48 lab=vss}
N 920 -30 920 -100 {lab=dac_out}
N 920 30 920 80 {lab=d3}
N 920 80 920 120 {lab=d3}
N 1020 30 1020 80 {lab=d3}
N 1020 80 920 80 {lab=d3}
N 880 150 880 220 {lab=ng}
N 1080 0 1130 0 {lab=dac4}
N 1130 0 1180 0 {lab=dac4}
N 1130 0 1130 -350 {lab=dac4}
N 1130 -350 1240 -350 {lab=dac4}
N 1240 -410 1240 -350 {lab=dac4}
N 1240 -350 1240 -290 {lab=dac4}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -410 0 0 {name=Mip4 W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -290 0 0 {name=Min4 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -440 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1280 -410 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1280 -290 0 1 {name=l53 lab=vss}
N 1280 -380 1280 -350 {lab=dac4_b}
N 1280 -350 1280 -320 {lab=dac4_b}
N 1280 -350 1360 -350 {lab=dac4_b}
N 1360 -350 1360 -60 {lab=dac4_b}
N 1360 -60 1260 -60 {lab=dac4_b}
N 1260 -60 1260 0 {lab=dac4_b}
N 1260 0 1280 0 {lab=dac4_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Msw4 W=6.72 L=0.15 nf=1 mult=1 ad="'6.72*0.29'" as="'6.72*0.29'" pd="'2*(6.72+0.29)'" ps="'2*(6.72+0.29)'" nrd="'0.29 / 6.72'" nrs="'0.29 / 6.72'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mdd4 W=6.72 L=0.15 nf=1 mult=1 ad="'6.72*0.29'" as="'6.72*0.29'" pd="'2*(6.72+0.29)'" ps="'2*(6.72+0.29)'" nrd="'0.29 / 6.72'" nrs="'0.29 / 6.72'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Msrc4 W=0.5 L=2 nf=1 mult=16 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l58 lab=vss}
N 1220 -30 1220 -100 {lab=dac_out}
N 1220 30 1220 80 {lab=d4}
N 1220 80 1220 120 {lab=d4}
N 1320 30 1320 80 {lab=d4}
N 1320 80 1220 80 {lab=d4}
N 1180 150 1180 220 {lab=ng}
N 1380 0 1430 0 {lab=dac5}
N 1430 0 1480 0 {lab=dac5}
N 1430 0 1430 -350 {lab=dac5}
N 1430 -350 1540 -350 {lab=dac5}
N 1540 -410 1540 -350 {lab=dac5}
N 1540 -350 1540 -290 {lab=dac5}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -410 0 0 {name=Mip5 W=3.36 L=0.15 nf=1 mult=1 ad="'3.36*0.29'" as="'3.36*0.29'" pd="'2*(3.36+0.29)'" ps="'2*(3.36+0.29)'" nrd="'0.29 / 3.36'" nrs="'0.29 / 3.36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -290 0 0 {name=Min5 W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1580 -260 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1580 -290 0 1 {name=l63 lab=vss}
N 1580 -380 1580 -350 {lab=dac5_b}
N 1580 -350 1580 -320 {lab=dac5_b}
N 1580 -350 1660 -350 {lab=dac5_b}
N 1660 -350 1660 -60 {lab=dac5_b}
N 1660 -60 1560 -60 {lab=dac5_b}
N 1560 -60 1560 0 {lab=dac5_b}
N 1560 0 1580 0 {lab=dac5_b}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Msw5 W=13.44 L=0.15 nf=1 mult=1 ad="'13.44*0.29'" as="'13.44*0.29'" pd="'2*(13.44+0.29)'" ps="'2*(13.44+0.29)'" nrd="'0.29 / 13.44'" nrs="'0.29 / 13.44'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mdd5 W=13.44 L=0.15 nf=1 mult=1 ad="'13.44*0.29'" as="'13.44*0.29'" pd="'2*(13.44+0.29)'" ps="'2*(13.44+0.29)'" nrd="'0.29 / 13.44'" nrs="'0.29 / 13.44'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Msrc5 W=0.5 L=2 nf=1 mult=32 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l68 lab=vss}
N 1520 -30 1520 -100 {lab=dac_out}
N 1520 30 1520 80 {lab=d5}
N 1520 80 1520 120 {lab=d5}
N 1620 30 1620 80 {lab=d5}
N 1620 80 1520 80 {lab=d5}
N 1480 150 1480 220 {lab=ng}
N -200 220 -20 220 {lab=ng}
N -20 220 280 220 {lab=ng}
N 280 220 580 220 {lab=ng}
N 580 220 880 220 {lab=ng}
N 880 220 1180 220 {lab=ng}
N 1180 220 1480 220 {lab=ng}
N 1480 220 1680 220 {lab=ng}
N 1680 220 2280 220 {lab=ng}
N 1680 0 1680 220 {lab=ng}
N 2280 220 2280 150 {lab=ng}
N 20 -100 320 -100 {lab=dac_out}
N 320 -100 620 -100 {lab=dac_out}
N 620 -100 920 -100 {lab=dac_out}
N 920 -100 1220 -100 {lab=dac_out}
N 1220 -100 1520 -100 {lab=dac_out}
N 1520 -100 1720 -100 {lab=dac_out}
N 1720 -100 1820 -100 {lab=dac_out}
N 1720 -30 1720 -100 {lab=dac_out}
N 1820 -100 2020 -100 {lab=dac_out}
N 1820 -100 1820 -170 {lab=dac_out}
N 2020 -100 2020 -170 {lab=dac_out}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=Mwin W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=Mwd W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {window pair 4/0.15: followers at the same gate voltage, so dac_out holds its level,} 1740 -30 0 0 0.2 0.2 {}
T {and wide enough that the DAC's units see about the sources' own drain voltage} 1740 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l70 lab=window}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l72 lab=window_b}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l74 lab=vdd}
N 1820 -230 1820 -300 {lab=node_b}
N 1820 -300 2200 -300 {lab=node_b}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=Mfwin W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=Mfwd W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mbleed W=0.5 L=2 nf=1 mult=32 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 units always on dac_out: its followers stay fast, so a bit switched at the} 1560 330 0 0 0.2 0.2 {}
T {reference edge has settled before the window opens; 32 more fixed units on node_a match them} 1560 355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=Mfix W=0.5 L=2 nf=1 mult=64 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed 64 units with the same window pair} 2260 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l75 lab=window}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l77 lab=window_b}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l81 lab=vss}
N 2320 30 2320 80 {lab=fix}
N 2320 80 2520 80 {lab=fix}
N 2520 80 2520 30 {lab=fix}
N 2320 80 2320 120 {lab=fix}
N 2320 -30 2320 -400 {lab=node_a}
N 2320 -400 2600 -400 {lab=node_a}
