v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=clk_n}
C {devices/ipin.sym} -200 -200 0 0 {name=p2 lab=clk_p}
C {devices/ipin.sym} -200 600 0 0 {name=p3 lab=swap}
C {devices/ipin.sym} -200 800 0 0 {name=p8 lab=window_b}
C {devices/ipin.sym} -200 700 0 0 {name=p9 lab=window_f_b}
C {devices/opin.sym} 1200 300 0 0 {name=p4 lab=sel_a}
C {devices/opin.sym} 1200 400 0 0 {name=p5 lab=sel_b}
C {devices/opin.sym} 1200 1300 0 0 {name=p10 lab=win_a_b}
C {devices/opin.sym} 1200 1400 0 0 {name=p11 lab=win_b_b}
C {devices/iopin.sym} -200 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p7 lab=vss}
T {swap low: sel_a = clk_n, sel_b = clk_p. swap high: the other way round} -200 -580 0 0 0.3 0.3 {}
T {four equal transmission gates 1/2 um: each phase meets the same gates in both states} -200 -550 0 0 0.3 0.3 {}
T {the window follows its phase: the integrator on clk_n takes window_f_b, which moves only while clk is low} -200 -520 0 0 0.3 0.3 {}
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
N -200 700 70 700 {lab=window_f_b}
N 70 700 970 700 {lab=window_f_b}
N -200 800 370 800 {lab=window_b}
N 370 800 670 800 {lab=window_b}
N 70 700 70 940 {lab=window_f_b}
N 370 800 370 940 {lab=window_b}
N 670 800 670 940 {lab=window_b}
N 970 700 970 940 {lab=window_f_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mwen W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=Mwep W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l30 lab=swap_b}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l32 lab=swap}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l33 lab=vdd}
N 20 970 20 940 {lab=window_f_b}
N 20 940 70 940 {lab=window_f_b}
N 70 940 120 940 {lab=window_f_b}
N 120 940 120 970 {lab=window_f_b}
N 20 1030 20 1060 {lab=win_a_b}
N 20 1060 70 1060 {lab=win_a_b}
N 70 1060 120 1060 {lab=win_a_b}
N 120 1060 120 1030 {lab=win_a_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mwfn W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=Mwfp W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l34 lab=swap}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l36 lab=swap_b}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l37 lab=vdd}
N 320 970 320 940 {lab=window_b}
N 320 940 370 940 {lab=window_b}
N 370 940 420 940 {lab=window_b}
N 420 940 420 970 {lab=window_b}
N 320 1030 320 1060 {lab=win_a_b}
N 320 1060 370 1060 {lab=win_a_b}
N 370 1060 420 1060 {lab=win_a_b}
N 420 1060 420 1030 {lab=win_a_b}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mwgn W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=Mwgp W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l38 lab=swap_b}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l40 lab=swap}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l41 lab=vdd}
N 620 970 620 940 {lab=window_b}
N 620 940 670 940 {lab=window_b}
N 670 940 720 940 {lab=window_b}
N 720 940 720 970 {lab=window_b}
N 620 1030 620 1060 {lab=win_b_b}
N 620 1060 670 1060 {lab=win_b_b}
N 670 1060 720 1060 {lab=win_b_b}
N 720 1060 720 1030 {lab=win_b_b}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Mwhn W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29 / 0.84'" nrs="'0.29 / 0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=Mwhp W=1.68 L=0.15 nf=1 mult=1 ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29 / 1.68'" nrs="'0.29 / 1.68'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l42 lab=swap}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l44 lab=swap_b}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l45 lab=vdd}
N 920 970 920 940 {lab=window_f_b}
N 920 940 970 940 {lab=window_f_b}
N 970 940 1020 940 {lab=window_f_b}
N 1020 940 1020 970 {lab=window_f_b}
N 920 1030 920 1060 {lab=win_b_b}
N 920 1060 970 1060 {lab=win_b_b}
N 970 1060 1020 1060 {lab=win_b_b}
N 1020 1060 1020 1030 {lab=win_b_b}
T {window gates 0.84/1.68 um: each window must pass them within the half-period in which its integrator is idle} 0 1120 0 0 0.2 0.2 {}
N 70 1060 70 1300 {lab=win_a_b}
N 370 1060 370 1300 {lab=win_a_b}
N 70 1300 370 1300 {lab=win_a_b}
N 370 1300 1200 1300 {lab=win_a_b}
N 670 1060 670 1400 {lab=win_b_b}
N 970 1060 970 1400 {lab=win_b_b}
N 670 1400 970 1400 {lab=win_b_b}
N 970 1400 1200 1400 {lab=win_b_b}
