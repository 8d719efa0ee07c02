v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=dac0}
C {devices/ipin.sym} 100 0 0 0 {name=p2 lab=dac1}
C {devices/ipin.sym} 300 0 0 0 {name=p3 lab=dac2}
C {devices/ipin.sym} 500 0 0 0 {name=p4 lab=dac3}
C {devices/ipin.sym} 700 0 0 0 {name=p5 lab=dac4}
C {devices/ipin.sym} 900 0 0 0 {name=p6 lab=dac5}
C {devices/ipin.sym} -200 -500 0 0 {name=p7 lab=window}
C {devices/ipin.sym} -200 -440 0 0 {name=p8 lab=window_b}
C {devices/ipin.sym} -200 220 0 0 {name=p9 lab=ng}
C {devices/opin.sym} 2100 -400 0 0 {name=p10 lab=node_a}
C {devices/opin.sym} 1700 -300 0 0 {name=p11 lab=node_b}
C {devices/iopin.sym} -200 -620 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -580 0 0 {name=p13 lab=vss}
T {bit b switches 2^b units of the integrators' mirror onto dac_out, which feeds node_b over the window and vdd outside it.} -200 -700 0 0 0.3 0.3 {}
T {32 fixed units feed node_a over the same window, so code k balances at 34 % + 0.5 % x k.} -200 -670 0 0 0.3 0.3 {}
N -200 -500 -100 -500 {lab=window}
C {devices/lab_pin.sym} -100 -500 0 1 {name=l1 lab=window}
N -200 -440 -100 -440 {lab=window_b}
C {devices/lab_pin.sym} -100 -440 0 1 {name=l2 lab=window_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msw0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Msrc0 W=0.5 L=2 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l30 lab=vss}
N -100 0 -20 0 {lab=dac0}
N 20 30 20 120 {lab=d0}
N 20 -30 20 -100 {lab=dac_out}
N -20 150 -20 220 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Msw1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Msrc1 W=0.5 L=2 nf=1 mult=2 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 150 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 220 180 0 1 {name=l31 lab=vss}
N 100 0 180 0 {lab=dac1}
N 220 30 220 120 {lab=d1}
N 220 -30 220 -100 {lab=dac_out}
N 180 150 180 220 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msw2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=Msrc2 W=0.5 L=2 nf=1 mult=4 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 180 0 1 {name=l32 lab=vss}
N 300 0 380 0 {lab=dac2}
N 420 30 420 120 {lab=d2}
N 420 -30 420 -100 {lab=dac_out}
N 380 150 380 220 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msw3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Msrc3 W=0.5 L=2 nf=1 mult=8 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 180 0 1 {name=l33 lab=vss}
N 500 0 580 0 {lab=dac3}
N 620 30 620 120 {lab=d3}
N 620 -30 620 -100 {lab=dac_out}
N 580 150 580 220 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Msw4 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=Msrc4 W=0.5 L=2 nf=1 mult=16 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 820 150 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 820 180 0 1 {name=l34 lab=vss}
N 700 0 780 0 {lab=dac4}
N 820 30 820 120 {lab=d4}
N 820 -30 820 -100 {lab=dac_out}
N 780 150 780 220 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Msw5 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=Msrc5 W=0.5 L=2 nf=1 mult=32 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l35 lab=vss}
N 900 0 980 0 {lab=dac5}
N 1020 30 1020 120 {lab=d5}
N 1020 -30 1020 -100 {lab=dac_out}
N 980 150 980 220 {lab=ng}
T {sources: units of 0.5/2 um, the integrators' own: 100 nA each, 1 % of a source} 0 260 0 0 0.2 0.2 {}
T {switches 0.42/0.15: static for a comparison; an open bit's source drops out of saturation} 0 285 0 0 0.2 0.2 {}
T {and recovers from vdd through the dump switch before the window opens} 0 310 0 0 0.2 0.2 {}
N -200 220 -20 220 {lab=ng}
N -20 220 180 220 {lab=ng}
N 180 220 380 220 {lab=ng}
N 380 220 580 220 {lab=ng}
N 580 220 780 220 {lab=ng}
N 780 220 980 220 {lab=ng}
N 980 220 1780 220 {lab=ng}
N 1780 220 1780 150 {lab=ng}
N 20 -100 220 -100 {lab=dac_out}
N 220 -100 420 -100 {lab=dac_out}
N 420 -100 620 -100 {lab=dac_out}
N 620 -100 820 -100 {lab=dac_out}
N 820 -100 1020 -100 {lab=dac_out}
N 1020 -100 1320 -100 {lab=dac_out}
N 1320 -100 1520 -100 {lab=dac_out}
N 1320 -100 1320 -170 {lab=dac_out}
N 1520 -100 1520 -170 {lab=dac_out}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=Mwin W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mwd W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {window pair 0.42/0.15, a cascode on the DAC} 1240 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l40 lab=window}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l42 lab=window_b}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l44 lab=vdd}
N 1320 -230 1320 -300 {lab=node_b}
N 1320 -300 1700 -300 {lab=node_b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mfwin W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mfwd W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=Mfix W=0.5 L=2 nf=1 mult=32 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed 32 units with the same window pair} 1760 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l45 lab=window}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l47 lab=window_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l51 lab=vss}
N 1820 30 1820 80 {lab=fix}
N 1820 80 2020 80 {lab=fix}
N 2020 80 2020 30 {lab=fix}
N 1820 80 1820 120 {lab=fix}
N 1820 -30 1820 -400 {lab=node_a}
N 1820 -400 2100 -400 {lab=node_a}
