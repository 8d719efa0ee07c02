v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {14k, wide for matching and noise} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C1 model=cap_mim_m3_1 W=29.43 L=29.43 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
T {35 pF, twenty 1.75 pF units} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C2 model=cap_mim_m3_1 W=29.43 L=29.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 lab=vss}
T {1.75 pF, one unit, C1/20} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l8 lab=top}
C {devices/lab_pin.sym} 960 30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=vss}
T {upper half of the mid-window divider} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 lab=bottom}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l13 lab=vss}
T {lower half, equal to R2} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=preset_b}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l17 lab=vdd}
T {divider on only during preset} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l18 lab=bottom}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=preset}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l21 lab=vss}
T {divider on only during preset} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l23 lab=mid}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l24 lab=preset}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l25 lab=vss}
T {transmission gate, small for leakage} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 20 310 0 0 {name=l27 lab=vctrl}
C {devices/lab_pin.sym} -20 280 0 0 {name=l28 lab=preset_b}
C {devices/lab_pin.sym} 20 280 0 0 {name=l29 lab=vdd}
T {transmission gate, small for leakage} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 280 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 340 310 0 0 {name=l31 lab=preset_b}
C {devices/lab_pin.sym} 300 280 0 0 {name=l32 lab=preset}
C {devices/lab_pin.sym} 340 280 0 0 {name=l33 lab=vdd}
T {preset inverter} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l34 lab=preset_b}
C {devices/lab_pin.sym} 660 310 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 280 0 0 {name=l36 lab=preset}
C {devices/lab_pin.sym} 660 280 0 0 {name=l37 lab=vss}
T {preset inverter} 580 330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=preset}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
