venfracsynth supply power at 800 MHz, every block as transistors
.include setup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies: the ip through one meter a block, bench cells apart
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}
vground vss 0 0
vmeter_refbuf vdd vdd_refbuf 0
vmeter_pfd vdd vdd_pfd 0
vmeter_bias vdd vdd_bias 0
vmeter_pump vdd vdd_pump 0
vmeter_filter vdd vdd_filter 0
vmeter_ring vdd vdd_ring 0
vmeter_combiner vdd vdd_combiner 0
vmeter_prescaler vdd vdd_prescaler 0
vmeter_counters vdd vdd_counters 0
vmeter_dtc vdd vdd_dtc 0
vmeter_monitor vdd vdd_monitor 0

* the top level with its supply pin split per block (venfracsynth_metered, written by benches/power.py)
xdut ref_in clk_out en hold preset band0 band1 band2 band3 icp0 icp1 icp2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8
+ code0 code1 code2 code3 code4 code5 code6 code7 p0 p1 p2 p3 s fb sign
+ vdd_refbuf vdd_pfd vdd_bias vdd_pump vdd_filter vdd_ring vdd_combiner vdd_prescaler vdd_counters vdd_dtc vdd_monitor
+ vss venfracsynth_metered

* reference through 50 ohm and a kit inverter, ref_in rising at reference_delay + k*20 ns
vreference reference_source 0 pulse({vdd} 0 {reference_delay} 100p 100p 9.9n 20n)
rreference reference_source reference_drive 50
xreference reference_drive vss vss bench_vdd bench_vdd ref_in sky130_fd_sc_hd__inv_4

* output load: clock tree input and wire
xload clk_out vss vss bench_vdd bench_vdd clock_tree sky130_fd_sc_hd__clkbuf_16
cload clk_out vss 100f

* hold, from the logic, released at hold_release
vhold hold_source 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
xhold hold_source vss vss bench_vdd bench_vdd hold_middle sky130_fd_sc_hd__inv_1
xhold_out hold_middle vss vss bench_vdd bench_vdd hold sky130_fd_sc_hd__inv_1

* sign loads a logic input
xsign sign vss vss bench_vdd bench_vdd sign_load sky130_fd_sc_hd__inv_1

.option method=trap bypass=1 klu
.save v(xdut.ref) v(fb) v(clk_out) v(xdut.div) v(xdut.vctrl) v(hold) i(vsupply)
+ i(vmeter_refbuf) i(vmeter_pfd) i(vmeter_bias) i(vmeter_pump) i(vmeter_filter) i(vmeter_ring)
+ i(vmeter_combiner) i(vmeter_prescaler) i(vmeter_counters) i(vmeter_dtc) i(vmeter_monitor)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&step_value $&stop_value 0 $&step_value
wrdata power_waves.txt v(xdut.ref) v(fb) v(clk_out) v(xdut.div) v(xdut.vctrl) v(hold) i(vsupply) i(vmeter_refbuf) i(vmeter_pfd) i(vmeter_bias) i(vmeter_pump) i(vmeter_filter) i(vmeter_ring) i(vmeter_combiner) i(vmeter_prescaler) i(vmeter_counters) i(vmeter_dtc) i(vmeter_monitor)
rusage totiter
quit
.endc
.end
