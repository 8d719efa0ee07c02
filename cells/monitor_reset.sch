v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=start}
C {devices/ipin.sym} -200 400 0 0 {name=p2 lab=en}
C {devices/opin.sym} 2440 -300 0 1 {name=p3 lab=window_b}
C {devices/opin.sym} 2440 600 0 1 {name=p4 lab=lclk}
C {devices/opin.sym} 2440 1000 0 1 {name=p5 lab=rst_b}
C {devices/iopin.sym} -200 -600 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -600 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=Menp W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Menn W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -170 0 0 {name=Mnapb W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=Mnapa W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=Mnana W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=Mnanb W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -170 0 0 {name=Mnbpb W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -50 0 0 {name=Mnbpa W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 50 0 0 {name=Mnbna W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 50 0 0 {name=Mnbnb W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -50 0 0 {name=Mda0p W=0.84 L=1 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 50 0 0 {name=Mda0n W=0.42 L=1 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=Mda1p W=0.84 L=1 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=Mda1n W=0.42 L=1 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -50 0 0 {name=Mda2p W=0.84 L=1 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 50 0 0 {name=Mda2n W=0.42 L=1 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -50 0 0 {name=Mda3p W=0.84 L=1 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 50 0 0 {name=Mda3n W=0.42 L=1 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -50 0 0 {name=Mdb0p W=0.84 L=0.5 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 50 0 0 {name=Mdb0n W=0.42 L=0.5 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -50 0 0 {name=Mdw0p W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29 / 1.5'" nrs="'0.29 / 1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 50 0 0 {name=Mdw0n W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=Mdc0p W=0.84 L=0.5 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=Mdc0n W=0.42 L=0.5 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -50 0 0 {name=Mdc1p W=0.84 L=0.5 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 50 0 0 {name=Mdc1n W=0.42 L=0.5 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -50 0 0 {name=Mdd0p W=0.84 L=1 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 50 0 0 {name=Mdd0n W=0.42 L=1 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -50 0 0 {name=Mdd1p W=0.84 L=1 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 50 0 0 {name=Mdd1n W=0.42 L=1 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=Mlpa W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 550 0 0 {name=Mlpb W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=Mlna W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 770 0 0 {name=Mlnb W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 550 0 0 {name=Mlip W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 650 0 0 {name=Mlin W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=Mrpa W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 950 0 0 {name=Mrpb W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=Mrna W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1170 0 0 {name=Mrnb W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {generated by tools/monitor_schematic.py, edit the generator and run it again} -200 -700 0 0 0.4 0.4 {}
T {start high, or en low, resets; the window closes before lclk fires the latch, and the reset follows the latch} -200 -560 0 0 0.3 0.3 {}
T {both window edges take the same path, so the window lasts as long as start stays low, within 50 ps} -200 -520 0 0 0.3 0.3 {}
N -200 400 -20 400 {}
C {devices/lab_pin.sym} 20 350 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l4 lab=vss}
N -20 350 -20 400 {}
N -20 400 -20 450 {}
N 20 380 20 400 {}
N 20 400 20 420 {}
C {devices/lab_wire.sym} 20 400 0 0 {name=w1 lab=en_b}
N -200 0 80 0 {}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 120 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 50 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 120 80 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 80 0 1 {name=l11 lab=vss}
N 80 -50 80 0 {}
N 80 0 80 50 {}
N 120 -20 120 0 {}
N 120 0 120 20 {}
N 120 0 220 0 {}
N 220 20 220 0 {}
N 120 -140 120 -80 {}
C {devices/lab_wire.sym} 120 -80 0 0 {name=w2 lab=namid}
N 40 -170 80 -170 {}
N 40 -170 40 110 {}
N 40 110 160 110 {}
N 160 110 180 50 {}
C {devices/lab_wire.sym} 220 0 0 0 {name=w3 lab=y1}
C {devices/lab_pin.sym} 40 -170 0 0 {name=l12 lab=en_b}
N 220 0 360 0 {}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 400 50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 50 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 400 80 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 500 80 0 1 {name=l19 lab=vss}
N 360 -50 360 0 {}
N 360 0 360 50 {}
N 400 -20 400 0 {}
N 400 0 400 20 {}
N 400 0 500 0 {}
N 500 20 500 0 {}
N 400 -140 400 -80 {}
C {devices/lab_wire.sym} 400 -80 0 0 {name=w4 lab=nbmid}
N 320 -170 360 -170 {}
N 320 -170 320 110 {}
N 320 110 440 110 {}
N 440 110 460 50 {}
C {devices/lab_wire.sym} 500 0 0 0 {name=w5 lab=a0}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l20 lab=vss}
T {a0: start, or high while en is low; the second NOR matches the first} 60 140 0 0 0.2 0.2 {}
N 500 0 620 0 {}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 660 50 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 660 80 0 1 {name=l24 lab=vss}
N 620 -50 620 0 {}
N 620 0 620 50 {}
N 660 -20 660 0 {}
N 660 0 660 20 {}
C {devices/lab_wire.sym} 660 0 0 0 {name=w6 lab=mda_0}
N 660 0 780 0 {}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 50 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 80 0 1 {name=l28 lab=vss}
N 780 -50 780 0 {}
N 780 0 780 50 {}
N 820 -20 820 0 {}
N 820 0 820 20 {}
C {devices/lab_wire.sym} 820 0 0 0 {name=w7 lab=mda_1}
N 820 0 940 0 {}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 980 50 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 980 80 0 1 {name=l32 lab=vss}
N 940 -50 940 0 {}
N 940 0 940 50 {}
N 980 -20 980 0 {}
N 980 0 980 20 {}
C {devices/lab_wire.sym} 980 0 0 0 {name=w8 lab=mda_2}
N 980 0 1100 0 {}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1140 80 0 1 {name=l36 lab=vss}
N 1100 -50 1100 0 {}
N 1100 0 1100 50 {}
N 1140 -20 1140 0 {}
N 1140 0 1140 20 {}
C {devices/lab_wire.sym} 1140 0 0 0 {name=w9 lab=a0d}
T {a0d: the reset lets go once it has taken up the kick of the DAC switches} 640 120 0 0 0.2 0.2 {}
N 1140 0 1260 0 {}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l40 lab=vss}
N 1260 -50 1260 0 {}
N 1260 0 1260 50 {}
N 1300 -20 1300 0 {}
N 1300 0 1300 20 {}
C {devices/lab_wire.sym} 1300 0 0 0 {name=w10 lab=w1}
T {the window opens after the reset has let go} 1280 120 0 0 0.2 0.2 {}
N 1300 0 1420 0 {}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1460 80 0 1 {name=l44 lab=vss}
N 1420 -50 1420 0 {}
N 1420 0 1420 50 {}
N 1460 -20 1460 0 {}
N 1460 0 1460 20 {}
C {devices/lab_wire.sym} 1460 0 0 0 {name=w11 lab=window_b}
T {window driver 0.84/1.5: weak pull-up sets equal opening and closing delays} 1440 120 0 0 0.2 0.2 {}
N 1460 0 1580 0 {}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l48 lab=vss}
N 1580 -50 1580 0 {}
N 1580 0 1580 50 {}
N 1620 -20 1620 0 {}
N 1620 0 1620 20 {}
C {devices/lab_wire.sym} 1620 0 0 0 {name=w12 lab=mdc_0}
N 1620 0 1740 0 {}
C {devices/lab_pin.sym} 1780 -50 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1780 -80 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l52 lab=vss}
N 1740 -50 1740 0 {}
N 1740 0 1740 50 {}
N 1780 -20 1780 0 {}
N 1780 0 1780 20 {}
C {devices/lab_wire.sym} 1780 0 0 0 {name=w13 lab=a2}
T {a2: lclk rises after the window has closed} 1600 120 0 0 0.2 0.2 {}
N 1780 0 1900 0 {}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1940 50 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1940 -80 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1940 80 0 1 {name=l56 lab=vss}
N 1900 -50 1900 0 {}
N 1900 0 1900 50 {}
N 1940 -20 1940 0 {}
N 1940 0 1940 20 {}
C {devices/lab_wire.sym} 1940 0 0 0 {name=w14 lab=mdd_0}
N 1940 0 2060 0 {}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2100 80 0 1 {name=l60 lab=vss}
N 2060 -50 2060 0 {}
N 2060 0 2060 50 {}
N 2100 -20 2100 0 {}
N 2100 0 2100 20 {}
C {devices/lab_wire.sym} 2100 0 0 0 {name=w15 lab=a3}
T {a3: the reset follows the latch's decision} 1920 120 0 0 0.2 0.2 {}
N 2100 0 2240 0 {}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l61 lab=a3}
N 1500 0 1500 -300 {}
N 1500 -300 2440 -300 {}
T {delay inverters of one size follow each other, so their rise and fall delays cancel in pairs} -200 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 600 0 0 {name=l62 lab=a0}
N 460 600 580 600 {}
C {devices/lab_pin.sym} 620 550 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 720 550 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 620 650 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 770 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 720 520 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l69 lab=vss}
N 580 550 580 600 {}
N 580 600 580 650 {}
N 620 580 620 600 {}
N 620 600 620 620 {}
N 620 600 720 600 {}
N 720 580 720 600 {}
N 620 680 620 740 {}
C {devices/lab_wire.sym} 620 680 0 0 {name=w16 lab=lmid}
N 540 770 580 770 {}
N 540 770 540 490 {}
N 540 490 660 490 {}
N 660 490 680 550 {}
C {devices/lab_wire.sym} 720 600 0 0 {name=w17 lab=lclk_b}
C {devices/lab_pin.sym} 540 770 0 0 {name=l70 lab=a2}
N 720 600 840 600 {}
C {devices/lab_pin.sym} 880 550 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 880 650 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 880 520 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 880 680 0 1 {name=l74 lab=vss}
N 840 550 840 600 {}
N 840 600 840 650 {}
N 880 580 880 600 {}
N 880 600 880 620 {}
C {devices/lab_wire.sym} 880 600 0 0 {name=w18 lab=lclk}
N 880 600 2440 600 {}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l75 lab=a0d}
N 460 1000 580 1000 {}
C {devices/lab_pin.sym} 620 950 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 720 950 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 920 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 720 920 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l82 lab=vss}
N 580 950 580 1000 {}
N 580 1000 580 1050 {}
N 620 980 620 1000 {}
N 620 1000 620 1020 {}
N 620 1000 720 1000 {}
N 720 980 720 1000 {}
N 620 1080 620 1140 {}
C {devices/lab_wire.sym} 620 1080 0 0 {name=w19 lab=rmid}
N 540 1170 580 1170 {}
N 540 1170 540 890 {}
N 540 890 660 890 {}
N 660 890 680 950 {}
C {devices/lab_wire.sym} 720 1000 0 0 {name=w20 lab=rst_b}
T {drives both reset switches, so the reset lets go before the window opens} 560 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l83 lab=a3}
N 720 1000 2440 1000 {}
