v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=imon}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=en}
C {devices/opin.sym} 800 -100 0 0 {name=p3 lab=ng}
C {devices/opin.sym} 200 200 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p6 lab=vss}
T {imon enters through the en switch into the diode of the integrators' mirror} -200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mbp W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mbn W=0.5 L=0.15 nf=1 mult=1 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {en inverter, minimum} -120 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
N -200 0 -20 0 {lab=en}
N -20 -60 -20 0 {lab=en}
N -20 0 -20 60 {lab=en}
N 20 -30 20 0 {lab=en_b}
N 20 0 20 30 {lab=en_b}
N 20 0 200 0 {lab=en_b}
N 200 0 200 130 {lab=en_b}
N 200 130 200 200 {lab=en_b}
N 200 130 540 130 {lab=en_b}
N 540 130 540 30 {lab=en_b}
N 540 30 560 30 {lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Men W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {en switch 1/0.15: 10 uA drops a few mV,} 440 -250 0 0 0.2 0.2 {}
T {and with en low imon rises to vdd with no current} 440 -225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l6 lab=vss}
N -200 -300 420 -300 {lab=imon}
N 420 -300 420 -230 {lab=imon}
N 420 -170 420 -100 {lab=ng}
N 420 -100 420 -30 {lab=ng}
N 380 0 380 -100 {lab=ng}
N 380 -100 420 -100 {lab=ng}
N 420 -100 600 -100 {lab=ng}
N 600 -100 700 -100 {lab=ng}
N 700 -100 800 -100 {lab=ng}
N 700 -170 700 -100 {lab=ng}
N 600 -100 600 0 {lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mdiode W=0.5 L=2 nf=1 mult=100 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 100 units of 0.5/2: the same unit as every} 250 200 0 0 0.2 0.2 {}
T {source and DAC bit, so 100 units carry imon} 250 225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=Mpd W=0.42 L=0.15 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29 / 0.42'" nrs="'0.29 / 0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down, minimum: holds ng at vss while en is low} 630 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 60 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=Ckick W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l11 lab=en}
T {kick 17 x 17 um, about 0.6 pF: en's rise lifts ng near its working point,} 740 -290 0 0 0.2 0.2 {}
T {so the source gates settle within the reference cycle before the first comparison} 740 -265 0 0 0.2 0.2 {}
