v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {core diode, long for output resistance} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=4 L=2 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=ns}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {core, four times M1} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R1 W=1.41 L=36.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=ns}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=vss}
T {sets the current, 1/(mu R^2)} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 lab=vdd}
T {core mirror diode, wide for low vdsat} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l19 lab=vdd}
T {core mirror} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=ipump}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l23 lab=vdd}
T {output, matches M3, 1.5% over 0.3-1.3 V} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M6 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l25 lab=idtc}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l27 lab=vdd}
T {output, matches M3, 1.5% over 0.3-1.3 V} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M7 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l29 lab=imon}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l31 lab=vdd}
T {output, matches M3, 1.5% over 0.3-1.3 V} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M8 W=1 L=8 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 0 {name=l33 lab=kick}
C {devices/lab_pin.sym} -20 280 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=vdd}
T {weak pull-up, about 1 uA (narrower bins fail the ss model check)} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l36 lab=kick}
C {devices/lab_pin.sym} 340 310 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 300 280 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 340 280 0 0 {name=l39 lab=vss}
T {releases the kick once the core runs} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l40 lab=pb}
C {devices/lab_pin.sym} 660 310 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 280 0 0 {name=l42 lab=kick}
C {devices/lab_pin.sym} 660 280 0 0 {name=l43 lab=vss}
T {start-up pull-down} 580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 980 310 0 0 {name=l45 lab=en_b}
C {devices/lab_pin.sym} 940 280 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 980 280 0 0 {name=l47 lab=vdd}
T {enable inverter, minimum length} 900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 280 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l48 lab=en_b}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l51 lab=vss}
T {enable inverter, minimum length} 1220 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l55 lab=vdd}
T {en low: mirrors shut} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 280 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1940 310 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l59 lab=vss}
T {en low: core gate low} 1860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l60 lab=kick}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l63 lab=vss}
T {en low: start-up held off} 2180 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=ipump}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=idtc}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=imon}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
