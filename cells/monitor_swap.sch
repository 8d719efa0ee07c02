v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=clk_n}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=clk_p}
C {devices/ipin.sym} -200 600 0 0 {name=p3 lab=swap}
C {devices/opin.sym} 1200 300 0 0 {name=p4 lab=sel_a}
C {devices/opin.sym} 1200 400 0 0 {name=p5 lab=sel_b}
C {devices/iopin.sym} -200 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p7 lab=vss}
T {swap low: sel_a = clk_n, sel_b = clk_p. swap high: the other way round} -200 -580 0 0 0.3 0.3 {}
T {four equal transmission gates 1/2 um: each phase meets the same gates in both states} -200 -550 0 0 0.3 0.3 {}
N -200 -300 70 -300 {lab=clk_n}
N 70 -300 970 -300 {lab=clk_n}
N -200 -200 370 -200 {lab=clk_p}
N 370 -200 670 -200 {lab=clk_p}
N 70 -300 70 -60 {lab=clk_n}
N 370 -200 370 -60 {lab=clk_p}
N 670 -200 670 -60 {lab=clk_p}
N 970 -300 970 -60 {lab=clk_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtan W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mtap W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=swap_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 lab=swap}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
N 20 -30 20 -60 {lab=clk_n}
N 20 -60 70 -60 {lab=clk_n}
N 70 -60 120 -60 {lab=clk_n}
N 120 -60 120 -30 {lab=clk_n}
N 20 30 20 60 {lab=sel_a}
N 20 60 70 60 {lab=sel_a}
N 70 60 120 60 {lab=sel_a}
N 120 60 120 30 {lab=sel_a}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mtcn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mtcp W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=swap}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=swap_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
N 320 -30 320 -60 {lab=clk_p}
N 320 -60 370 -60 {lab=clk_p}
N 370 -60 420 -60 {lab=clk_p}
N 420 -60 420 -30 {lab=clk_p}
N 320 30 320 60 {lab=sel_a}
N 320 60 370 60 {lab=sel_a}
N 370 60 420 60 {lab=sel_a}
N 420 60 420 30 {lab=sel_a}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mtbn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mtbp W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=swap_b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=swap}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
N 620 -30 620 -60 {lab=clk_p}
N 620 -60 670 -60 {lab=clk_p}
N 670 -60 720 -60 {lab=clk_p}
N 720 -60 720 -30 {lab=clk_p}
N 620 30 620 60 {lab=sel_b}
N 620 60 670 60 {lab=sel_b}
N 670 60 720 60 {lab=sel_b}
N 720 60 720 30 {lab=sel_b}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mtdn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mtdp W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=swap}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 lab=swap_b}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 lab=vdd}
N 920 -30 920 -60 {lab=clk_n}
N 920 -60 970 -60 {lab=clk_n}
N 970 -60 1020 -60 {lab=clk_n}
N 1020 -60 1020 -30 {lab=clk_n}
N 920 30 920 60 {lab=sel_b}
N 920 60 970 60 {lab=sel_b}
N 970 60 1020 60 {lab=sel_b}
N 1020 60 1020 30 {lab=sel_b}
N 70 60 70 300 {lab=sel_a}
N 370 60 370 300 {lab=sel_a}
N 70 300 370 300 {lab=sel_a}
N 370 300 1200 300 {lab=sel_a}
N 670 60 670 400 {lab=sel_b}
N 970 60 970 400 {lab=sel_b}
N 670 400 970 400 {lab=sel_b}
N 970 400 1200 400 {lab=sel_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=Mswp W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mswn W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swap inverter, minimum: swap is still during a comparison} -120 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 540 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 690 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l20 lab=vss}
N -200 600 -20 600 {lab=swap}
N -20 540 -20 600 {lab=swap}
N -20 600 -20 660 {lab=swap}
N 20 570 20 600 {lab=swap_b}
N 20 600 20 630 {lab=swap_b}
N 20 600 200 600 {lab=swap_b}
C {devices/lab_pin.sym} 200 600 0 1 {name=l21 lab=swap_b}
