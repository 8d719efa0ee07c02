v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ns0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input diode through its cascode, 4 units for 10 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*4/2*0.29'" as="'int((2+2)/2)*4/2*0.29'" pd="'2*int((2+1)/2)*(4/2+0.29)'" ps="'2*int((2+2)/2)*(4/2+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=ns0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=vcn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {keeps M1 at the sink's drain voltage} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=4 L=2 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=ns1}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {10 uA into the source reference} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=4 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*4/2*0.29'" as="'int((2+2)/2)*4/2*0.29'" pd="'2*int((2+1)/2)*(4/2+0.29)'" ps="'2*int((2+2)/2)*(4/2+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 lab=ns1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=vcn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {cascode, matches the sink} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 W=12 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*12/2*0.29'" as="'int((2+2)/2)*12/2*0.29'" pd="'2*int((2+1)/2)*(12/2+0.29)'" ps="'2*int((2+2)/2)*(12/2+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=ps1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=vcp}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {cascode, keeps M6 at the source's drain voltage} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M6 W=12 L=2 nf=1 mult=4 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l22 lab=ps1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=pbias}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {source reference, 4 units for 10 uA} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M7 W=4 L=2 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=prough}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {feeds the cascode and tail bias} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M8 W=12 L=2 nf=1 mult=4 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l30 lab=prough}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l31 lab=prough}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {diode, independent of vcn so the bias cannot stall} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M9 W=12 L=2 nf=1 mult=1 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} -20 280 0 0 {name=l35 lab=prough}
C {devices/lab_pin.sym} 20 280 0 0 {name=l36 lab=vdd}
T {one unit into the vcn diode} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l37 lab=vcn}
C {devices/lab_pin.sym} 340 310 0 0 {name=l38 lab=yn}
C {devices/lab_pin.sym} 300 280 0 0 {name=l39 lab=vcn}
C {devices/lab_pin.sym} 340 280 0 0 {name=l40 lab=vss}
T {cascode replica at the sink's current density} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 280 0 0 {name=R1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 250 0 0 {name=l41 lab=yn}
C {devices/lab_pin.sym} 640 310 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 280 0 0 {name=l43 lab=vss}
T {sets the sink mirror drains near 0.2 V} 580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=M11 W=4 L=2 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l44 lab=vcp}
C {devices/lab_pin.sym} 980 310 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 940 280 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 980 280 0 0 {name=l47 lab=vss}
T {one unit out of the vcp diode} 900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 280 0 0 {name=M12 W=3 L=0.5 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l48 lab=yp}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l49 lab=vcp}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l51 lab=vdd}
T {cascode replica at the source's current density} 1220 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 280 0 0 {name=R2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1600 310 0 0 {name=l53 lab=yp}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l54 lab=vss}
T {sets the source mirror drains near vdd - 0.2 V} 1540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 280 0 0 {name=M13 W=4 L=2 nf=1 mult=10 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l55 lab=nm0}
C {devices/lab_pin.sym} 1940 310 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l58 lab=vss}
T {25 uA, always on} 1860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 0 {name=M14 W=10 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*10/2*0.29'" as="'int((2+2)/2)*10/2*0.29'" pd="'2*int((2+1)/2)*(10/2+0.29)'" ps="'2*int((2+2)/2)*(10/2+0.29)'" nrd="'0.29 / 10'" nrs="'0.29 / 10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l60 lab=nm0}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l61 lab=vcn}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l62 lab=vss}
T {cascode, own segment for equal density} 2180 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M15 W=4 L=2 nf=1 mult=5 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l63 lab=nm1}
C {devices/lab_pin.sym} 20 590 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} -20 560 0 0 {name=l65 lab=ng0}
C {devices/lab_pin.sym} 20 560 0 0 {name=l66 lab=vss}
T {12.5 uA, icp0} -60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 560 0 0 {name=M16 W=5 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*5/2*0.29'" as="'int((2+2)/2)*5/2*0.29'" pd="'2*int((2+1)/2)*(5/2+0.29)'" ps="'2*int((2+2)/2)*(5/2+0.29)'" nrd="'0.29 / 5'" nrs="'0.29 / 5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 530 0 0 {name=l67 lab=sn}
C {devices/lab_pin.sym} 340 590 0 0 {name=l68 lab=nm1}
C {devices/lab_pin.sym} 300 560 0 0 {name=l69 lab=vcn}
C {devices/lab_pin.sym} 340 560 0 0 {name=l70 lab=vss}
T {cascode, own segment for equal density} 260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=M17 W=4 L=2 nf=1 mult=10 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 0 {name=l71 lab=nm2}
C {devices/lab_pin.sym} 660 590 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 620 560 0 0 {name=l73 lab=ng1}
C {devices/lab_pin.sym} 660 560 0 0 {name=l74 lab=vss}
T {25 uA, icp1} 580 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=M18 W=10 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*10/2*0.29'" as="'int((2+2)/2)*10/2*0.29'" pd="'2*int((2+1)/2)*(10/2+0.29)'" ps="'2*int((2+2)/2)*(10/2+0.29)'" nrd="'0.29 / 10'" nrs="'0.29 / 10'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 530 0 0 {name=l75 lab=sn}
C {devices/lab_pin.sym} 980 590 0 0 {name=l76 lab=nm2}
C {devices/lab_pin.sym} 940 560 0 0 {name=l77 lab=vcn}
C {devices/lab_pin.sym} 980 560 0 0 {name=l78 lab=vss}
T {cascode, own segment for equal density} 900 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 560 0 0 {name=M19 W=4 L=2 nf=1 mult=20 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l79 lab=nm3}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l81 lab=ng2}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l82 lab=vss}
T {50 uA, icp2} 1220 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=M20 W=20 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*20/2*0.29'" as="'int((2+2)/2)*20/2*0.29'" pd="'2*int((2+1)/2)*(20/2+0.29)'" ps="'2*int((2+2)/2)*(20/2+0.29)'" nrd="'0.29 / 20'" nrs="'0.29 / 20'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l83 lab=sn}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l84 lab=nm3}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l85 lab=vcn}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l86 lab=vss}
T {cascode, own segment for equal density} 1540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 560 0 0 {name=M21 W=12 L=2 nf=1 mult=10 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1940 590 0 0 {name=l88 lab=pm0}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l89 lab=pbias}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l90 lab=vdd}
T {25 uA, always on} 1860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 560 0 0 {name=M22 W=30 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*30/2*0.29'" as="'int((2+2)/2)*30/2*0.29'" pd="'2*int((2+1)/2)*(30/2+0.29)'" ps="'2*int((2+2)/2)*(30/2+0.29)'" nrd="'0.29 / 30'" nrs="'0.29 / 30'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l91 lab=pm0}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l92 lab=sp}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l93 lab=vcp}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l94 lab=vdd}
T {cascode, own segment for equal density} 2180 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M23 W=12 L=2 nf=1 mult=5 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 870 0 0 {name=l96 lab=pm1}
C {devices/lab_pin.sym} -20 840 0 0 {name=l97 lab=pg0}
C {devices/lab_pin.sym} 20 840 0 0 {name=l98 lab=vdd}
T {12.5 uA, icp0} -60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 840 0 0 {name=M24 W=15 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*15/2*0.29'" as="'int((2+2)/2)*15/2*0.29'" pd="'2*int((2+1)/2)*(15/2+0.29)'" ps="'2*int((2+2)/2)*(15/2+0.29)'" nrd="'0.29 / 15'" nrs="'0.29 / 15'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 0 {name=l99 lab=pm1}
C {devices/lab_pin.sym} 340 870 0 0 {name=l100 lab=sp}
C {devices/lab_pin.sym} 300 840 0 0 {name=l101 lab=vcp}
C {devices/lab_pin.sym} 340 840 0 0 {name=l102 lab=vdd}
T {cascode, own segment for equal density} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 840 0 0 {name=M25 W=12 L=2 nf=1 mult=10 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 660 870 0 0 {name=l104 lab=pm2}
C {devices/lab_pin.sym} 620 840 0 0 {name=l105 lab=pg1}
C {devices/lab_pin.sym} 660 840 0 0 {name=l106 lab=vdd}
T {25 uA, icp1} 580 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 840 0 0 {name=M26 W=30 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*30/2*0.29'" as="'int((2+2)/2)*30/2*0.29'" pd="'2*int((2+1)/2)*(30/2+0.29)'" ps="'2*int((2+2)/2)*(30/2+0.29)'" nrd="'0.29 / 30'" nrs="'0.29 / 30'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 0 {name=l107 lab=pm2}
C {devices/lab_pin.sym} 980 870 0 0 {name=l108 lab=sp}
C {devices/lab_pin.sym} 940 840 0 0 {name=l109 lab=vcp}
C {devices/lab_pin.sym} 980 840 0 0 {name=l110 lab=vdd}
T {cascode, own segment for equal density} 900 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 840 0 0 {name=M27 W=12 L=2 nf=1 mult=20 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l112 lab=pm3}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l113 lab=pg2}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l114 lab=vdd}
T {50 uA, icp2} 1220 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 840 0 0 {name=M28 W=60 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*60/2*0.29'" as="'int((2+2)/2)*60/2*0.29'" pd="'2*int((2+1)/2)*(60/2+0.29)'" ps="'2*int((2+2)/2)*(60/2+0.29)'" nrd="'0.29 / 60'" nrs="'0.29 / 60'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l115 lab=pm3}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l116 lab=sp}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l117 lab=vcp}
C {devices/lab_pin.sym} 1620 840 0 0 {name=l118 lab=vdd}
T {cascode, own segment for equal density} 1540 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 840 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 0 {name=l119 lab=ibias}
C {devices/lab_pin.sym} 1940 870 0 0 {name=l120 lab=ng0}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l121 lab=icp0}
C {devices/lab_pin.sym} 1940 840 0 0 {name=l122 lab=vss}
T {passes the sink gate bias} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 840 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 810 0 0 {name=l123 lab=ng0}
C {devices/lab_pin.sym} 2260 870 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2220 840 0 0 {name=l125 lab=icp0_b}
C {devices/lab_pin.sym} 2260 840 0 0 {name=l126 lab=vss}
T {segment off} 2180 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l127 lab=pbias}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l128 lab=pg0}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l129 lab=icp0}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l130 lab=vss}
T {nmos pass, pbias sits below vdd - |vth|} -60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1120 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1090 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 340 1150 0 0 {name=l132 lab=pg0}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l133 lab=icp0}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l134 lab=vdd}
T {segment off} 260 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1120 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 660 1150 0 0 {name=l136 lab=icp0_b}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l137 lab=icp0}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l138 lab=vdd}
T {code inverter} 580 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1120 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1090 0 0 {name=l139 lab=icp0_b}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l141 lab=icp0}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l142 lab=vss}
T {code inverter} 900 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1120 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1090 0 0 {name=l143 lab=ibias}
C {devices/lab_pin.sym} 1300 1150 0 0 {name=l144 lab=ng1}
C {devices/lab_pin.sym} 1260 1120 0 0 {name=l145 lab=icp1}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l146 lab=vss}
T {passes the sink gate bias} 1220 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1090 0 0 {name=l147 lab=ng1}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l149 lab=icp1_b}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l150 lab=vss}
T {segment off} 1540 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1120 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1090 0 0 {name=l151 lab=pbias}
C {devices/lab_pin.sym} 1940 1150 0 0 {name=l152 lab=pg1}
C {devices/lab_pin.sym} 1900 1120 0 0 {name=l153 lab=icp1}
C {devices/lab_pin.sym} 1940 1120 0 0 {name=l154 lab=vss}
T {nmos pass, pbias sits below vdd - |vth|} 1860 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1120 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1090 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2260 1150 0 0 {name=l156 lab=pg1}
C {devices/lab_pin.sym} 2220 1120 0 0 {name=l157 lab=icp1}
C {devices/lab_pin.sym} 2260 1120 0 0 {name=l158 lab=vdd}
T {segment off} 2180 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l160 lab=icp1_b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l161 lab=icp1}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l162 lab=vdd}
T {code inverter} -60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l163 lab=icp1_b}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l165 lab=icp1}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l166 lab=vss}
T {code inverter} 260 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l167 lab=ibias}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l168 lab=ng2}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l169 lab=icp2}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l170 lab=vss}
T {passes the sink gate bias} 580 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l171 lab=ng2}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l173 lab=icp2_b}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l174 lab=vss}
T {segment off} 900 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l175 lab=pbias}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l176 lab=pg2}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l177 lab=icp2}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l178 lab=vss}
T {nmos pass, pbias sits below vdd - |vth|} 1220 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l180 lab=pg2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l181 lab=icp2}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l182 lab=vdd}
T {segment off} 1540 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1400 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1370 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1940 1430 0 0 {name=l184 lab=icp2_b}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l185 lab=icp2}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l186 lab=vdd}
T {code inverter} 1860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1400 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1370 0 0 {name=l187 lab=icp2_b}
C {devices/lab_pin.sym} 2260 1430 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l189 lab=icp2}
C {devices/lab_pin.sym} 2260 1400 0 0 {name=l190 lab=vss}
T {code inverter} 2180 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M50 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l191 lab=vctrl}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l192 lab=sn}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l193 lab=dn_on}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l194 lab=vss}
T {sink to vctrl, 4 um keeps the drop small at code 7} -60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1680 0 0 {name=M51 W=4 L=0.35 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l195 lab=sn}
C {devices/lab_pin.sym} 340 1710 0 0 {name=l196 lab=vctrl}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l197 lab=dn_off}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l198 lab=vdd}
T {lvt half carries the top of the window} 260 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1680 0 0 {name=M52 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l199 lab=dump}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l200 lab=sn}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l201 lab=dn_off}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l202 lab=vss}
T {sink to dump, matches M50} 580 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1680 0 0 {name=M53 W=4 L=0.35 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l203 lab=sn}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l204 lab=dump}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l205 lab=dn_on}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l206 lab=vdd}
T {matches M51} 900 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1680 0 0 {name=M54 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l207 lab=vctrl}
C {devices/lab_pin.sym} 1300 1710 0 0 {name=l208 lab=sp}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l209 lab=up_on}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l210 lab=vss}
T {source to vctrl, matches M50} 1220 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1680 0 0 {name=M55 W=4 L=0.35 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l211 lab=sp}
C {devices/lab_pin.sym} 1620 1710 0 0 {name=l212 lab=vctrl}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l213 lab=up_off}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l214 lab=vdd}
T {matches M51} 1540 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1680 0 0 {name=M56 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1650 0 0 {name=l215 lab=dump}
C {devices/lab_pin.sym} 1940 1710 0 0 {name=l216 lab=sp}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l217 lab=up_off}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l218 lab=vss}
T {source to dump, matches M50} 1860 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1680 0 0 {name=M57 W=4 L=0.35 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 1650 0 0 {name=l219 lab=sp}
C {devices/lab_pin.sym} 2260 1710 0 0 {name=l220 lab=dump}
C {devices/lab_pin.sym} 2220 1680 0 0 {name=l221 lab=up_on}
C {devices/lab_pin.sym} 2260 1680 0 0 {name=l222 lab=vdd}
T {matches M51} 2180 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=M60 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l224 lab=up_on}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l225 lab=up_b}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l226 lab=vdd}
T {sharp edges into one nmos and one pmos gate} -60 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1960 0 0 {name=M61 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1930 0 0 {name=l227 lab=up_on}
C {devices/lab_pin.sym} 340 1990 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 300 1960 0 0 {name=l229 lab=up_b}
C {devices/lab_pin.sym} 340 1960 0 0 {name=l230 lab=vss}
T {sharp edges into one nmos and one pmos gate} 260 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1960 0 0 {name=M62 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1930 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 660 1990 0 0 {name=l232 lab=up_off}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l233 lab=up}
C {devices/lab_pin.sym} 660 1960 0 0 {name=l234 lab=vdd}
T {matches M60} 580 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1960 0 0 {name=M63 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1930 0 0 {name=l235 lab=up_off}
C {devices/lab_pin.sym} 980 1990 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 940 1960 0 0 {name=l237 lab=up}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l238 lab=vss}
T {matches M61} 900 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1960 0 0 {name=M64 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1930 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1300 1990 0 0 {name=l240 lab=dn_on}
C {devices/lab_pin.sym} 1260 1960 0 0 {name=l241 lab=dn_b}
C {devices/lab_pin.sym} 1300 1960 0 0 {name=l242 lab=vdd}
T {matches M60} 1220 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1960 0 0 {name=M65 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l243 lab=dn_on}
C {devices/lab_pin.sym} 1620 1990 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 1580 1960 0 0 {name=l245 lab=dn_b}
C {devices/lab_pin.sym} 1620 1960 0 0 {name=l246 lab=vss}
T {matches M61} 1540 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1960 0 0 {name=M66 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1930 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1940 1990 0 0 {name=l248 lab=dn_off}
C {devices/lab_pin.sym} 1900 1960 0 0 {name=l249 lab=dn}
C {devices/lab_pin.sym} 1940 1960 0 0 {name=l250 lab=vdd}
T {matches M60} 1860 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1960 0 0 {name=M67 W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1930 0 0 {name=l251 lab=dn_off}
C {devices/lab_pin.sym} 2260 1990 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 2220 1960 0 0 {name=l253 lab=dn}
C {devices/lab_pin.sym} 2260 1960 0 0 {name=l254 lab=vss}
T {matches M61} 2180 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=M80 W=40 L=1 nf=4 mult=1 ad="'int((4+1)/2)*40/4*0.29'" as="'int((4+2)/2)*40/4*0.29'" pd="'2*int((4+1)/2)*(40/4+0.29)'" ps="'2*int((4+2)/2)*(40/4+0.29)'" nrd="'0.29 / 40'" nrs="'0.29 / 40'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l255 lab=ga}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l256 lab=tn}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l257 lab=vctrl}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l258 lab=vss}
T {lvt pair for the upper window, 40 um for offset} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 2240 0 0 {name=M81 W=40 L=1 nf=4 mult=1 ad="'int((4+1)/2)*40/4*0.29'" as="'int((4+2)/2)*40/4*0.29'" pd="'2*int((4+1)/2)*(40/4+0.29)'" ps="'2*int((4+2)/2)*(40/4+0.29)'" nrd="'0.29 / 40'" nrs="'0.29 / 40'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 2210 0 0 {name=l259 lab=gb}
C {devices/lab_pin.sym} 340 2270 0 0 {name=l260 lab=tn}
C {devices/lab_pin.sym} 300 2240 0 0 {name=l261 lab=dump}
C {devices/lab_pin.sym} 340 2240 0 0 {name=l262 lab=vss}
T {matches M80} 260 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2240 0 0 {name=M82 W=4 L=2 nf=1 mult=8 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2210 0 0 {name=l263 lab=tn}
C {devices/lab_pin.sym} 660 2270 0 0 {name=l264 lab=vss}
C {devices/lab_pin.sym} 620 2240 0 0 {name=l265 lab=ibias}
C {devices/lab_pin.sym} 660 2240 0 0 {name=l266 lab=vss}
T {20 uA tail} 580 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 2240 0 0 {name=M83 W=40 L=1 nf=4 mult=1 ad="'int((4+1)/2)*40/4*0.29'" as="'int((4+2)/2)*40/4*0.29'" pd="'2*int((4+1)/2)*(40/4+0.29)'" ps="'2*int((4+2)/2)*(40/4+0.29)'" nrd="'0.29 / 40'" nrs="'0.29 / 40'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 2210 0 0 {name=l267 lab=tp}
C {devices/lab_pin.sym} 980 2270 0 0 {name=l268 lab=fa}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l269 lab=vctrl}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l270 lab=tp}
T {lvt pair in its own well for the lower window} 900 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 2240 0 0 {name=M84 W=40 L=1 nf=4 mult=1 ad="'int((4+1)/2)*40/4*0.29'" as="'int((4+2)/2)*40/4*0.29'" pd="'2*int((4+1)/2)*(40/4+0.29)'" ps="'2*int((4+2)/2)*(40/4+0.29)'" nrd="'0.29 / 40'" nrs="'0.29 / 40'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 2210 0 0 {name=l271 lab=tp}
C {devices/lab_pin.sym} 1300 2270 0 0 {name=l272 lab=fb}
C {devices/lab_pin.sym} 1260 2240 0 0 {name=l273 lab=dump}
C {devices/lab_pin.sym} 1300 2240 0 0 {name=l274 lab=tp}
T {matches M83} 1220 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2240 0 0 {name=M85 W=12 L=2 nf=1 mult=8 ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2210 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l276 lab=tp}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l277 lab=prough}
C {devices/lab_pin.sym} 1620 2240 0 0 {name=l278 lab=vdd}
T {20 uA tail} 1540 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2240 0 0 {name=M86 W=4 L=2 nf=1 mult=12 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2210 0 0 {name=l279 lab=fa}
C {devices/lab_pin.sym} 1940 2270 0 0 {name=l280 lab=vss}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l281 lab=ibias}
C {devices/lab_pin.sym} 1940 2240 0 0 {name=l282 lab=vss}
T {30 uA fold, above the pmos tail} 1860 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2240 0 0 {name=M87 W=4 L=2 nf=1 mult=12 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2210 0 0 {name=l283 lab=fb}
C {devices/lab_pin.sym} 2260 2270 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 2220 2240 0 0 {name=l285 lab=ibias}
C {devices/lab_pin.sym} 2260 2240 0 0 {name=l286 lab=vss}
T {matches M86} 2180 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=M88 W=12 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*12/2*0.29'" as="'int((2+2)/2)*12/2*0.29'" pd="'2*int((2+1)/2)*(12/2+0.29)'" ps="'2*int((2+2)/2)*(12/2+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l287 lab=xa}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l288 lab=fa}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l289 lab=vcn}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l290 lab=vss}
T {cascode at the sink's density} -60 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2520 0 0 {name=M89 W=12 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*12/2*0.29'" as="'int((2+2)/2)*12/2*0.29'" pd="'2*int((2+1)/2)*(12/2+0.29)'" ps="'2*int((2+2)/2)*(12/2+0.29)'" nrd="'0.29 / 12'" nrs="'0.29 / 12'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2490 0 0 {name=l291 lab=dump}
C {devices/lab_pin.sym} 340 2550 0 0 {name=l292 lab=fb}
C {devices/lab_pin.sym} 300 2520 0 0 {name=l293 lab=vcn}
C {devices/lab_pin.sym} 340 2520 0 0 {name=l294 lab=vss}
T {matches M88} 260 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2520 0 0 {name=M90 W=30 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*30/2*0.29'" as="'int((2+2)/2)*30/2*0.29'" pd="'2*int((2+1)/2)*(30/2+0.29)'" ps="'2*int((2+2)/2)*(30/2+0.29)'" nrd="'0.29 / 30'" nrs="'0.29 / 30'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2490 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 660 2550 0 0 {name=l296 lab=ga}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l297 lab=xa}
C {devices/lab_pin.sym} 660 2520 0 0 {name=l298 lab=vdd}
T {mirror, wide to stay saturated with 0.2 V, short for a fast pole} 580 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2520 0 0 {name=M91 W=30 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*30/2*0.29'" as="'int((2+2)/2)*30/2*0.29'" pd="'2*int((2+1)/2)*(30/2+0.29)'" ps="'2*int((2+2)/2)*(30/2+0.29)'" nrd="'0.29 / 30'" nrs="'0.29 / 30'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2490 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 980 2550 0 0 {name=l300 lab=gb}
C {devices/lab_pin.sym} 940 2520 0 0 {name=l301 lab=xa}
C {devices/lab_pin.sym} 980 2520 0 0 {name=l302 lab=vdd}
T {matches M90} 900 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2520 0 0 {name=M92 W=36 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*36/2*0.29'" as="'int((2+2)/2)*36/2*0.29'" pd="'2*int((2+1)/2)*(36/2+0.29)'" ps="'2*int((2+2)/2)*(36/2+0.29)'" nrd="'0.29 / 36'" nrs="'0.29 / 36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2490 0 0 {name=l303 lab=ga}
C {devices/lab_pin.sym} 1300 2550 0 0 {name=l304 lab=xa}
C {devices/lab_pin.sym} 1260 2520 0 0 {name=l305 lab=vcp}
C {devices/lab_pin.sym} 1300 2520 0 0 {name=l306 lab=vdd}
T {cascode at the source's density} 1220 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2520 0 0 {name=M93 W=36 L=0.5 nf=2 mult=1 ad="'int((2+1)/2)*36/2*0.29'" as="'int((2+2)/2)*36/2*0.29'" pd="'2*int((2+1)/2)*(36/2+0.29)'" ps="'2*int((2+2)/2)*(36/2+0.29)'" nrd="'0.29 / 36'" nrs="'0.29 / 36'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2490 0 0 {name=l307 lab=gb}
C {devices/lab_pin.sym} 1620 2550 0 0 {name=l308 lab=dump}
C {devices/lab_pin.sym} 1580 2520 0 0 {name=l309 lab=vcp}
C {devices/lab_pin.sym} 1620 2520 0 0 {name=l310 lab=vdd}
T {matches M92} 1540 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 2520 0 0 {name=C1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2490 0 0 {name=l311 lab=dump}
C {devices/lab_pin.sym} 1920 2550 0 0 {name=l312 lab=vss}
T {0.5 pF holds dump while one side pulses alone} 1860 2570 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=icp0}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=icp1}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=icp2}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
