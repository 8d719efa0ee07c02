* venfracsynth reference buffer and DTC edges, for the slopes and trip points that their noise runs hold
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* reference through 50 ohm and a kit inverter with 20 fF of MIM, into refbuf and the pfd
vref refsrc 0 pulse({vdd} 0 {edge} 80p 80p 10n 20n)
rref refsrc refr 50
xrefdrv refr 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_2
xref_wire ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrefbuf ref_in ref vdd 0 refbuf
xpfd ref 0 vdd 0 0 0 0 0 0 0 vdd up up_b dn dn_b sign vdd 0 pfd

* divider edge through 50 ohm and a kit inverter, gain and code from kit inverters
vdiv divsrc 0 pulse({vdd} 0 {edge} 80p 80p 3n 20n)
rdiv divsrc divr 50
xdivdrv divr 0 0 vdd vdd div sky130_fd_sc_hd__inv_4
xbias vdd ipump idtc imon vdd 0 bias
xpumpdiode ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmondiode imon imon 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xdtc div code0 code1 code2 code3 code4 code5 code6 code7 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8
+ idtc fb vdd 0 dtc
xwire fb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xpfdin fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_2
xclkin fb 0 0 vdd vdd fb_clk sky130_fd_sc_hd__inv_2

* the start latch has three operating points with div and fb low; lead it to its reset state
.nodeset v(xdtc.q)=0 v(xdtc.qb)={vdd}
.option method=trap reltol=1e-4
.control
set num_threads=1
tran 2p $&run_stop 0 2p
set wr_singlescale
set wr_vecnames
wrdata noise_edges.dat v(ref_in) v(xrefbuf.sy) v(xrefbuf.rb1) v(xrefbuf.rb2) v(ref) v(div) v(fb) v(xdtc.in0)
+ v(xdtc.x_c7a) v(xdtc.x_c6a) v(xdtc.x_c7b) v(xdtc.x_fine) v(xdtc.x_c5) v(xdtc.x_c7c) v(xdtc.x_c6b) v(xdtc.x_c7d)
+ v(xdtc.x_dum) v(xdtc.y1_c7a) v(xdtc.y1_c6a) v(xdtc.y1_c7b) v(xdtc.y1_fine) v(xdtc.y1_c5) v(xdtc.y1_c7c)
+ v(xdtc.y1_c6b) v(xdtc.y1_c7d) v(xdtc.y1_dum)
.endc
.end
