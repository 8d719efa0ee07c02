v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPA W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 lab=x_b}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=ph}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
T {input inverter} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l5 lab=x_b}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l6 lab=ph}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l8 lab=vss}
T {input inverter} 500 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l10 lab=ph_b}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l12 lab=vdd}
T {input inverter} 760 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l14 lab=ph_b}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l16 lab=vss}
T {input inverter} 1020 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MPX W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l18 lab=x_b}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l20 lab=vdd}
T {cross coupling, a third of the input inverter} 240 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -140 0 0 {name=MNX W=0.75 L=0.15 nf=1 mult=1 ad="'0.75*0.29'" as="'0.75*0.29'" pd="'2*(0.75+0.29)'" ps="'2*(0.75+0.29)'" nrd="'0.29/0.75'" nrs="'0.29/0.75'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l22 lab=x_b}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l24 lab=vss}
T {cross coupling} 500 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -140 0 0 {name=MPY W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l25 lab=x_b}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l28 lab=vdd}
T {cross coupling} 760 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -140 0 0 {name=MNY W=0.75 L=0.15 nf=1 mult=1 ad="'0.75*0.29'" as="'0.75*0.29'" pd="'2*(0.75+0.29)'" ps="'2*(0.75+0.29)'" nrd="'0.29/0.75'" nrs="'0.29/0.75'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l29 lab=x_b}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=l32 lab=vss}
T {cross coupling} 1020 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MP1 W=5 L=0.15 nf=1 mult=1 ad="'5*0.29'" as="'5*0.29'" pd="'2*(5+0.29)'" ps="'2*(5+0.29)'" nrd="'0.29/5'" nrs="'0.29/5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 180 120 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 220 90 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 120 0 0 {name=l36 lab=vdd}
T {buffer} 240 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MN1 W=2.5 L=0.15 nf=1 mult=1 ad="'2.5*0.29'" as="'2.5*0.29'" pd="'2*(2.5+0.29)'" ps="'2*(2.5+0.29)'" nrd="'0.29/2.5'" nrs="'0.29/2.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 90 0 0 {name=l37 lab=y}
C {devices/lab_pin.sym} 440 120 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 480 150 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 480 120 0 0 {name=l40 lab=vss}
T {buffer} 500 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MP1D W=5 L=0.15 nf=1 mult=1 ad="'5*0.29'" as="'5*0.29'" pd="'2*(5+0.29)'" ps="'2*(5+0.29)'" nrd="'0.29/5'" nrs="'0.29/5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 150 0 0 {name=l41 lab=y_b}
C {devices/lab_pin.sym} 700 120 0 0 {name=l42 lab=x_b}
C {devices/lab_pin.sym} 740 90 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 740 120 0 0 {name=l44 lab=vdd}
T {dummy buffer, keeps x and x_b equally loaded} 760 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=MN1D W=2.5 L=0.15 nf=1 mult=1 ad="'2.5*0.29'" as="'2.5*0.29'" pd="'2*(2.5+0.29)'" ps="'2*(2.5+0.29)'" nrd="'0.29/2.5'" nrs="'0.29/2.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l45 lab=y_b}
C {devices/lab_pin.sym} 960 120 0 0 {name=l46 lab=x_b}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l48 lab=vss}
T {dummy buffer} 1020 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MP2 W=16 L=0.15 nf=1 mult=1 ad="'16*0.29'" as="'16*0.29'" pd="'2*(16+0.29)'" ps="'2*(16+0.29)'" nrd="'0.29/16'" nrs="'0.29/16'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l49 lab=clk_out}
C {devices/lab_pin.sym} 180 380 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 220 350 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 380 0 0 {name=l52 lab=vdd}
T {driver for about 130 fF} 240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 380 0 0 {name=MN2 W=8 L=0.15 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l53 lab=clk_out}
C {devices/lab_pin.sym} 440 380 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 480 410 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 480 380 0 0 {name=l56 lab=vss}
T {driver for about 130 fF} 500 420 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=ph}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=ph_b}
C {devices/opin.sym} -200 -320 0 0 {name=p3 lab=clk_out}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
