v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 600 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -200 400 0 0 {name=p2 lab=in_b}
C {devices/ipin.sym} -200 800 0 0 {name=p3 lab=lclk}
C {devices/opin.sym} 1400 300 0 1 {name=p4 lab=cmp}
C {devices/iopin.sym} -200 -800 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -800 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Minb W=2 L=0.3 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mina W=2 L=0.3 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 350 800 0 0 {name=Mtail W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mcnp W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mcnn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mcpp W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mcpn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 -250 0 0 {name=Mpre_outp W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 150 -250 0 0 {name=Mpre_xp W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 -250 0 0 {name=Mpre_xn W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 850 -250 0 0 {name=Mpre_outn W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=Monp W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=Monn W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=Mopp W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=Mopn W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 130 0 0 {name=Msr1pb W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=Msr1pa W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=Msr1na W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=Msr1nb W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -270 0 0 {name=Msr2pb W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=Msr2pa W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=Msr2na W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=Msr2nb W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {generated by tools/monitor_schematic.py, edit the generator and run it again} -200 -900 0 0 0.4 0.4 {}
T {StrongARM latch: cmp is set high when in_b is above in_a; the output latch holds it while lclk is low} -200 -720 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 220 400 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l2 lab=vss}
N -200 400 180 400 {}
N -200 600 460 600 {}
N 460 600 460 400 {}
N 460 400 480 400 {}
T {input pair 2/0.3} -100 460 0 0 0.2 0.2 {}
N 220 430 220 480 {}
N 220 480 520 480 {}
N 520 480 520 430 {}
C {devices/lab_wire.sym} 370 480 0 0 {name=w1 lab=tail}
C {devices/lab_pin.sym} 370 800 0 1 {name=l3 lab=vss}
N 370 480 370 770 {}
N -200 800 330 800 {}
C {devices/lab_pin.sym} 370 830 0 1 {name=l4 lab=vss}
T {tail 0.5/0.15: slow enough to integrate the inputs before it regenerates} 400 820 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 200 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
N 220 230 220 370 {}
C {devices/lab_wire.sym} 220 370 0 0 {name=w2 lab=xp}
N 520 230 520 370 {}
C {devices/lab_wire.sym} 520 370 0 0 {name=w3 lab=xn}
N 220 30 220 170 {}
N 520 30 520 170 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l10 lab=vdd}
N 180 0 180 100 {}
N 180 100 180 200 {}
N 480 0 480 100 {}
N 480 100 480 200 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l12 lab=outp}
C {devices/lab_wire.sym} 220 100 0 0 {name=w4 lab=outp}
C {devices/lab_wire.sym} 520 100 0 0 {name=w5 lab=outn}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l16 lab=lclk}
C {devices/lab_pin.sym} 170 -250 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 170 -280 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 170 -220 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 130 -250 0 0 {name=l20 lab=lclk}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 670 -220 0 0 {name=l23 lab=xn}
C {devices/lab_pin.sym} 630 -250 0 0 {name=l24 lab=lclk}
C {devices/lab_pin.sym} 870 -250 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 870 -280 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 870 -220 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 830 -250 0 0 {name=l28 lab=lclk}
T {precharge 0.5/0.15 on the outputs and the pair's drains} -100 -330 0 0 0.2 0.2 {}
N 520 100 700 100 {}
N 700 100 700 300 {}
N 700 300 880 300 {}
C {devices/lab_pin.sym} 920 250 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 920 350 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 380 0 1 {name=l32 lab=vss}
N 880 250 880 300 {}
N 880 300 880 350 {}
N 920 280 920 300 {}
N 920 300 920 320 {}
C {devices/lab_wire.sym} 920 300 0 0 {name=w6 lab=setn}
N 220 100 260 100 {}
N 260 100 260 -100 {}
N 260 -100 880 -100 {}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l36 lab=vss}
N 880 -150 880 -100 {}
N 880 -100 880 -50 {}
N 920 -120 920 -100 {}
N 920 -100 920 -80 {}
C {devices/lab_wire.sym} 920 -100 0 0 {name=w7 lab=setp}
T {equal loads on outp and outn} 850 -230 0 0 0.2 0.2 {}
N 920 300 1080 300 {}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l43 lab=vss}
N 1080 250 1080 300 {}
N 1080 300 1080 350 {}
N 1120 280 1120 300 {}
N 1120 300 1120 320 {}
N 1120 300 1220 300 {}
N 1220 320 1220 300 {}
N 1120 160 1120 220 {}
C {devices/lab_wire.sym} 1120 220 0 0 {name=w8 lab=s1mid}
N 1040 130 1080 130 {}
N 1040 130 1040 410 {}
N 1040 410 1160 410 {}
N 1160 410 1180 350 {}
C {devices/lab_wire.sym} 1220 300 0 0 {name=w9 lab=cmp}
N 920 -100 1080 -100 {}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l50 lab=vss}
N 1080 -150 1080 -100 {}
N 1080 -100 1080 -50 {}
N 1120 -120 1120 -100 {}
N 1120 -100 1120 -80 {}
N 1120 -100 1220 -100 {}
N 1220 -80 1220 -100 {}
N 1120 -240 1120 -180 {}
C {devices/lab_wire.sym} 1120 -180 0 0 {name=w10 lab=s2mid}
N 1040 -270 1080 -270 {}
N 1040 -270 1040 10 {}
N 1040 10 1160 10 {}
N 1160 10 1180 -50 {}
C {devices/lab_wire.sym} 1220 -100 0 0 {name=w11 lab=qb}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l51 lab=qb}
C {devices/lab_pin.sym} 1040 -270 0 0 {name=l52 lab=cmp}
N 1220 300 1400 300 {}
N 1220 -100 1300 -100 {}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l53 lab=qb}
