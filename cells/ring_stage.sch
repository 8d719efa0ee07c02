v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -330 320 -400 {lab=vdd}
N 320 -270 320 -210 {lab=spa}
N 320 -150 320 -80 {lab=out}
N 320 50 320 110 {lab=sna}
N 320 170 320 210 {lab=rna}
N 320 270 320 360 {lab=vss}
N 280 -180 240 -180 {lab=in}
N 240 -180 240 -80 {lab=in}
N 240 20 280 20 {lab=in}
N 140 -80 240 -80 {lab=in}
N 600 -330 600 -400 {lab=vdd}
N 600 -270 600 -210 {lab=cpa}
N 600 -150 600 -80 {lab=out}
N 600 50 600 110 {lab=cna}
N 600 170 600 210 {lab=rca}
N 600 270 600 360 {lab=vss}
N 640 -180 680 -180 {lab=out_b}
N 680 -180 680 -80 {lab=out_b}
N 680 20 640 20 {lab=out_b}
N 320 -80 460 -80 {lab=out}
N 1320 -330 1320 -400 {lab=vdd}
N 1320 -270 1320 -210 {lab=spb}
N 1320 -150 1320 -80 {lab=out_b}
N 1320 50 1320 110 {lab=snb}
N 1320 170 1320 210 {lab=rnb}
N 1320 270 1320 360 {lab=vss}
N 1280 -180 1240 -180 {lab=in_b}
N 1240 -180 1240 -80 {lab=in_b}
N 1240 20 1280 20 {lab=in_b}
N 1140 -80 1240 -80 {lab=in_b}
N 1600 -330 1600 -400 {lab=vdd}
N 1600 -270 1600 -210 {lab=cpb}
N 1600 -150 1600 -80 {lab=out_b}
N 1600 50 1600 110 {lab=cnb}
N 1600 170 1600 210 {lab=rcb}
N 1600 270 1600 360 {lab=vss}
N 1640 -180 1680 -180 {lab=out}
N 1680 -180 1680 -80 {lab=out}
N 1680 20 1640 20 {lab=out}
N 1320 -80 1460 -80 {lab=out_b}
N 100 -400 320 -400 {lab=vdd}
N 100 360 320 360 {lab=vss}
N 320 -80 320 -10 {lab=out}
N 240 -80 240 20 {lab=in}
N 600 -80 600 -10 {lab=out}
N 680 -80 680 20 {lab=out_b}
N 460 -80 600 -80 {lab=out}
N 1320 -80 1320 -10 {lab=out_b}
N 1240 -80 1240 20 {lab=in_b}
N 1600 -80 1600 -10 {lab=out_b}
N 1680 -80 1680 20 {lab=out}
N 1460 -80 1600 -80 {lab=out_b}
N 320 -400 600 -400 {lab=vdd}
N 320 360 600 360 {lab=vss}
N 600 -400 1320 -400 {lab=vdd}
N 600 360 1320 360 {lab=vss}
N 1320 -400 1600 -400 {lab=vdd}
N 1320 360 1600 360 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPSa W=10 L=0.3 nf=1 mult=4 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 0 0 {name=MPIa W=6 L=0.35 nf=1 mult=1 ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'" nrd="'0.29/6'" nrs="'0.29/6'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 20 0 0 {name=MNIa W=6 L=0.15 nf=1 mult=1 ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'" nrd="'0.29/6'" nrs="'0.29/6'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MNSa W=10 L=0.3 nf=1 mult=2 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 240 0 0 {name=RNa W=1.41 L=3.48 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 1 {name=MPCSa W=14 L=0.3 nf=1 mult=1 ad="'14*0.29'" as="'14*0.29'" pd="'2*(14+0.29)'" ps="'2*(14+0.29)'" nrd="'0.29/14'" nrs="'0.29/14'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -180 0 1 {name=MPCa W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 20 0 1 {name=MNCa W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 1 {name=MNCSa W=7 L=0.3 nf=1 mult=1 ad="'7*0.29'" as="'7*0.29'" pd="'2*(7+0.29)'" ps="'2*(7+0.29)'" nrd="'0.29/7'" nrs="'0.29/7'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 240 0 0 {name=RNCa W=1.41 L=3.48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPSb W=10 L=0.3 nf=1 mult=4 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -180 0 0 {name=MPIb W=6 L=0.35 nf=1 mult=1 ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'" nrd="'0.29/6'" nrs="'0.29/6'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 20 0 0 {name=MNIb W=6 L=0.15 nf=1 mult=1 ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'" nrd="'0.29/6'" nrs="'0.29/6'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=MNSb W=10 L=0.3 nf=1 mult=2 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1320 240 0 0 {name=RNb W=1.41 L=3.48 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -300 0 1 {name=MPCSb W=14 L=0.3 nf=1 mult=1 ad="'14*0.29'" as="'14*0.29'" pd="'2*(14+0.29)'" ps="'2*(14+0.29)'" nrd="'0.29/14'" nrs="'0.29/14'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -180 0 1 {name=MPCb W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 20 0 1 {name=MNCb W=1.5 L=0.15 nf=1 mult=1 ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 140 0 1 {name=MNCSb W=7 L=0.3 nf=1 mult=1 ad="'7*0.29'" as="'7*0.29'" pd="'2*(7+0.29)'" ps="'2*(7+0.29)'" nrd="'0.29/7'" nrs="'0.29/7'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=RNCb W=1.41 L=3.48 model=res_high_po spiceprefix=X mult=1}
C {devices/ipin.sym} 140 -80 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 1140 -80 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} 460 -80 0 0 {name=p3 lab=out}
C {devices/opin.sym} 1460 -80 0 0 {name=p4 lab=out_b}
C {devices/ipin.sym} 100 140 0 0 {name=p5 lab=vn}
C {devices/ipin.sym} 100 -300 0 0 {name=p6 lab=vp}
C {devices/iopin.sym} 100 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 100 360 0 0 {name=p8 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 20 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 140 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 300 240 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} 280 140 0 0 {name=l15 lab=vn}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l16 lab=out_b}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 600 20 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 600 140 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l22 lab=vp}
C {devices/lab_pin.sym} 640 140 0 1 {name=l23 lab=vn}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l29 lab=vp}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l30 lab=vn}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1600 -180 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1600 140 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l37 lab=vp}
C {devices/lab_pin.sym} 1640 140 0 1 {name=l38 lab=vn}
T {starving, 0.7 of the vp diode's current} 340 -350 0 0 0.2 0.2 {}
T {lvt switch, turns on early enough at -40 c} 340 -230 0 0 0.2 0.2 {}
T {lvt switch} 340 -10 0 0 0.2 0.2 {}
T {starving, 0.42 of the vn diode's current, l=0.3 for flicker} 340 100 0 0 0.2 0.2 {}
T {0.16 v divides the flicker of vn and of this device} 340 300 0 0 0.2 0.2 {}
T {coupling leg, 0.35 of the main leg in width} 660 -350 0 0 0.2 0.2 {}
T {cross coupling, weak, holds the halves in antiphase} 700 -230 0 0 0.2 0.2 {}
T {one unit of 1.08k} 660 250 0 0 0.2 0.2 {}
T {starving, 0.7 of the vp diode's current} 1340 -350 0 0 0.2 0.2 {}
T {lvt switch, turns on early enough at -40 c} 1340 -230 0 0 0.2 0.2 {}
T {lvt switch} 1340 -10 0 0 0.2 0.2 {}
T {starving, 0.42 of the vn diode's current, l=0.3 for flicker} 1340 100 0 0 0.2 0.2 {}
T {0.16 v divides the flicker of vn and of this device} 1340 300 0 0 0.2 0.2 {}
T {coupling leg, 0.35 of the main leg in width} 1660 -350 0 0 0.2 0.2 {}
T {cross coupling, weak, holds the halves in antiphase} 1700 -230 0 0 0.2 0.2 {}
T {one unit of 1.08k} 1660 250 0 0 0.2 0.2 {}
