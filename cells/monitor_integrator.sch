v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -200 -300 0 0 {name=p2 lab=window_b}
C {devices/ipin.sym} 1100 -200 0 0 {name=p3 lab=rst_b}
C {devices/ipin.sym} -200 300 0 0 {name=p4 lab=ng}
C {devices/opin.sym} 1600 -100 0 0 {name=p5 lab=node}
C {devices/iopin.sym} -200 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p7 lab=vss}
T {the source always conducts: into node while sel is low inside the window, else into vdd} -200 -580 0 0 0.3 0.3 {}
N -200 -300 -100 -300 {lab=window_b}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l1 lab=window_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mgpa W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 -60 0 0 {name=Mgpb W=4 L=0.15 nf=1 mult=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29 / 4'" nrs="'0.29 / 4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mgna W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=Mgnb W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate: sel low and window_b low make phase high.} -120 150 0 0 0.2 0.2 {}
T {series 4/0.15 pull-ups, so the rise keeps pace with the fall} -120 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=window_b}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 100 60 0 0 {name=l8 lab=window_b}
C {devices/lab_pin.sym} 140 90 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 140 60 0 1 {name=l10 lab=vss}
N -200 0 -20 0 {lab=sel}
N -20 -150 -20 0 {lab=sel}
N -20 0 -20 60 {lab=sel}
N 20 -120 60 -120 {lab=gate_m}
N 60 -120 60 -90 {lab=gate_m}
N 60 -30 60 0 {lab=phase}
N 20 0 60 0 {lab=phase}
N 20 0 20 30 {lab=phase}
N 60 0 140 0 {lab=phase}
N 140 0 140 30 {lab=phase}
N 140 0 280 0 {lab=phase}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=Mdnp W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=Mdnn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 550 -60 0 0 {name=Mdpp W=3 L=0.15 nf=1 mult=1 ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'" nrd="'0.29 / 3'" nrs="'0.29 / 3'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 550 60 0 0 {name=Mdpn W=1 L=0.15 nf=1 mult=1 ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29 / 1'" nrs="'0.29 / 1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two 3/1 inverters give the steering pair sharp complementary gates} 260 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 320 90 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 570 -90 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 570 90 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 570 60 0 1 {name=l18 lab=vss}
N 280 -60 280 0 {lab=phase}
N 280 0 280 60 {lab=phase}
N 320 -30 320 0 {lab=phase_n}
N 320 0 320 30 {lab=phase_n}
N 320 0 450 0 {lab=phase_n}
N 450 0 530 0 {lab=phase_n}
N 530 -60 530 0 {lab=phase_n}
N 530 0 530 60 {lab=phase_n}
N 570 -30 570 0 {lab=phase_p}
N 570 0 570 30 {lab=phase_p}
N 570 0 700 0 {lab=phase_p}
N 700 0 1060 0 {lab=phase_p}
N 1060 0 1060 100 {lab=phase_p}
N 1060 100 1080 100 {lab=phase_p}
N 450 0 450 -150 {lab=phase_n}
N 450 -150 860 -150 {lab=phase_n}
N 860 -150 860 100 {lab=phase_n}
N 860 100 880 100 {lab=phase_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mdump W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Mint W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steering pair 2/0.15: wide enough that the tail settles within} 700 330 0 0 0.2 0.2 {}
T {each edge, small beside the 1 pF node} 700 355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 70 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 100 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l21 lab=vss}
N 920 130 920 160 {lab=tail}
N 920 160 1020 160 {lab=tail}
N 1020 160 1120 160 {lab=tail}
N 1120 160 1120 130 {lab=tail}
N 1020 160 1020 200 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1000 230 0 0 {name=Msrc W=0.5 L=2 nf=1 mult=100 ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29 / 0.5'" nrs="'0.29 / 0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {source, 100 units like the diode: 10 uA} 1060 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 lab=vss}
N -200 300 960 300 {lab=ng}
N 960 300 960 230 {lab=ng}
N 960 230 980 230 {lab=ng}
N 1120 70 1120 -100 {lab=node}
N 1120 -100 1300 -100 {lab=node}
N 1300 -100 1450 -100 {lab=node}
N 1450 -100 1600 -100 {lab=node}
N 1300 -170 1300 -100 {lab=node}
N 1450 -100 1450 -30 {lab=node}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 0 {name=Mrst W=2 L=0.15 nf=1 mult=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29 / 2'" nrs="'0.29 / 2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset 2/0.15: about 5 ns to vdd with 1 pF, inside the reference cycle that start stays high} 1320 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l25 lab=vdd}
N 1100 -200 1260 -200 {lab=rst_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=Cint W=10 L=10 MF=5 spiceprefix=X}
T {5 MIM units of 10 x 10 um, 1 pF: 8 mV for each 1 % of duty over 40 ns} 1480 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1450 30 0 1 {name=l26 lab=vss}
