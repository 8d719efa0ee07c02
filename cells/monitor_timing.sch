v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -200 -360 0 0 {name=p12 lab=ckb}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=start}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=en_b}
C {devices/ipin.sym} -200 1500 0 0 {name=p4 lab=out_a_b}
C {devices/ipin.sym} -200 1700 0 0 {name=p5 lab=out_b_b}
C {devices/opin.sym} 1400 0 0 0 {name=p6 lab=window}
C {devices/opin.sym} 1000 -200 0 0 {name=p7 lab=window_b}
C {devices/opin.sym} 1200 800 0 0 {name=p8 lab=lclk}
C {devices/opin.sym} 1000 1500 0 0 {name=p9 lab=rst_b}
C {devices/opin.sym} 1000 1900 0 0 {name=p13 lab=window_f_b}
C {devices/iopin.sym} -200 -500 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p11 lab=vss}
T {window opens and closes on the first rise of ck after each edge of start; lclk rises one ck period after the window closes,} -200 -640 0 0 0.3 0.3 {}
T {and rst_b falls once the latch has decided (done) while start is high. en low holds the window shut, lclk low and the reset on.} -200 -610 0 0 0.3 0.3 {}
T {window_f_b is window_b taken again on the next fall of clk (ckb), so it changes only while clk is low.} -200 -580 0 0 0.3 0.3 {}
N -200 -300 -100 -300 {lab=ck}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l1 lab=ck}
N -200 -240 -100 -240 {lab=en_b}
C {devices/lab_pin.sym} -100 -240 0 1 {name=l2 lab=en_b}
T {true single-phase flip-flops, 1 um devices: ck is the only clock, 800 MHz} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1p1 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 -60 0 0 {name=M1p2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1n1 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
N -200 0 -20 0 {lab=start}
N -20 -150 -20 0 {lab=start}
N -20 0 -20 60 {lab=start}
N 20 -120 60 -120 {lab=f1_m1}
N 60 -120 60 -90 {lab=f1_m1}
N 60 -30 60 0 {lab=f1_x}
N 20 0 60 0 {lab=f1_x}
N 20 0 20 30 {lab=f1_x}
N 60 0 180 0 {lab=f1_x}
N 180 0 180 60 {lab=f1_x}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1p3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M1n2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M1n3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 220 60 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 180 180 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 220 180 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 210 0 1 {name=l15 lab=vss}
N 220 -30 220 0 {lab=f1_y}
N 220 0 220 30 {lab=f1_y}
N 220 90 220 150 {lab=f1_m2}
N 220 0 380 0 {lab=f1_y}
N 380 -60 380 0 {lab=f1_y}
N 380 0 380 180 {lab=f1_y}
N 380 180 420 180 {lab=f1_y}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M1p4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=M1n4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 180 0 0 {name=M1n5 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 60 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 460 60 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 460 180 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 460 210 0 1 {name=l21 lab=vss}
N 420 -30 420 0 {lab=q1}
N 420 0 460 0 {lab=q1}
N 460 0 460 30 {lab=q1}
N 460 90 460 150 {lab=f1_m3}
N 460 0 600 0 {lab=q1}
N 600 0 780 0 {lab=q1}
C {devices/lab_wire.sym} 600 0 0 0 {name=l136 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=Mwpa W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -60 0 0 {name=Mwpb W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=Mwna W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=Mwnb W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {window_b, 3 um pull-ups and 4 um series pull-downs: it gates both integrators and the DAC, and opens and closes with} 740 260 0 0 0.2 0.2 {}
T {equal delays; at 2 um the window reached the integrator 0.69 ns after a clk rise at ss, later than the 0.56 ns half-period} 740 285 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 60 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 780 180 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 820 180 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 210 0 1 {name=l30 lab=vss}
N 780 -60 780 0 {lab=q1}
N 780 0 780 60 {lab=q1}
N 820 -30 820 0 {lab=window_b}
N 820 0 940 0 {lab=window_b}
N 940 0 940 -30 {lab=window_b}
N 820 0 820 30 {lab=window_b}
N 820 90 820 150 {lab=w_m}
N 940 0 1000 0 {lab=window_b}
N 1000 0 1180 0 {lab=window_b}
N 1000 0 1000 -200 {lab=window_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=Mwip W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=Mwin W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {window, 2/1 um: drives the DAC's four window gates} 1140 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l34 lab=vss}
N 1180 -60 1180 0 {lab=window_b}
N 1180 0 1180 60 {lab=window_b}
N 1220 -30 1220 0 {lab=window}
N 1220 0 1220 30 {lab=window}
N 1220 0 1400 0 {lab=window}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=Menp W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=Menn W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {en for the window gates, minimum} 1140 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l38 lab=vss}
N 1100 400 1180 400 {lab=en_b}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l39 lab=en_b}
N 1180 340 1180 400 {lab=en_b}
N 1180 400 1180 460 {lab=en_b}
N 1220 370 1220 400 {lab=en}
N 1220 400 1220 430 {lab=en}
N 1220 400 1300 400 {lab=en}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l40 lab=en}
N -200 800 -20 800 {lab=window_b}
C {devices/lab_pin.sym} -200 800 0 0 {name=l41 lab=window_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M2p1 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 740 0 0 {name=M2p2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=M2n1 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 740 0 0 {name=l44 lab=ck}
C {devices/lab_pin.sym} 60 740 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 20 860 0 1 {name=l47 lab=vss}
N -20 650 -20 800 {lab=window_b}
N -20 800 -20 860 {lab=window_b}
N 20 680 60 680 {lab=f2_m1}
N 60 680 60 710 {lab=f2_m1}
N 60 770 60 800 {lab=f2_x}
N 20 800 60 800 {lab=f2_x}
N 20 800 20 830 {lab=f2_x}
N 60 800 180 800 {lab=f2_x}
N 180 800 180 860 {lab=f2_x}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=M2p3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=M2n2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M2n3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 220 740 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 740 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 220 860 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 180 980 0 0 {name=l52 lab=ck}
C {devices/lab_pin.sym} 220 980 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l54 lab=vss}
N 220 770 220 800 {lab=f2_y}
N 220 800 220 830 {lab=f2_y}
N 220 890 220 950 {lab=f2_m2}
N 220 800 380 800 {lab=f2_y}
N 380 740 380 800 {lab=f2_y}
N 380 800 380 980 {lab=f2_y}
N 380 980 420 980 {lab=f2_y}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=M2p4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 860 0 0 {name=M2n4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 980 0 0 {name=M2n5 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 710 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 420 740 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 420 860 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 460 860 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 460 980 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l60 lab=vss}
N 420 770 420 800 {lab=q2}
N 420 800 460 800 {lab=q2}
N 460 800 460 830 {lab=q2}
N 460 890 460 950 {lab=f2_m3}
N 460 800 600 800 {lab=q2}
N 600 800 700 800 {lab=q2}
N 700 800 700 650 {lab=q2}
N 700 650 780 650 {lab=q2}
C {devices/lab_wire.sym} 600 800 0 0 {name=l61 lab=q2}
T {q2: the window one ck period late} 500 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=Mlpa W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=Mlpb W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 740 0 0 {name=Mlpc W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 860 0 0 {name=Mlna W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 860 0 0 {name=Mlnb W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 860 0 0 {name=Mlnc W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lclk: high while window, q2 and en_b are all low; 1.5 um pull-ups for the latch's tail and precharge gates} 760 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 530 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 780 560 0 0 {name=l63 lab=window}
C {devices/lab_pin.sym} 820 560 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 820 650 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 740 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 820 740 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 780 860 0 0 {name=l68 lab=window}
C {devices/lab_pin.sym} 820 890 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 820 860 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 900 860 0 0 {name=l71 lab=q2}
C {devices/lab_pin.sym} 940 890 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 940 860 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l74 lab=en_b}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l76 lab=vss}
N 820 590 820 620 {lab=l_m1}
N 820 680 820 710 {lab=l_m2}
N 820 770 820 800 {lab=lclk}
N 820 800 820 830 {lab=lclk}
N 820 800 940 800 {lab=lclk}
N 940 800 940 830 {lab=lclk}
N 940 800 1060 800 {lab=lclk}
N 1060 800 1060 830 {lab=lclk}
N 1060 800 1200 800 {lab=lclk}
N -200 1500 -20 1500 {lab=out_a_b}
N -200 1700 -100 1700 {lab=out_b_b}
C {devices/lab_pin.sym} -100 1700 0 1 {name=l77 lab=out_b_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=Mdpa W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 1440 0 0 {name=Mdpb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mdna W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 1560 0 0 {name=Mdnb W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {done: either latch output has fallen, minimum sizes} -60 1760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l80 lab=out_b_b}
C {devices/lab_pin.sym} 60 1440 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 100 1560 0 0 {name=l84 lab=out_b_b}
C {devices/lab_pin.sym} 140 1590 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 140 1560 0 1 {name=l86 lab=vss}
N -20 1350 -20 1500 {lab=out_a_b}
N -20 1500 -20 1560 {lab=out_a_b}
N 20 1380 60 1380 {lab=d_m}
N 60 1380 60 1410 {lab=d_m}
N 60 1470 60 1500 {lab=notdone}
N 20 1500 60 1500 {lab=notdone}
N 20 1500 20 1530 {lab=notdone}
N 60 1500 140 1500 {lab=notdone}
N 140 1500 140 1530 {lab=notdone}
N 140 1500 280 1500 {lab=notdone}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=Mdip W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=Mdin W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l90 lab=vss}
N 280 1440 280 1500 {lab=notdone}
N 280 1500 280 1560 {lab=notdone}
N 320 1470 320 1500 {lab=done}
N 320 1500 320 1530 {lab=done}
N 320 1500 500 1500 {lab=done}
N 500 1500 500 1650 {lab=done}
N 500 1650 640 1650 {lab=done}
C {devices/lab_wire.sym} 420 1500 0 0 {name=l91 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=Mrpa W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 1350 0 0 {name=Mrpb W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1440 0 0 {name=Mrpc W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 1560 0 0 {name=Mrna W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 1650 0 0 {name=Mrnb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=Mrnc W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rst_b low while start and done are high, or en is low;} 560 1740 0 0 0.2 0.2 {}
T {2/1 um for the two 2 um reset switches} 560 1765 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l93 lab=start}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 700 1350 0 0 {name=l96 lab=done}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l98 lab=en_b}
C {devices/lab_pin.sym} 680 1440 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 640 1560 0 0 {name=l100 lab=start}
C {devices/lab_pin.sym} 680 1560 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 680 1650 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 680 1680 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l104 lab=en_b}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l106 lab=vss}
N 620 1380 620 1400 {lab=r_m}
N 620 1400 680 1400 {lab=r_m}
N 680 1400 740 1400 {lab=r_m}
N 740 1400 740 1380 {lab=r_m}
N 680 1400 680 1410 {lab=r_m}
N 680 1470 680 1500 {lab=rst_b}
N 680 1500 680 1530 {lab=rst_b}
N 680 1500 820 1500 {lab=rst_b}
N 820 1500 820 1530 {lab=rst_b}
N 820 1500 1000 1500 {lab=rst_b}
N 680 1590 680 1620 {lab=r_n}
N -200 2100 -20 2100 {lab=window_b}
C {devices/lab_pin.sym} -200 2100 0 0 {name=l107 lab=window_b}
T {falling-edge flip-flop: the window for the integrator that takes clk's high phase, so its gate never cuts a pulse} -60 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1950 0 0 {name=M3p1 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 2040 0 0 {name=M3p2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=M3n1 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l110 lab=ckb}
C {devices/lab_pin.sym} 60 2040 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l113 lab=vss}
N -20 1950 -20 2100 {lab=window_b}
N -20 2100 -20 2160 {lab=window_b}
N 20 1980 60 1980 {lab=f3_m1}
N 60 1980 60 2010 {lab=f3_m1}
N 60 2070 60 2100 {lab=f3_x}
N 20 2100 60 2100 {lab=f3_x}
N 20 2100 20 2130 {lab=f3_x}
N 60 2100 180 2100 {lab=f3_x}
N 180 2100 180 2160 {lab=f3_x}
C {sky130_fd_pr/pfet_01v8.sym} 200 2040 0 0 {name=M3p3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=M3n2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=M3n3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2010 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 220 2040 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 180 2040 0 0 {name=l116 lab=ckb}
C {devices/lab_pin.sym} 220 2160 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l118 lab=ckb}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l120 lab=vss}
N 220 2070 220 2100 {lab=f3_y}
N 220 2100 220 2130 {lab=f3_y}
N 220 2190 220 2250 {lab=f3_m2}
N 220 2100 380 2100 {lab=f3_y}
N 380 2040 380 2100 {lab=f3_y}
N 380 2100 380 2280 {lab=f3_y}
N 380 2280 420 2280 {lab=f3_y}
C {sky130_fd_pr/pfet_01v8.sym} 400 2040 0 0 {name=M3p4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 2160 0 0 {name=M3n4 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 2280 0 0 {name=M3n5 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2010 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 420 2040 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l123 lab=ckb}
C {devices/lab_pin.sym} 460 2160 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 460 2280 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 460 2310 0 1 {name=l126 lab=vss}
N 420 2070 420 2100 {lab=q3}
N 420 2100 460 2100 {lab=q3}
N 460 2100 460 2130 {lab=q3}
N 460 2190 460 2250 {lab=f3_m3}
N 460 2100 600 2100 {lab=q3}
N 600 2100 780 2100 {lab=q3}
C {devices/lab_wire.sym} 600 2100 0 0 {name=l137 lab=q3}
C {sky130_fd_pr/pfet_01v8.sym} 800 2040 0 0 {name=Mfpa W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 2040 0 0 {name=Mfpb W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 2160 0 0 {name=Mfna W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 2280 0 0 {name=Mfnb W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {window_f_b, as window_b: it must reach its integrator within the half-period after a clk fall} 740 2360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2010 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 820 2040 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 900 2040 0 0 {name=l129 lab=en}
C {devices/lab_pin.sym} 940 2010 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 940 2040 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 820 2160 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 780 2280 0 0 {name=l133 lab=en}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 820 2310 0 1 {name=l135 lab=vss}
N 780 2040 780 2100 {lab=q3}
N 780 2100 780 2160 {lab=q3}
N 820 2070 820 2100 {lab=window_f_b}
N 820 2100 940 2100 {lab=window_f_b}
N 940 2100 940 2070 {lab=window_f_b}
N 820 2100 820 2130 {lab=window_f_b}
N 820 2190 820 2250 {lab=wf_m}
N 940 2100 1000 2100 {lab=window_f_b}
N 1000 2100 1000 1900 {lab=window_f_b}
