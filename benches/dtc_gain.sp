DTC full scale at a list of gain codes
.include setup.spice
.include stimulus.spice

* supplies, the DTC on its own meter
vdd vdd 0 {vdd}
vdtc vdd vdd_dtc 0

* divider edge through 50 ohm and a kit inverter, high for 3 ns
vref ref_in 0 pulse({vdd} 0 {first_edge} 80p 80p 3n {period})
rref ref_in ref_r 50
xdivdrv ref_r 0 0 vdd vdd div sky130_fd_sc_hd__inv_4

* accumulator and gain register outputs
xcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_1
xcode3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_1
xcode4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_1
xcode5 code5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_1
xcode6 code6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_1
xcode7 code7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_1
xgain0 gain0_in 0 0 vdd vdd gain0 sky130_fd_sc_hd__inv_1
xgain1 gain1_in 0 0 vdd vdd gain1 sky130_fd_sc_hd__inv_1
xgain2 gain2_in 0 0 vdd vdd gain2 sky130_fd_sc_hd__inv_1
xgain3 gain3_in 0 0 vdd vdd gain3 sky130_fd_sc_hd__inv_1
xgain4 gain4_in 0 0 vdd vdd gain4 sky130_fd_sc_hd__inv_1
xgain5 gain5_in 0 0 vdd vdd gain5 sky130_fd_sc_hd__inv_1
xgain6 gain6_in 0 0 vdd vdd gain6 sky130_fd_sc_hd__inv_1
xgain7 gain7_in 0 0 vdd vdd gain7 sky130_fd_sc_hd__inv_1
xgain8 gain8_in 0 0 vdd vdd gain8 sky130_fd_sc_hd__inv_1

* bias block, its other outputs into diode loads
ven en_in 0 0
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xbias en ipump idtc imon vdd 0 bias
xpumpdiode ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmondiode imon imon 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1

xdtc div code0 code1 code2 code3 code4 code5 code6 code7 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8
+ idtc fb vdd_dtc 0 dtc

* phase detector and fb-domain clock inputs, 10 fF of wire
xwire fb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
xpfdin fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_2
xclkin fb 0 0 vdd vdd fb_clk sky130_fd_sc_hd__inv_2

.csparam vdd_level={vdd}

* the start latch has a third DC solution halfway between its states, whose first firing disturbs
* the next two periods by several ps, so the operating point is taken with the latch reset
.nodeset v(xdtc.q)=0 v(xdtc.qb)={vdd}

* trtol=1 with reltol=3e-4 keeps delays within 0.4 ps of a reltol=1e-4 run, and klu moves them by
* less than that
.option method=trap reltol=3e-4 trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
while index < gain_count
  let gain = gain_list[index]
  let level = vdd_level*(1 - floor(gain/1) + 2*floor(gain/2))
  alter vgain0 dc = $&level
  let level = vdd_level*(1 - floor(gain/2) + 2*floor(gain/4))
  alter vgain1 dc = $&level
  let level = vdd_level*(1 - floor(gain/4) + 2*floor(gain/8))
  alter vgain2 dc = $&level
  let level = vdd_level*(1 - floor(gain/8) + 2*floor(gain/16))
  alter vgain3 dc = $&level
  let level = vdd_level*(1 - floor(gain/16) + 2*floor(gain/32))
  alter vgain4 dc = $&level
  let level = vdd_level*(1 - floor(gain/32) + 2*floor(gain/64))
  alter vgain5 dc = $&level
  let level = vdd_level*(1 - floor(gain/64) + 2*floor(gain/128))
  alter vgain6 dc = $&level
  let level = vdd_level*(1 - floor(gain/128) + 2*floor(gain/256))
  alter vgain7 dc = $&level
  let level = vdd_level*(1 - floor(gain/256) + 2*floor(gain/512))
  alter vgain8 dc = $&level
  tran 10p $&tstop 0 1n
  set suffix = "$&index"
  wrdata gain_{$suffix}.txt v(div) v(fb) v(xdtc.q)
  let index = index + 1
end
.endc
.end
