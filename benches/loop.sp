venfracsynth closed loop from preset codes and voltages
.include setup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

vsupply vdd 0 {vdd}
vground vss 0 0

xdut ref_in clk_out en hold preset band0 band1 band2 band3 icp0 icp1 icp2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8
+ code0 code1 code2 code3 code4 code5 code6 code7 p0 p1 p2 p3 s fb sign vdd vss venfracsynth

* reference through 50 ohm and a kit inverter, ref_in rising at reference_delay + k*20 ns
vreference reference_source 0 pulse({vdd} 0 {reference_delay} 100p 100p 9.9n 20n)
rreference reference_source reference_drive 50
xreference reference_drive vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_4

* output load: clock tree input and wire
xload clk_out vss vss vdd vdd clock_tree sky130_fd_sc_hd__clkbuf_16
cload clk_out vss 100f

* hold, from the logic, released at hold_release
vhold hold_source 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
xhold hold_source vss vss vdd vdd hold_middle sky130_fd_sc_hd__inv_1
xhold_out hold_middle vss vss vdd vdd hold sky130_fd_sc_hd__inv_1

* accumulator in the fb domain
vreset reset_analog 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
vn0 nint_a0 0 {vdd * bit(nint_setting, 0)}
vn1 nint_a1 0 {vdd * bit(nint_setting, 1)}
vn2 nint_a2 0 {vdd * bit(nint_setting, 2)}
vn3 nint_a3 0 {vdd * bit(nint_setting, 3)}
vf0 frac_a0 0 {vdd * bit(frac_setting, 0)}
vf1 frac_a1 0 {vdd * bit(frac_setting, 1)}
vf2 frac_a2 0 {vdd * bit(frac_setting, 2)}
vf3 frac_a3 0 {vdd * bit(frac_setting, 3)}
vf4 frac_a4 0 {vdd * bit(frac_setting, 4)}
vf5 frac_a5 0 {vdd * bit(frac_setting, 5)}
vf6 frac_a6 0 {vdd * bit(frac_setting, 6)}
vf7 frac_a7 0 {vdd * bit(frac_setting, 7)}
vf8 frac_a8 0 {vdd * bit(frac_setting, 8)}
vf9 frac_a9 0 {vdd * bit(frac_setting, 9)}
vf10 frac_a10 0 {vdd * bit(frac_setting, 10)}
vf11 frac_a11 0 {vdd * bit(frac_setting, 11)}
vf12 frac_a12 0 {vdd * bit(frac_setting, 12)}
vf13 frac_a13 0 {vdd * bit(frac_setting, 13)}
vf14 frac_a14 0 {vdd * bit(frac_setting, 14)}
vf15 frac_a15 0 {vdd * bit(frac_setting, 15)}
vf16 frac_a16 0 {vdd * bit(frac_setting, 16)}

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
afb [fb reset_analog] [fb_d reset_n_d] to_logic
asetting [nint_a0 nint_a1 nint_a2 nint_a3
+ frac_a0 frac_a1 frac_a2 frac_a3 frac_a4 frac_a5 frac_a6 frac_a7 frac_a8
+ frac_a9 frac_a10 frac_a11 frac_a12 frac_a13 frac_a14 frac_a15 frac_a16]
+ [nint0_d nint1_d nint2_d nint3_d
+ frac0_d frac1_d frac2_d frac3_d frac4_d frac5_d frac6_d frac7_d frac8_d
+ frac9_d frac10_d frac11_d frac12_d frac13_d frac14_d frac15_d frac16_d] to_logic

* 1 ns stands in for the clock to output of the synthesized logic
.model accumulator d_cosim simulation="ivlng" sim_args=["accumulator.vvp"] delay=1n
aaccumulator [fb_d reset_n_d nint0_d nint1_d nint2_d nint3_d
+ frac0_d frac1_d frac2_d frac3_d frac4_d frac5_d frac6_d frac7_d frac8_d
+ frac9_d frac10_d frac11_d frac12_d frac13_d frac14_d frac15_d frac16_d]
+ [p0_d p1_d p2_d p3_d s_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ accumulator

* logic outputs, inverted, through kit inverters
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
aout [~p0_d ~p1_d ~p2_d ~p3_d ~s_d ~code0_d ~code1_d ~code2_d ~code3_d ~code4_d ~code5_d ~code6_d ~code7_d]
+ [p0_x p1_x p2_x p3_x s_x code0_x code1_x code2_x code3_x code4_x code5_x code6_x code7_x] from_logic
xp0 p0_x vss vss vdd vdd p0 sky130_fd_sc_hd__inv_1
xp1 p1_x vss vss vdd vdd p1 sky130_fd_sc_hd__inv_1
xp2 p2_x vss vss vdd vdd p2 sky130_fd_sc_hd__inv_1
xp3 p3_x vss vss vdd vdd p3 sky130_fd_sc_hd__inv_1
xs s_x vss vss vdd vdd s sky130_fd_sc_hd__inv_1
xcode0 code0_x vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 code1_x vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 code2_x vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xcode3 code3_x vss vss vdd vdd code3 sky130_fd_sc_hd__inv_1
xcode4 code4_x vss vss vdd vdd code4 sky130_fd_sc_hd__inv_1
xcode5 code5_x vss vss vdd vdd code5 sky130_fd_sc_hd__inv_1
xcode6 code6_x vss vss vdd vdd code6 sky130_fd_sc_hd__inv_1
xcode7 code7_x vss vss vdd vdd code7 sky130_fd_sc_hd__inv_1

* sign loads a logic input
xsign sign vss vss vdd vdd sign_load sky130_fd_sc_hd__inv_1

.option method=trap bypass=1 klu
.save v(xdut.ref) v(fb) v(clk_out) v(xdut.vctrl) v(hold) v(xdut.div) v(xdut.xfilter.zero)

.control
set num_threads=1

* ngspice drops trtol to 1 when XSPICE devices are present, which halves the time step of
* the whole transistor deck; at this 25 ps step the default of 7 gave DTC delays within about
* 5 ps rms of a run at 1 over 40 cycles
set xtrtol=7
set wr_singlescale
set wr_vecnames
* setup.spice pins every node that this deck shares with the settling deck by .ic, at that deck's
* operating point; gmin stepping then has only the ring, combiner and dividers left to solve
tran $&step_value $&stop_value 0 $&step_value
wrdata loop_waves.txt v(xdut.ref) v(fb) v(clk_out) v(xdut.vctrl) v(hold) v(xdut.div) v(xdut.xfilter.zero)
rusage totiter
quit
.endc
.end
