v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=MC W=10 L=0.5 nf=1 mult=4 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l1 lab=vq}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=vctrl}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l3 lab=sc}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 lab=vss}
T {lvt so it conducts at the bottom of the window, w/l=80} 240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 460 -400 0 0 {name=RC W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -430 0 0 {name=l5 lab=sc}
C {devices/lab_pin.sym} 460 -370 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l7 lab=vss}
T {degeneration, about 63k, sets the control current} 500 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 -400 0 0 {name=RF W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l8 lab=vq}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l10 lab=vss}
T {fixed current, about 35k, rf/rc sets kvco/f} 760 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -400 0 0 {name=MQ W=1 L=0.5 nf=1 mult=8 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l11 lab=vq}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l12 lab=vq}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l14 lab=vdd}
T {reference diode, 8 units, lvt keeps vq near 1.1 v so mc stays saturated} 1020 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -400 0 0 {name=ML W=1 L=0.5 nf=1 mult=16 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -370 0 0 {name=l15 lab=vn}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l16 lab=vq}
C {devices/lab_pin.sym} 1260 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l18 lab=vdd}
T {fixed leg, 16 units} 1280 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=ML0 W=1 L=0.5 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l19 lab=y0}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l20 lab=vq}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l22 lab=vdd}
T {band leg, 1 unit} 1540 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MW0 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l23 lab=vn}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l24 lab=bandb0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l25 lab=y0}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l26 lab=vdd}
T {leg switch, on while its band bit is high} 240 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -140 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l27 lab=bandb0}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l28 lab=band0}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l30 lab=vss}
T {band inverter} 500 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -140 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l31 lab=bandb0}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l32 lab=band0}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l34 lab=vdd}
T {band inverter} 760 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -140 0 0 {name=ML1 W=1 L=0.5 nf=1 mult=2 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l35 lab=y1}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l36 lab=vq}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=l38 lab=vdd}
T {band leg, 2 units} 1020 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -140 0 0 {name=MW1 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 0 {name=l39 lab=vn}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l40 lab=bandb1}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l41 lab=y1}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l42 lab=vdd}
T {leg switch, on while its band bit is high} 1280 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -140 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l43 lab=bandb1}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=l44 lab=band1}
C {devices/lab_pin.sym} 1520 -110 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l46 lab=vss}
T {band inverter} 1540 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l47 lab=bandb1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l48 lab=band1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 120 0 0 {name=l50 lab=vdd}
T {band inverter} 240 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 120 0 0 {name=ML2 W=1 L=0.5 nf=1 mult=4 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 150 0 0 {name=l51 lab=y2}
C {devices/lab_pin.sym} 440 120 0 0 {name=l52 lab=vq}
C {devices/lab_pin.sym} 480 90 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 480 120 0 0 {name=l54 lab=vdd}
T {band leg, 4 units} 500 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MW2 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 150 0 0 {name=l55 lab=vn}
C {devices/lab_pin.sym} 700 120 0 0 {name=l56 lab=bandb2}
C {devices/lab_pin.sym} 740 90 0 0 {name=l57 lab=y2}
C {devices/lab_pin.sym} 740 120 0 0 {name=l58 lab=vdd}
T {leg switch, on while its band bit is high} 760 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 120 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l59 lab=bandb2}
C {devices/lab_pin.sym} 960 120 0 0 {name=l60 lab=band2}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l62 lab=vss}
T {band inverter} 1020 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 120 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 150 0 0 {name=l63 lab=bandb2}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l64 lab=band2}
C {devices/lab_pin.sym} 1260 90 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l66 lab=vdd}
T {band inverter} 1280 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 120 0 0 {name=ML3 W=1 L=0.5 nf=1 mult=8 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l67 lab=y3}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l68 lab=vq}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l70 lab=vdd}
T {band leg, 8 units} 1540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MW3 W=8 L=0.15 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l71 lab=vn}
C {devices/lab_pin.sym} 180 380 0 0 {name=l72 lab=bandb3}
C {devices/lab_pin.sym} 220 350 0 0 {name=l73 lab=y3}
C {devices/lab_pin.sym} 220 380 0 0 {name=l74 lab=vdd}
T {leg switch, on while its band bit is high} 240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 380 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 350 0 0 {name=l75 lab=bandb3}
C {devices/lab_pin.sym} 440 380 0 0 {name=l76 lab=band3}
C {devices/lab_pin.sym} 480 410 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 480 380 0 0 {name=l78 lab=vss}
T {band inverter} 500 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 380 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l79 lab=bandb3}
C {devices/lab_pin.sym} 700 380 0 0 {name=l80 lab=band3}
C {devices/lab_pin.sym} 740 350 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 740 380 0 0 {name=l82 lab=vdd}
T {band inverter} 760 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 380 0 0 {name=MDN W=8.7 L=0.3 nf=1 mult=1 ad="'8.7*0.29'" as="'8.7*0.29'" pd="'2*(8.7+0.29)'" ps="'2*(8.7+0.29)'" nrd="'0.29/8.7'" nrs="'0.29/8.7'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l83 lab=vn}
C {devices/lab_pin.sym} 960 380 0 0 {name=l84 lab=vn}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l86 lab=vss}
T {diode, 1/2.3 of the starving nmos} 1020 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 380 0 0 {name=MMP W=8.7 L=0.3 nf=1 mult=1 ad="'8.7*0.29'" as="'8.7*0.29'" pd="'2*(8.7+0.29)'" ps="'2*(8.7+0.29)'" nrd="'0.29/8.7'" nrs="'0.29/8.7'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 350 0 0 {name=l87 lab=vp}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l88 lab=vn}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l90 lab=vss}
T {copies the diode current to the pmos diode} 1280 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 380 0 0 {name=MDP W=17.4 L=0.3 nf=1 mult=1 ad="'17.4*0.29'" as="'17.4*0.29'" pd="'2*(17.4+0.29)'" ps="'2*(17.4+0.29)'" nrd="'0.29/17.4'" nrs="'0.29/17.4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l91 lab=vp}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l92 lab=vp}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l94 lab=vdd}
T {diode, 1/2.3 of the starving pmos} 1540 420 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=band3}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=vn}
C {devices/opin.sym} -200 -160 0 0 {name=p7 lab=vp}
C {devices/opin.sym} -200 -120 0 0 {name=p8 lab=bandb0}
C {devices/opin.sym} -200 -80 0 0 {name=p9 lab=bandb1}
C {devices/opin.sym} -200 -40 0 0 {name=p10 lab=bandb2}
C {devices/opin.sym} -200 0 0 0 {name=p11 lab=bandb3}
C {devices/iopin.sym} -200 40 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p13 lab=vss}
