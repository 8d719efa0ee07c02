v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 100 180 100 {lab=vctrl}
N 220 130 220 170 {lab=sc}
N 220 270 220 400 {lab=vss}
N 220 70 220 -300 {lab=vq}
N 420 -410 420 -480 {lab=vdd}
N 420 -350 420 -300 {lab=vq}
N 380 -380 360 -380 {lab=vq}
N 360 -380 360 -300 {lab=vq}
N 300 -300 300 30 {lab=vq}
N 300 90 300 400 {lab=vss}
N 620 -410 620 -480 {lab=vdd}
N 580 -380 560 -380 {lab=vq}
N 560 -380 560 -300 {lab=vq}
N 620 -350 620 -40 {lab=vn}
N 820 -410 820 -480 {lab=vdd}
N 780 -380 760 -380 {lab=vq}
N 760 -380 760 -300 {lab=vq}
N 820 -350 820 -230 {lab=y0}
N 820 -170 820 -40 {lab=vn}
N 1020 -410 1020 -480 {lab=vdd}
N 980 -380 960 -380 {lab=vq}
N 960 -380 960 -300 {lab=vq}
N 1020 -350 1020 -230 {lab=y1}
N 1020 -170 1020 -40 {lab=vn}
N 1220 -410 1220 -480 {lab=vdd}
N 1180 -380 1160 -380 {lab=vq}
N 1160 -380 1160 -300 {lab=vq}
N 1220 -350 1220 -230 {lab=y2}
N 1220 -170 1220 -40 {lab=vn}
N 1420 -410 1420 -480 {lab=vdd}
N 1380 -380 1360 -380 {lab=vq}
N 1360 -380 1360 -300 {lab=vq}
N 1420 -350 1420 -230 {lab=y3}
N 1420 -170 1420 -40 {lab=vn}
N 220 -300 300 -300 {lab=vq}
N 1800 -270 1800 -480 {lab=vdd}
N 1800 -210 1800 -40 {lab=vn}
N 2000 -410 2000 -480 {lab=vdd}
N 2000 -350 2000 -270 {lab=z0}
N 2000 -210 2000 -40 {lab=vn}
N 2200 -410 2200 -480 {lab=vdd}
N 2200 -350 2200 -270 {lab=z1}
N 2200 -210 2200 -40 {lab=vn}
N 2400 -410 2400 -480 {lab=vdd}
N 2400 -350 2400 -270 {lab=z2}
N 2400 -210 2400 -40 {lab=vn}
N 2600 -410 2600 -480 {lab=vdd}
N 2600 -350 2600 -270 {lab=z3}
N 2600 -210 2600 -40 {lab=vn}
N 620 -40 820 -40 {lab=vn}
N 2520 -40 2520 90 {lab=vn}
N 2480 120 2460 120 {lab=vn}
N 2460 120 2460 -40 {lab=vn}
N 2520 150 2520 210 {lab=rdn}
N 2520 270 2520 400 {lab=vss}
N 2680 120 2660 120 {lab=vn}
N 2660 120 2660 -40 {lab=vn}
N 2720 150 2720 210 {lab=rmp}
N 2720 270 2720 400 {lab=vss}
N 2720 90 2720 -100 {lab=vp}
N 2720 -100 2860 -100 {lab=vp}
N 2920 -410 2920 -480 {lab=vdd}
N 2920 -350 2920 -100 {lab=vp}
N 2880 -380 2860 -380 {lab=vp}
N 2860 -380 2860 -100 {lab=vp}
N 2660 -40 3100 -40 {lab=vn}
N 2920 -100 3100 -100 {lab=vp}
N 680 200 660 200 {lab=band0}
N 660 200 660 250 {lab=band0}
N 660 300 680 300 {lab=band0}
N 600 250 660 250 {lab=band0}
N 720 230 720 250 {lab=bandb0}
N 720 250 800 250 {lab=bandb0}
N 720 330 720 400 {lab=vss}
N 960 200 940 200 {lab=band1}
N 940 200 940 250 {lab=band1}
N 940 300 960 300 {lab=band1}
N 880 250 940 250 {lab=band1}
N 1000 230 1000 250 {lab=bandb1}
N 1000 250 1080 250 {lab=bandb1}
N 1000 330 1000 400 {lab=vss}
N 1240 200 1220 200 {lab=band2}
N 1220 200 1220 250 {lab=band2}
N 1220 300 1240 300 {lab=band2}
N 1160 250 1220 250 {lab=band2}
N 1280 230 1280 250 {lab=bandb2}
N 1280 250 1360 250 {lab=bandb2}
N 1280 330 1280 400 {lab=vss}
N 1520 200 1500 200 {lab=band3}
N 1500 200 1500 250 {lab=band3}
N 1500 300 1520 300 {lab=band3}
N 1440 250 1500 250 {lab=band3}
N 1560 230 1560 250 {lab=bandb3}
N 1560 250 1640 250 {lab=bandb3}
N 1560 330 1560 400 {lab=vss}
N -40 -480 420 -480 {lab=vdd}
N -40 400 220 400 {lab=vss}
N 220 170 220 210 {lab=sc}
N 420 -300 500 -300 {lab=vq}
N 360 -300 420 -300 {lab=vq}
N 300 -300 360 -300 {lab=vq}
N 820 -40 1020 -40 {lab=vn}
N 2860 -100 2920 -100 {lab=vp}
N 660 250 660 300 {lab=band0}
N 720 250 720 270 {lab=bandb0}
N 940 250 940 300 {lab=band1}
N 1000 250 1000 270 {lab=bandb1}
N 1220 250 1220 300 {lab=band2}
N 1280 250 1280 270 {lab=bandb2}
N 1500 250 1500 300 {lab=band3}
N 1560 250 1560 270 {lab=bandb3}
N 420 -480 620 -480 {lab=vdd}
N 220 400 300 400 {lab=vss}
N 560 -300 760 -300 {lab=vq}
N 500 -300 560 -300 {lab=vq}
N 1020 -40 1220 -40 {lab=vn}
N 620 -480 820 -480 {lab=vdd}
N 300 400 720 400 {lab=vss}
N 760 -300 960 -300 {lab=vq}
N 1220 -40 1420 -40 {lab=vn}
N 820 -480 1020 -480 {lab=vdd}
N 2520 400 2720 400 {lab=vss}
N 720 400 1000 400 {lab=vss}
N 960 -300 1160 -300 {lab=vq}
N 1420 -40 1800 -40 {lab=vn}
N 1020 -480 1220 -480 {lab=vdd}
N 1000 400 1280 400 {lab=vss}
N 1160 -300 1360 -300 {lab=vq}
N 1800 -40 2000 -40 {lab=vn}
N 1220 -480 1420 -480 {lab=vdd}
N 1280 400 1560 400 {lab=vss}
N 2000 -40 2200 -40 {lab=vn}
N 1420 -480 1800 -480 {lab=vdd}
N 1560 400 2520 400 {lab=vss}
N 2200 -40 2400 -40 {lab=vn}
N 1800 -480 2000 -480 {lab=vdd}
N 2400 -40 2460 -40 {lab=vn}
N 2000 -480 2200 -480 {lab=vdd}
N 2600 -40 2660 -40 {lab=vn}
N 2520 -40 2600 -40 {lab=vn}
N 2460 -40 2520 -40 {lab=vn}
N 2200 -480 2400 -480 {lab=vdd}
N 2400 -480 2600 -480 {lab=vdd}
N 2600 -480 2920 -480 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MC W=10 L=0.5 nf=1 mult=16 ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'" nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 240 0 0 {name=RC W=0.35 L=30 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 0 {name=MQ W=1 L=0.5 nf=1 mult=52 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 60 0 0 {name=RFQ W=0.35 L=134 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 0 {name=ML W=1.15 L=0.5 nf=1 mult=48 ad="'1.15*0.29'" as="'1.15*0.29'" pd="'2*(1.15+0.29)'" ps="'2*(1.15+0.29)'" nrd="'0.29/1.15'" nrs="'0.29/1.15'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -380 0 0 {name=ML0 W=1.38 L=0.5 nf=1 mult=4 ad="'1.38*0.29'" as="'1.38*0.29'" pd="'2*(1.38+0.29)'" ps="'2*(1.38+0.29)'" nrd="'0.29/1.38'" nrs="'0.29/1.38'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MW0 W=1 L=0.15 nf=1 mult=4 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -380 0 0 {name=ML1 W=1.26 L=0.5 nf=1 mult=8 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd="'0.29/1.26'" nrs="'0.29/1.26'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MW1 W=2 L=0.15 nf=1 mult=4 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -380 0 0 {name=ML2 W=1.2 L=0.5 nf=1 mult=16 ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MW2 W=4 L=0.15 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -380 0 0 {name=ML3 W=1.18 L=0.5 nf=1 mult=32 ad="'1.18*0.29'" as="'1.18*0.29'" pd="'2*(1.18+0.29)'" ps="'2*(1.18+0.29)'" nrd="'0.29/1.18'" nrs="'0.29/1.18'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MW3 W=8 L=0.15 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 -240 0 0 {name=RF W=0.35 L=20.1 model=res_xhigh_po spiceprefix=X mult=48}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -380 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=4 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 -240 0 0 {name=RF0 W=0.35 L=16.7 model=res_xhigh_po spiceprefix=X mult=4}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -380 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=4 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2200 -240 0 0 {name=RF1 W=0.35 L=18.3 model=res_xhigh_po spiceprefix=X mult=8}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -380 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 -240 0 0 {name=RF2 W=0.35 L=19.1 model=res_xhigh_po spiceprefix=X mult=16}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -380 0 0 {name=MS3 W=8 L=0.15 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 -240 0 0 {name=RF3 W=0.35 L=19.6 model=res_xhigh_po spiceprefix=X mult=32}
C {sky130_fd_pr/nfet_01v8.sym} 2500 120 0 0 {name=MDN W=22.1 L=1 nf=1 mult=4 ad="'22.1*0.29'" as="'22.1*0.29'" pd="'2*(22.1+0.29)'" ps="'2*(22.1+0.29)'" nrd="'0.29/22.1'" nrs="'0.29/22.1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2520 240 0 0 {name=RDN W=1.41 L=2.7 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/nfet_01v8.sym} 2700 120 0 0 {name=MMP W=14.5 L=1 nf=1 mult=4 ad="'14.5*0.29'" as="'14.5*0.29'" pd="'2*(14.5+0.29)'" ps="'2*(14.5+0.29)'" nrd="'0.29/14.5'" nrs="'0.29/14.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2720 240 0 0 {name=RMP W=1.41 L=4.94 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -380 0 0 {name=MDP W=14.3 L=0.3 nf=1 mult=4 ad="'14.3*0.29'" as="'14.3*0.29'" pd="'2*(14.3+0.29)'" ps="'2*(14.3+0.29)'" nrd="'0.29/14.3'" nrs="'0.29/14.3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 200 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 300 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 40 100 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 600 250 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} 880 250 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} 1160 250 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} 1440 250 0 0 {name=p5 lab=band3}
C {devices/opin.sym} 3100 -40 0 0 {name=p6 lab=vn}
C {devices/opin.sym} 3100 -100 0 0 {name=p7 lab=vp}
C {devices/opin.sym} 800 250 0 0 {name=p8 lab=bandb0}
C {devices/opin.sym} 1080 250 0 0 {name=p9 lab=bandb1}
C {devices/opin.sym} 1360 250 0 0 {name=p10 lab=bandb2}
C {devices/opin.sym} 1640 250 0 0 {name=p11 lab=bandb3}
C {devices/iopin.sym} -40 -480 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -40 400 0 0 {name=p13 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 200 240 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 280 60 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l20 lab=bandb0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l23 lab=bandb1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l26 lab=bandb2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l29 lab=bandb3}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l30 lab=vdd}
C {devices/lab_wire.sym} 500 -300 0 0 {name=l31 lab=vq}
C {devices/lab_wire.sym} 220 170 0 1 {name=l32 lab=sc}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1960 -380 0 0 {name=l34 lab=bandb0}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2160 -380 0 0 {name=l37 lab=bandb1}
C {devices/lab_pin.sym} 2200 -380 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2180 -240 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2360 -380 0 0 {name=l40 lab=bandb2}
C {devices/lab_pin.sym} 2400 -380 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2560 -380 0 0 {name=l43 lab=bandb3}
C {devices/lab_pin.sym} 2600 -380 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2580 -240 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 2700 240 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2920 -380 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 720 170 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 720 300 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l62 lab=vss}
T {lvt, conducts at the bottom of the window} 60 160 0 0 0.2 0.2 {}
T {4 x 31k, sets kvco/f against the fixed legs} 60 300 0 0 0.2 0.2 {}
T {reference diode, 52 units for 55 in the copy} 440 -500 0 0 0.2 0.2 {}
T {4 x 134k, 40 ua standing keeps vq fast near the bottom of the window} 320 20 0 0 0.2 0.2 {}
T {control copy, 12 units of 4 x 1.15 um} 640 -460 0 0 0.2 0.2 {}
T {band leg, 1.2 units: every bit 0.2 over binary for the bank keeper} 840 -460 0 0 0.2 0.2 {}
T {band leg, 2.2 units} 1040 -460 0 0 0.2 0.2 {}
T {band leg, 4.2 units} 1240 -460 0 0 0.2 0.2 {}
T {band leg, 8.2 units} 1440 -460 0 0 0.2 0.2 {}
T {leg switches, 4 um a unit} 840 -140 0 0 0.2 0.2 {}
T {fixed, 12 units of 4 x 148k} 1820 -300 0 0 0.2 0.2 {}
T {leg switches, 4 um a unit} 2000 -440 0 0 0.2 0.2 {}
T {1.2 units, 4 x 123k} 2020 -300 0 0 0.2 0.2 {}
T {2.2 units} 2220 -300 0 0 0.2 0.2 {}
T {4.2 units} 2420 -300 0 0 0.2 0.2 {}
T {8.2 units} 2620 -300 0 0 0.2 0.2 {}
T {vn diode, 4 x 22.1/1: area and current for flicker} 2540 170 0 0 0.2 0.2 {}
T {0.16 v, as in the starving legs} 2540 300 0 0 0.2 0.2 {}
T {feeds the vp diode} 2740 160 0 0 0.2 0.2 {}
T {0.16 v} 2740 250 0 0 0.2 0.2 {}
T {vp diode, 4 x 14.3/0.3, 1.4 times a starving pmos} 2940 -460 0 0 0.2 0.2 {}
T {band inverters} 640 140 0 0 0.2 0.2 {}
