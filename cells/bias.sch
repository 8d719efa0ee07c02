v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -400 3700 -400 {lab=vdd}
N -100 500 3700 500 {lab=vss}
N 220 -400 220 -330 {lab=vdd}
N 220 -330 220 -300 {lab=vdd}
N 220 -270 220 -30 {lab=en_b}
N 180 -300 160 -300 {lab=en}
N 160 -300 160 0 {lab=en}
N 160 0 180 0 {lab=en}
N 60 -150 160 -150 {lab=en}
N 220 -150 280 -150 {lab=en_b}
N 220 0 220 30 {lab=vss}
N 220 30 220 500 {lab=vss}
N 520 -400 520 -330 {lab=vdd}
N 520 -330 520 -300 {lab=vdd}
N 480 -300 440 -300 {lab=en_b}
N 520 -270 520 -30 {lab=kick}
N 520 0 520 30 {lab=vss}
N 520 30 520 500 {lab=vss}
N 480 0 440 0 {lab=en_b}
N 720 0 720 30 {lab=vss}
N 720 30 720 500 {lab=vss}
N 520 -150 720 -150 {lab=kick}
N 720 -150 720 -30 {lab=kick}
N 720 -150 860 -150 {lab=kick}
N 860 -150 860 0 {lab=kick}
N 860 0 880 0 {lab=kick}
N 680 0 660 0 {lab=nb}
N 660 0 660 -100 {lab=nb}
N 660 -100 1160 -100 {lab=nb}
N 1160 -100 1520 -100 {lab=nb}
N 920 0 920 30 {lab=vss}
N 920 30 920 500 {lab=vss}
N 920 -270 920 -30 {lab=pb}
N 920 -400 920 -330 {lab=vdd}
N 920 -330 920 -300 {lab=vdd}
N 880 -300 840 -300 {lab=en}
N 920 -200 1160 -200 {lab=pb}
N 1160 -200 1220 -200 {lab=pb}
N 1220 -200 1460 -200 {lab=pb}
N 1460 -200 1760 -200 {lab=pb}
N 1760 -200 2060 -200 {lab=pb}
N 1070 0 1070 30 {lab=vss}
N 1070 30 1070 500 {lab=vss}
N 1030 0 1000 0 {lab=en_b}
N 1070 -30 1070 -100 {lab=nb}
N 1220 -400 1220 -330 {lab=vdd}
N 1220 -330 1220 -300 {lab=vdd}
N 1220 -270 1220 -30 {lab=pb}
N 1180 -300 1160 -300 {lab=pb}
N 1160 -300 1160 -200 {lab=pb}
N 1180 0 1160 0 {lab=nb}
N 1160 0 1160 -100 {lab=nb}
N 1220 0 1260 0 {lab=vss}
N 1220 30 1220 100 {lab=ns}
N 1220 160 1220 500 {lab=vss}
N 1200 130 1180 130 {lab=vss}
N 1180 130 1180 500 {lab=vss}
N 1520 -400 1520 -330 {lab=vdd}
N 1520 -330 1520 -300 {lab=vdd}
N 1520 -270 1520 -30 {lab=nb}
N 1480 -300 1460 -300 {lab=pb}
N 1460 -300 1460 -200 {lab=pb}
N 1520 0 1520 30 {lab=vss}
N 1520 30 1520 500 {lab=vss}
N 1480 0 1460 0 {lab=nb}
N 1460 0 1460 -100 {lab=nb}
N 1820 -400 1820 -330 {lab=vdd}
N 1820 -330 1820 -300 {lab=vdd}
N 1780 -300 1760 -300 {lab=pb}
N 1760 -300 1760 -200 {lab=pb}
N 1820 -270 1820 -150 {lab=idtc}
N 1820 -150 1900 -150 {lab=idtc}
N 2120 -400 2120 -330 {lab=vdd}
N 2120 -330 2120 -300 {lab=vdd}
N 2080 -300 2060 -300 {lab=pb}
N 2060 -300 2060 -200 {lab=pb}
N 2120 -270 2120 -150 {lab=imon}
N 2120 -150 2200 -150 {lab=imon}
N 2420 -400 2420 -260 {lab=vdd}
N 2400 -230 2380 -230 {lab=vss}
N 2420 -200 2420 -140 {lab=vref}
N 2400 -110 2380 -110 {lab=vss}
N 2420 -80 2420 0 {lab=vrb}
N 2420 30 2420 60 {lab=vss}
N 2420 60 2420 500 {lab=vss}
N 2380 30 2340 30 {lab=en}
N 2420 -170 2980 -170 {lab=vref}
N 2980 -170 2980 80 {lab=vref}
N 2980 80 2960 80 {lab=vref}
N 2720 -400 2720 -330 {lab=vdd}
N 2720 -330 2720 -300 {lab=vdd}
N 2720 -270 2720 50 {lab=da}
N 2680 -300 2660 -300 {lab=da}
N 2660 -300 2660 -220 {lab=da}
N 2660 -220 2720 -220 {lab=da}
N 2720 -220 2860 -220 {lab=da}
N 2920 -400 2920 -330 {lab=vdd}
N 2920 -330 2920 -300 {lab=vdd}
N 2880 -300 2860 -300 {lab=da}
N 2860 -300 2860 -220 {lab=da}
N 2920 -270 2920 50 {lab=pg}
N 2720 80 2760 80 {lab=vss}
N 2920 80 2880 80 {lab=vss}
N 2720 110 2720 140 {lab=tail}
N 2720 140 2820 140 {lab=tail}
N 2820 140 2920 140 {lab=tail}
N 2920 140 2920 110 {lab=tail}
N 2820 170 2820 140 {lab=tail}
N 2820 200 2820 230 {lab=vss}
N 2820 230 2820 500 {lab=vss}
N 2780 200 2740 200 {lab=nb}
N 2680 80 2640 80 {lab=vr}
N 2640 80 2640 300 {lab=vr}
N 2640 300 3140 300 {lab=vr}
N 2920 -150 3160 -150 {lab=pg}
N 3100 -400 3100 -330 {lab=vdd}
N 3100 -330 3100 -300 {lab=vdd}
N 3100 -270 3100 -150 {lab=pg}
N 3060 -300 3020 -300 {lab=en}
N 3220 -400 3220 -330 {lab=vdd}
N 3220 -330 3220 -300 {lab=vdd}
N 3180 -300 3160 -300 {lab=pg}
N 3160 -300 3160 -150 {lab=pg}
N 3220 -270 3220 -190 {lab=vr}
N 3040 -120 3040 -150 {lab=pg}
N 3040 -60 3040 -20 {lab=cz}
N 3020 10 3000 10 {lab=vss}
N 3040 40 3040 100 {lab=vr}
N 3040 100 3140 100 {lab=vr}
N 3140 300 3140 100 {lab=vr}
N 3140 100 3140 -230 {lab=vr}
N 3140 -230 3220 -230 {lab=vr}
N 3220 -130 3220 -70 {lab=r1}
N 3220 -10 3220 50 {lab=r2}
N 3220 110 3220 150 {lab=r3}
N 3220 150 3340 150 {lab=r3}
N 3340 150 3340 180 {lab=r3}
N 3200 -160 3180 -160 {lab=vss}
N 3200 -40 3180 -40 {lab=vss}
N 3200 80 3180 80 {lab=vss}
N 3180 -160 3180 500 {lab=vss}
N 3340 240 3340 270 {lab=r4}
N 3340 330 3340 360 {lab=r5}
N 3340 420 3340 500 {lab=vss}
N 3320 210 3300 210 {lab=vss}
N 3320 300 3300 300 {lab=vss}
N 3320 390 3300 390 {lab=vss}
N 3300 210 3300 500 {lab=vss}
N 3520 -400 3520 -330 {lab=vdd}
N 3520 -330 3520 -300 {lab=vdd}
N 3480 -300 3460 -300 {lab=pg}
N 3460 -300 3460 -360 {lab=pg}
N 3460 -360 3160 -360 {lab=pg}
N 3160 -360 3160 -300 {lab=pg}
N 3520 -270 3520 -150 {lab=ipump}
N 3520 -150 3600 -150 {lab=ipump}
C {devices/ipin.sym} 60 -150 0 0 {name=p1 lab=en}
C {devices/opin.sym} 3600 -150 0 0 {name=p2 lab=ipump}
C {devices/opin.sym} 1900 -150 0 0 {name=p3 lab=idtc}
C {devices/opin.sym} 2200 -150 0 0 {name=p4 lab=imon}
C {devices/iopin.sym} -100 -400 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 500 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l1 lab=en_b}
T {enable inverter, minimum length} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M8 W=1 L=8 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l2 lab=en_b}
T {weak pull-up, about 1 uA (narrower bins fail the ss model check)} 380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l3 lab=en_b}
T {en low: start-up held off} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {releases the kick once the core runs} 600 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l4 lab=kick}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l30 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up pull-down} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l5 lab=en}
T {en low: mirrors shut} 820 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l6 lab=en_b}
T {en low: core gate low} 980 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M3 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {core mirror diode, wide for low vdsat} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 W=4 L=2 nf=1 mult=4 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l7 lab=vss}
T {core, four times M1} 1240 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l8 lab=ns}
C {sky130_fd_pr/res_high_po.sym} 1220 130 0 0 {name=R1 W=1.41 L=36.3 model=res_high_po spiceprefix=X mult=1}
T {sets the current, 1/(mu R^2)} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M4 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {core mirror} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {core diode, long for output resistance} 1540 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 -200 0 1 {name=l9 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M6 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output, matches M3, 1.5% over 0.3-1.3 V} 1760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M7 W=8 L=2 nf=1 mult=4 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output, matches M3, 1.5% over 0.3-1.3 V} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 -230 0 0 {name=R2 W=0.35 L=115.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 -230 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2420 -110 0 0 {name=R3 W=0.35 L=104.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 -110 0 0 {name=l11 lab=vss}
T {vref = 0.475 vdd, so that vr over R4 to R9 is 10.2 uA at tt} 2240 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l12 lab=vrb}
C {sky130_fd_pr/nfet_01v8.sym} 2400 30 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l13 lab=en}
T {en low: divider off; wide, so R3 sets the ratio} 2260 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -170 0 1 {name=l14 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M20 W=8 L=2 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -220 0 0 {name=l15 lab=da}
T {amplifier load, density of M22} 2560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M21 W=8 L=2 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {amplifier load} 2860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 80 0 0 {name=M18 W=8 L=1 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 80 0 1 {name=l16 lab=vss}
T {lvt pair, keeps the tail out of triode at 0.79 V} 2500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 80 0 1 {name=M19 W=8 L=1 nf=1 mult=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l18 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M17 W=4 L=2 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l19 lab=nb}
T {amplifier tail, copy of M1} 2840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l20 lab=en}
T {en low: pump current off} 2980 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 -150 0 1 {name=l21 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M22 W=8 L=2 nf=1 mult=2 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives vr; M5 copies it, long for matching} 3240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -90 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -20 0 0 {name=l22 lab=cz}
C {sky130_fd_pr/res_high_po.sym} 3040 10 0 0 {name=R10 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 10 0 0 {name=l23 lab=vss}
T {1 pF and 20k, about 1/gm of M22: 75 deg or more} 2900 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3140 -230 0 0 {name=l24 lab=vr}
C {sky130_fd_pr/res_high_po.sym} 3220 -160 0 0 {name=R4 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l25 lab=r1}
C {sky130_fd_pr/res_high_po.sym} 3220 -40 0 0 {name=R5 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3220 -10 0 1 {name=l26 lab=r2}
C {sky130_fd_pr/res_high_po.sym} 3220 80 0 0 {name=R6 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3220 110 0 1 {name=l27 lab=r3}
C {sky130_fd_pr/res_high_po.sym} 3340 210 0 0 {name=R7 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3340 240 0 1 {name=l28 lab=r4}
C {sky130_fd_pr/res_high_po.sym} 3340 300 0 0 {name=R8 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3340 330 0 1 {name=l29 lab=r5}
C {sky130_fd_pr/res_high_po.sym} 3340 390 0 0 {name=R9 W=1.41 L=59.6 model=res_high_po spiceprefix=X mult=1}
T {six units of the filter's R, so Icp R holds} 3380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=M5 W=8 L=2 nf=1 mult=2 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29 / 8'" nrs="'0.29 / 8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pump output, copy of M22} 3540 -360 0 0 0.2 0.2 {}
