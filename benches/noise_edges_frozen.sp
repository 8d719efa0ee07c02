* venfracsynth reference buffer stages and the first DTC cell held where their outputs switch
.include setup.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* one refbuf a stage: ref_in, the stage input and, through a noiseless 1 ohm, its output held
vrefin1 ref_in1 0 dc {refin1} ac 1
vhold1 hold1 0 dc {mid}
rsense1 xref1.sy hold1 1 noisy=0
xref1 ref_in1 ref1 vdd 0 refbuf

vrefin2 ref_in2 0 dc {refin2}
vin2 xref2.sy 0 dc {input2}
vhold2 hold2 0 dc {mid}
rsense2 xref2.rb1 hold2 1 noisy=0
xref2 ref_in2 ref2 vdd 0 refbuf

vrefin3 ref_in3 0 dc {refin3}
vin3 xref3.rb1 0 dc {input3}
vhold3 hold3 0 dc {mid}
rsense3 xref3.rb2 hold3 1 noisy=0
xref3 ref_in3 ref3 vdd 0 refbuf

vrefin4 ref_in4 0 dc {refin4}
vin4 xref4.rb2 0 dc {input4}
vhold4 hold4 0 dc {mid}
rsense4 ref4 hold4 1 noisy=0
xref4 ref_in4 ref4 vdd 0 refbuf

* DTC: clear released and the first cell firing, its node held at the threshold of its watch inverter
xbias vdd ipump idtc imon vdd 0 bias
xpumpdiode ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xmondiode imon imon 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xdtc 0 code0 code1 code2 code3 code4 code5 code6 code7 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8
+ idtc fb vdd 0 dtc
vclear xdtc.clear 0 dc 0
vfire xdtc.in0 0 dc 0
vhold_dtc hold_dtc 0 dc {mid}
rsense_dtc xdtc.x_c7a hold_dtc 1 noisy=0

.csparam half={mid}
.csparam supply={vdd}

.control
set num_threads=1
set filetype=ascii
dc vhold_dtc 0 $&supply 1m
meas dc dtc_trip when v(xdtc.y1_c7a)=$&half fall=1
let trip = dtc_trip
echo dtc_trip = $&trip
alter vhold_dtc dc = trip
op
let stage_current = i(vhold1)
echo current_ref1 = $&stage_current
let stage_current = i(vhold2)
echo current_ref2 = $&stage_current
let stage_current = i(vhold3)
echo current_ref3 = $&stage_current
let stage_current = i(vhold4)
echo current_ref4 = $&stage_current
let stage_current = i(vhold_dtc)
echo current_dtc = $&stage_current
noise v(xref1.sy,hold1) vrefin1 dec 5 1e3 1e9 1
setplot previous
write noise_ref1.raw
destroy all
noise v(xref2.rb1,hold2) vrefin1 dec 5 1e3 1e9 1
setplot previous
write noise_ref2.raw
destroy all
noise v(xref3.rb2,hold3) vrefin1 dec 5 1e3 1e9 1
setplot previous
write noise_ref3.raw
destroy all
noise v(ref4,hold4) vrefin1 dec 5 1e3 1e9 1
setplot previous
write noise_ref4.raw
destroy all
noise v(xdtc.x_c7a,hold_dtc) vrefin1 dec 5 1e3 1e9 1
setplot previous
write noise_dtc.raw
.endc
.end
