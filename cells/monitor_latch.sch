v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 300 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} 1100 300 0 0 {name=p2 lab=in_b}
C {devices/ipin.sym} -200 500 0 0 {name=p3 lab=lclk}
C {devices/opin.sym} -300 0 0 0 {name=p4 lab=out_a_b}
C {devices/opin.sym} 1300 -100 0 0 {name=p5 lab=out_b_b}
C {devices/opin.sym} 1800 -300 0 0 {name=p6 lab=cmp}
C {devices/iopin.sym} -200 -500 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p8 lab=vss}
T {StrongARM latch: lclk high evaluates. in_b above in_a pulls out_b low, and cmp goes high and holds} -200 -580 0 0 0.3 0.3 {}
N -200 500 -100 500 {lab=lclk}
C {devices/lab_pin.sym} -100 500 0 1 {name=l1 lab=lclk}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mtail W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 1/0.15: regenerates in about 100 ps} 560 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 400 0 0 {name=l2 lab=lclk}
C {devices/lab_pin.sym} 520 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mina W=2 L=0.3 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 1 {name=Minb W=2 L=0.3 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair 2/0.3: its offset cancels in the swapped reading, and the longer} 300 460 0 0 0.2 0.2 {}
T {channel keeps it integrating before the cross-coupled pairs regenerate} 300 485 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 300 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 720 300 0 0 {name=l6 lab=vss}
N -200 300 280 300 {lab=in_a}
N 760 300 1100 300 {lab=in_b}
N 320 330 320 340 {lab=tl}
N 320 340 520 340 {lab=tl}
N 520 340 720 340 {lab=tl}
N 720 340 720 330 {lab=tl}
N 520 340 520 370 {lab=tl}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mcna W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 150 0 1 {name=Mcnb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mcpa W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 1 {name=Mcpb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled pairs 1/0.15} 440 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 150 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 lab=vdd}
N 320 180 320 225 {lab=x_a}
N 320 225 320 270 {lab=x_a}
N 720 180 720 225 {lab=x_b}
N 720 225 720 270 {lab=x_b}
N 320 30 320 75 {lab=out_a}
N 320 75 320 120 {lab=out_a}
N 320 75 760 75 {lab=out_a}
N 760 0 760 75 {lab=out_a}
N 760 75 760 150 {lab=out_a}
N 720 30 720 100 {lab=out_b}
N 720 100 720 120 {lab=out_b}
N 720 100 280 100 {lab=out_b}
N 280 0 280 100 {lab=out_b}
N 280 100 280 150 {lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mpoa W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 1 {name=Mpob W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=Mpxa W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 250 0 1 {name=Mpxb W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge 0.5/0.15 on outputs and on the pair's drains,} 0 -150 0 0 0.2 0.2 {}
T {so no memory of the last decision reaches the next} 0 -125 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 0 0 0 {name=l13 lab=lclk}
C {devices/lab_pin.sym} 960 0 0 1 {name=l14 lab=lclk}
C {devices/lab_pin.sym} 80 250 0 0 {name=l15 lab=lclk}
C {devices/lab_pin.sym} 960 250 0 1 {name=l16 lab=lclk}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 120 220 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 920 220 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 920 250 0 0 {name=l24 lab=vdd}
N 120 30 120 75 {lab=out_a}
N 120 75 320 75 {lab=out_a}
N 920 30 920 100 {lab=out_b}
N 720 100 920 100 {lab=out_b}
N 120 280 200 280 {lab=x_a}
N 200 280 200 225 {lab=x_a}
N 200 225 320 225 {lab=x_a}
N 920 280 840 280 {lab=x_b}
N 840 280 840 225 {lab=x_b}
N 840 225 720 225 {lab=x_b}
C {sky130_fd_pr/pfet_01v8.sym} -150 -60 0 1 {name=Miap W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 60 0 1 {name=Mian W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -60 0 0 {name=Mibp W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 60 0 0 {name=Mibn W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one equal inverter on each output, so both} -300 150 0 0 0.2 0.2 {}
T {outputs carry the same load whatever the last decision} -300 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -170 -90 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -170 -60 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -170 90 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -170 60 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1170 -90 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1170 -60 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1170 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1170 60 0 1 {name=l32 lab=vss}
N -130 -60 -130 60 {lab=out_a}
N -130 60 -130 75 {lab=out_a}
N -130 75 120 75 {lab=out_a}
N -170 -30 -170 0 {lab=out_a_b}
N -170 0 -170 30 {lab=out_a_b}
N -170 0 -300 0 {lab=out_a_b}
N 1130 -60 1130 60 {lab=out_b}
N 1130 60 1130 100 {lab=out_b}
N 920 100 1130 100 {lab=out_b}
N 1170 -30 1170 0 {lab=out_b_b}
N 1170 0 1170 30 {lab=out_b_b}
N 1170 0 1300 0 {lab=out_b_b}
N 1300 0 1300 -100 {lab=out_b_b}
N 1300 0 1300 300 {lab=out_b_b}
N 1300 300 1480 300 {lab=out_b_b}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=Mqpa W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -360 0 0 {name=Mqpb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=Mqna W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -240 0 0 {name=Mqnb W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR latch, minimum: holds cmp while lclk precharges} 1440 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l35 lab=cmp_b}
C {devices/lab_pin.sym} 1560 -360 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1600 -240 0 0 {name=l39 lab=cmp_b}
C {devices/lab_pin.sym} 1640 -210 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1640 -240 0 1 {name=l41 lab=vss}
N 1400 -300 1480 -300 {lab=out_a_b}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l42 lab=out_a_b}
N 1480 -450 1480 -300 {lab=out_a_b}
N 1480 -300 1480 -240 {lab=out_a_b}
N 1520 -420 1560 -420 {lab=cmp_m}
N 1560 -420 1560 -390 {lab=cmp_m}
N 1560 -330 1560 -300 {lab=cmp}
N 1520 -300 1560 -300 {lab=cmp}
N 1520 -300 1520 -270 {lab=cmp}
N 1560 -300 1640 -300 {lab=cmp}
N 1640 -300 1640 -270 {lab=cmp}
N 1640 -300 1800 -300 {lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=Mrpa W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 240 0 0 {name=Mrpb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=Mrna W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 360 0 0 {name=Mrnb W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l45 lab=cmp}
C {devices/lab_pin.sym} 1560 240 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1600 360 0 0 {name=l49 lab=cmp}
C {devices/lab_pin.sym} 1640 390 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l51 lab=vss}
N 1480 150 1480 300 {lab=out_b_b}
N 1480 300 1480 360 {lab=out_b_b}
N 1520 180 1560 180 {lab=cmp_bm}
N 1560 180 1560 210 {lab=cmp_bm}
N 1560 270 1560 300 {lab=cmp_b}
N 1520 300 1560 300 {lab=cmp_b}
N 1520 300 1520 330 {lab=cmp_b}
N 1560 300 1640 300 {lab=cmp_b}
N 1640 300 1640 330 {lab=cmp_b}
N 1640 300 1800 300 {lab=cmp_b}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l52 lab=cmp_b}
