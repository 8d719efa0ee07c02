v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 600 0 0 {name=p2 lab=en_b}
C {devices/opin.sym} 200 -200 0 0 {name=p3 lab=clk_n}
C {devices/opin.sym} 500 -200 0 0 {name=p4 lab=clk_p}
C {devices/opin.sym} 560 400 0 0 {name=p5 lab=ck}
C {devices/opin.sym} 860 800 0 0 {name=p8 lab=ckb}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=vss}
T {clk_n and clk_p carry equal loads, so both phases reach the crossbar with the same edges} -200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Msp W=3.5 L=0.15 nf=1 mult=1 ad="'3.5*0.29'" as="'3.5*0.29'" pd="'2*(3.5+0.29)'" ps="'2*(3.5+0.29)'" nrd="'0.29 / 3.5'" nrs="'0.29 / 3.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Msn W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slicer 3.5/1.5: its weaker pull-up lifts the reading at every corner,} -200 -320 0 0 0.2 0.2 {}
T {about 0.55 % at ss and 0.4 % at ff against 3.75/1.5, which} -200 -295 0 0 0.2 0.2 {}
T {leaves ss and ff about equally far from the duty} -200 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
N -200 0 -20 0 {lab=clk}
N -20 -60 -20 0 {lab=clk}
N -20 0 -20 60 {lab=clk}
N 20 -30 20 0 {lab=clk_n}
N 20 0 20 30 {lab=clk_n}
N 20 0 200 0 {lab=clk_n}
N 200 0 200 -200 {lab=clk_n}
N 200 0 280 0 {lab=clk_n}
N 200 0 200 400 {lab=clk_n}
N 200 400 280 400 {lab=clk_n}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=Mip W=3.75 L=0.15 nf=1 mult=1 ad="'3.75*0.29'" as="'3.75*0.29'" pd="'2*(3.75+0.29)'" ps="'2*(3.75+0.29)'" nrd="'0.29 / 3.75'" nrs="'0.29 / 3.75'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=Min W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter 3.75/1.5: the split's second half, sized with} 260 150 0 0 0.2 0.2 {}
T {the dummy so clk_n and clk_p carry equal loads} 260 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l8 lab=vss}
N 280 -60 280 0 {lab=clk_n}
N 280 0 280 60 {lab=clk_n}
N 320 -30 320 0 {lab=clk_p}
N 320 0 320 30 {lab=clk_p}
N 320 0 500 0 {lab=clk_p}
N 500 0 500 -200 {lab=clk_p}
N 500 0 580 0 {lab=clk_p}
N 500 0 500 800 {lab=clk_p}
N 500 800 580 800 {lab=clk_p}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mdp W=3.75 L=0.15 nf=1 mult=1 ad="'3.75*0.29'" as="'3.75*0.29'" pd="'2*(3.75+0.29)'" ps="'2*(3.75+0.29)'" nrd="'0.29 / 3.75'" nrs="'0.29 / 3.75'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=Mdn W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy load on clk_p, equal to the inverter on clk_n} 560 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 90 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l12 lab=vss}
N 580 -60 580 0 {lab=clk_p}
N 580 0 580 60 {lab=clk_p}
N 620 -30 620 0 {lab=dummy_inv}
N 620 0 620 30 {lab=dummy_inv}
C {devices/lab_wire.sym} 620 0 0 0 {name=l13 lab=dummy_inv}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=Mkpa W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 340 0 0 {name=Mkpb W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=Mkna W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=Mknb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ck, clk while en is high, 3/1 um: the window flip-flop must switch and its window pass} 260 540 0 0 0.2 0.2 {}
T {the crossbar within the half-period after a clk rise (0.56 ns at 45 %), 0.53 ns at ss; 1/0.5 took 0.69} 260 565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 220 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 250 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 360 340 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 320 340 0 0 {name=l17 lab=en_b}
C {devices/lab_pin.sym} 320 490 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 460 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 400 460 0 0 {name=l20 lab=en_b}
C {devices/lab_pin.sym} 440 490 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 440 460 0 1 {name=l22 lab=vss}
N 280 250 280 400 {lab=clk_n}
N 280 400 280 460 {lab=clk_n}
N 320 280 360 280 {lab=ck_m}
N 360 280 360 310 {lab=ck_m}
N 360 370 360 400 {lab=ck}
N 320 400 360 400 {lab=ck}
N 320 400 320 430 {lab=ck}
N 360 400 440 400 {lab=ck}
N 440 400 440 430 {lab=ck}
N 440 400 560 400 {lab=ck}
N -200 600 0 600 {lab=en_b}
C {devices/lab_pin.sym} 0 600 0 1 {name=l23 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=Mepa W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 740 0 0 {name=Mepb W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=Mena W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 860 0 0 {name=Menb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ckb, clk low while en is high: the falling-edge flip-flop, equal to the ck gate, and to keep clk_p's load equal to clk_n's} 560 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 620 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 650 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 660 740 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 620 740 0 0 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 620 890 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 860 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 700 860 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 740 890 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 740 860 0 1 {name=l32 lab=vss}
N 580 650 580 800 {lab=clk_p}
N 580 800 580 860 {lab=clk_p}
N 620 680 660 680 {lab=ckb_m}
N 660 680 660 710 {lab=ckb_m}
N 660 770 660 800 {lab=ckb}
N 620 800 660 800 {lab=ckb}
N 620 800 620 830 {lab=ckb}
N 660 800 740 800 {lab=ckb}
N 740 800 740 830 {lab=ckb}
N 740 800 860 800 {lab=ckb}
