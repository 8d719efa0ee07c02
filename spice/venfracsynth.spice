* venfracsynth top level: every analog block of the loop, with estimated wire loads
.subckt venfracsynth ref_in clk_out en hold preset band0 band1 band2 band3 icp0 icp1 icp2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8
+ code0 code1 code2 code3 code4 code5 code6 code7 p0 p1 p2 p3 s fb sign vdd vss

* reference path
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 up up_b dn dn_b sign vdd vss pfd

* pump, filter and bias
xbias en ipump idtc imon vdd vss bias
xpump up up_b dn dn_b icp0 icp1 icp2 ipump vctrl vdd vss pump
xfilter vctrl preset vdd vss filter

* oscillator and output
xring vctrl band0 band1 band2 band3 ph ph_b vdd vss ring
xcombiner ph ph_b clk_out vdd vss combiner

* divider and dtc
xprescaler clk_out mc prescaled vdd vss prescaler
xcounters prescaled p0 p1 p2 p3 s mc div vdd vss counters
xdtc div code0 code1 code2 code3 code4 code5 code6 code7
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8 idtc fb vdd vss dtc

* duty-cycle monitor on the output, fed by the bias block. The deck has no monitor logic, so en is
* held low: no bias current flows, and only the slicer's two inverters follow clk_out.
xmonitor clk_out vss vss vss vss vss vss vss vss vss mon_cmp imon vdd vss monitor

* estimated wire loads of the routes between blocks, about 0.1 fF/um plus vias. The drawn dtc's
* extraction carries its wiring up to its pins, so fb, div and idtc keep their routes here.
cw_ref ref vss 8f
cw_fb fb vss 15f
cw_up up vss 4f
cw_up_b up_b vss 4f
cw_dn dn vss 4f
cw_dn_b dn_b vss 4f
cw_vctrl vctrl vss 15f
cw_ph ph vss 3f
cw_ph_b ph_b vss 3f
cw_clk clk_out vss 10f
cw_prescaled prescaled vss 5f
cw_mc mc vss 4f
cw_div div vss 10f
cw_ipump ipump vss 20f
cw_idtc idtc vss 20f
cw_imon imon vss 20f
cw_mon_cmp mon_cmp vss 3f
.ends venfracsynth
