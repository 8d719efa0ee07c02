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

* fb-domain logic settings, with frac stepping at frac_step. The cosim wrapper starts the logic
* with its presets loaded when reset_n first rises.
vreset reset_analog 0 pwl(0 0 1p 0 2p {vdd})
vload load_analog 0 pwl(0 {vdd} {load_release} {vdd} {load_release + 100p} 0)
vlms lms_analog 0 {vdd * lms_setting}
voffset offset_analog 0 {vdd * offset_setting}
vn0 nint_a0 0 {vdd * bit(nint_setting, 0)}
vn1 nint_a1 0 {vdd * bit(nint_setting, 1)}
vn2 nint_a2 0 {vdd * bit(nint_setting, 2)}
vn3 nint_a3 0 {vdd * bit(nint_setting, 3)}
vf0 frac_a0 0 pwl(0 {vdd * bit(frac_before, 0)} {frac_step} {vdd * bit(frac_before, 0)} {frac_step + 100p} {vdd * bit(frac_after, 0)})
vf1 frac_a1 0 pwl(0 {vdd * bit(frac_before, 1)} {frac_step} {vdd * bit(frac_before, 1)} {frac_step + 100p} {vdd * bit(frac_after, 1)})
vf2 frac_a2 0 pwl(0 {vdd * bit(frac_before, 2)} {frac_step} {vdd * bit(frac_before, 2)} {frac_step + 100p} {vdd * bit(frac_after, 2)})
vf3 frac_a3 0 pwl(0 {vdd * bit(frac_before, 3)} {frac_step} {vdd * bit(frac_before, 3)} {frac_step + 100p} {vdd * bit(frac_after, 3)})
vf4 frac_a4 0 pwl(0 {vdd * bit(frac_before, 4)} {frac_step} {vdd * bit(frac_before, 4)} {frac_step + 100p} {vdd * bit(frac_after, 4)})
vf5 frac_a5 0 pwl(0 {vdd * bit(frac_before, 5)} {frac_step} {vdd * bit(frac_before, 5)} {frac_step + 100p} {vdd * bit(frac_after, 5)})
vf6 frac_a6 0 pwl(0 {vdd * bit(frac_before, 6)} {frac_step} {vdd * bit(frac_before, 6)} {frac_step + 100p} {vdd * bit(frac_after, 6)})
vf7 frac_a7 0 pwl(0 {vdd * bit(frac_before, 7)} {frac_step} {vdd * bit(frac_before, 7)} {frac_step + 100p} {vdd * bit(frac_after, 7)})
vf8 frac_a8 0 pwl(0 {vdd * bit(frac_before, 8)} {frac_step} {vdd * bit(frac_before, 8)} {frac_step + 100p} {vdd * bit(frac_after, 8)})
vf9 frac_a9 0 pwl(0 {vdd * bit(frac_before, 9)} {frac_step} {vdd * bit(frac_before, 9)} {frac_step + 100p} {vdd * bit(frac_after, 9)})
vf10 frac_a10 0 pwl(0 {vdd * bit(frac_before, 10)} {frac_step} {vdd * bit(frac_before, 10)} {frac_step + 100p} {vdd * bit(frac_after, 10)})
vf11 frac_a11 0 pwl(0 {vdd * bit(frac_before, 11)} {frac_step} {vdd * bit(frac_before, 11)} {frac_step + 100p} {vdd * bit(frac_after, 11)})
vf12 frac_a12 0 pwl(0 {vdd * bit(frac_before, 12)} {frac_step} {vdd * bit(frac_before, 12)} {frac_step + 100p} {vdd * bit(frac_after, 12)})
vf13 frac_a13 0 pwl(0 {vdd * bit(frac_before, 13)} {frac_step} {vdd * bit(frac_before, 13)} {frac_step + 100p} {vdd * bit(frac_after, 13)})
vf14 frac_a14 0 pwl(0 {vdd * bit(frac_before, 14)} {frac_step} {vdd * bit(frac_before, 14)} {frac_step + 100p} {vdd * bit(frac_after, 14)})
vf15 frac_a15 0 pwl(0 {vdd * bit(frac_before, 15)} {frac_step} {vdd * bit(frac_before, 15)} {frac_step + 100p} {vdd * bit(frac_after, 15)})
vf16 frac_a16 0 pwl(0 {vdd * bit(frac_before, 16)} {frac_step} {vdd * bit(frac_before, 16)} {frac_step + 100p} {vdd * bit(frac_after, 16)})
vg0 gain_preset_a0 0 {vdd * bit(gain_setting, 0)}
vg1 gain_preset_a1 0 {vdd * bit(gain_setting, 1)}
vg2 gain_preset_a2 0 {vdd * bit(gain_setting, 2)}
vg3 gain_preset_a3 0 {vdd * bit(gain_setting, 3)}
vg4 gain_preset_a4 0 {vdd * bit(gain_setting, 4)}
vg5 gain_preset_a5 0 {vdd * bit(gain_setting, 5)}
vg6 gain_preset_a6 0 {vdd * bit(gain_setting, 6)}
vg7 gain_preset_a7 0 {vdd * bit(gain_setting, 7)}
vg8 gain_preset_a8 0 {vdd * bit(gain_setting, 8)}
vt0 trim_preset_a0 0 {vdd * bit(trim_setting, 0)}
vt1 trim_preset_a1 0 {vdd * bit(trim_setting, 1)}
vt2 trim_preset_a2 0 {vdd * bit(trim_setting, 2)}
vt3 trim_preset_a3 0 {vdd * bit(trim_setting, 3)}
vt4 trim_preset_a4 0 {vdd * bit(trim_setting, 4)}
vt5 trim_preset_a5 0 {vdd * bit(trim_setting, 5)}
vt6 trim_preset_a6 0 {vdd * bit(trim_setting, 6)}
vt7 trim_preset_a7 0 {vdd * bit(trim_setting, 7)}

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* the logic takes the buffered reference that the phase detector sees, for the sign capture
aclock [fb xdut.ref reset_analog sign load_analog lms_analog offset_analog]
+ [fb_d ref_d reset_n_d sign_d load_d lms_d offset_d] to_logic
asetting [nint_a0 nint_a1 nint_a2 nint_a3
+ frac_a0 frac_a1 frac_a2 frac_a3 frac_a4 frac_a5 frac_a6 frac_a7 frac_a8
+ frac_a9 frac_a10 frac_a11 frac_a12 frac_a13 frac_a14 frac_a15 frac_a16
+ gain_preset_a0 gain_preset_a1 gain_preset_a2 gain_preset_a3 gain_preset_a4 gain_preset_a5 gain_preset_a6 gain_preset_a7 gain_preset_a8
+ trim_preset_a0 trim_preset_a1 trim_preset_a2 trim_preset_a3 trim_preset_a4 trim_preset_a5 trim_preset_a6 trim_preset_a7]
+ [nint0_d nint1_d nint2_d nint3_d
+ frac0_d frac1_d frac2_d frac3_d frac4_d frac5_d frac6_d frac7_d frac8_d
+ frac9_d frac10_d frac11_d frac12_d frac13_d frac14_d frac15_d frac16_d
+ gain_preset0_d gain_preset1_d gain_preset2_d gain_preset3_d gain_preset4_d gain_preset5_d gain_preset6_d gain_preset7_d gain_preset8_d
+ trim_preset0_d trim_preset1_d trim_preset2_d trim_preset3_d trim_preset4_d trim_preset5_d trim_preset6_d trim_preset7_d] to_logic

.model fb_logic d_cosim simulation="ivlng" sim_args=["fb_domain.vvp"] delay=1p
alogic [fb_d ref_d reset_n_d sign_d load_d lms_d offset_d
+ nint0_d nint1_d nint2_d nint3_d
+ frac0_d frac1_d frac2_d frac3_d frac4_d frac5_d frac6_d frac7_d frac8_d
+ frac9_d frac10_d frac11_d frac12_d frac13_d frac14_d frac15_d frac16_d
+ gain_preset0_d gain_preset1_d gain_preset2_d gain_preset3_d gain_preset4_d gain_preset5_d gain_preset6_d gain_preset7_d gain_preset8_d
+ trim_preset0_d trim_preset1_d trim_preset2_d trim_preset3_d trim_preset4_d trim_preset5_d trim_preset6_d trim_preset7_d]
+ [p0_l p1_l p2_l p3_l s_l
+ code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l
+ gain0_d gain1_d gain2_d gain3_d gain4_d gain5_d gain6_d gain7_d gain8_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d trim7_d cal_fail_d] fb_logic

* 1 ns stands in for the clock to output of the synthesized logic on p, s and code. gain and trim
* go straight on, because d_cosim shows every output at 0 until its own delay has passed, which
* would clear the preset gain for the first nanosecond. They are used an fb cycle after they change.
.model clock_to_output d_buffer rise_delay=1n fall_delay=1n
ap0_delay p0_l p0_d clock_to_output
ap1_delay p1_l p1_d clock_to_output
ap2_delay p2_l p2_d clock_to_output
ap3_delay p3_l p3_d clock_to_output
as_delay s_l s_d clock_to_output
acode0_delay code0_l code0_d clock_to_output
acode1_delay code1_l code1_d clock_to_output
acode2_delay code2_l code2_d clock_to_output
acode3_delay code3_l code3_d clock_to_output
acode4_delay code4_l code4_d clock_to_output
acode5_delay code5_l code5_d clock_to_output
acode6_delay code6_l code6_d clock_to_output
acode7_delay code7_l code7_d clock_to_output

* logic outputs, inverted, through kit inverters
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
aout [~p0_d ~p1_d ~p2_d ~p3_d ~s_d
+ ~code0_d ~code1_d ~code2_d ~code3_d ~code4_d ~code5_d ~code6_d ~code7_d
+ ~gain0_d ~gain1_d ~gain2_d ~gain3_d ~gain4_d ~gain5_d ~gain6_d ~gain7_d ~gain8_d
+ ~trim0_d ~trim1_d ~trim2_d ~trim3_d ~trim4_d ~trim5_d ~trim6_d ~trim7_d]
+ [p0_x p1_x p2_x p3_x s_x
+ code0_x code1_x code2_x code3_x code4_x code5_x code6_x code7_x
+ gain0_x gain1_x gain2_x gain3_x gain4_x gain5_x gain6_x gain7_x gain8_x
+ trim0_x trim1_x trim2_x trim3_x trim4_x trim5_x trim6_x trim7_x] from_logic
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
xgain0 gain0_x vss vss vdd vdd gain0 sky130_fd_sc_hd__inv_1
xgain1 gain1_x vss vss vdd vdd gain1 sky130_fd_sc_hd__inv_1
xgain2 gain2_x vss vss vdd vdd gain2 sky130_fd_sc_hd__inv_1
xgain3 gain3_x vss vss vdd vdd gain3 sky130_fd_sc_hd__inv_1
xgain4 gain4_x vss vss vdd vdd gain4 sky130_fd_sc_hd__inv_1
xgain5 gain5_x vss vss vdd vdd gain5 sky130_fd_sc_hd__inv_1
xgain6 gain6_x vss vss vdd vdd gain6 sky130_fd_sc_hd__inv_1
xgain7 gain7_x vss vss vdd vdd gain7 sky130_fd_sc_hd__inv_1
xgain8 gain8_x vss vss vdd vdd gain8 sky130_fd_sc_hd__inv_1
xtrim0 trim0_x vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xtrim1 trim1_x vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xtrim2 trim2_x vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xtrim3 trim3_x vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xtrim4 trim4_x vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
xtrim5 trim5_x vss vss vdd vdd trim5 sky130_fd_sc_hd__inv_1
xtrim6 trim6_x vss vss vdd vdd trim6 sky130_fd_sc_hd__inv_1
xtrim7 trim7_x vss vss vdd vdd trim7 sky130_fd_sc_hd__inv_1

* sign also loads a kit logic input
xsign sign vss vss vdd vdd sign_load sky130_fd_sc_hd__inv_1

* device bypass scatters the DTC's edges by up to 7 ps a period and makes the ring wander
.option method=trap bypass=0 klu
.save v(xdut.ref) v(fb) v(clk_out) v(xdut.vctrl) v(hold) v(xdut.div) v(xdut.xfilter.zero) v(sign)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(gain0) v(gain1) v(gain2) v(gain3) v(gain4) v(gain5) v(gain6) v(gain7) v(gain8) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)

.control
set num_threads=1

* ngspice drops trtol to 1 when XSPICE devices are present, which halves the time step of the
* whole transistor deck. At a 25 ps step, 7 gave DTC delays within about 5 ps rms of a run at 1.
set xtrtol=$&trtol_value
set wr_singlescale
set wr_vecnames
* setup.spice pins every node by .ic, from the whole deck's operating point and the settling
* deck's at this run's vctrl
tran $&step_value $&stop_value 0 $&step_value
wrdata loop_waves.txt v(xdut.ref) v(fb) v(clk_out) v(xdut.vctrl) v(hold) v(xdut.div) v(xdut.xfilter.zero) v(sign) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(gain0) v(gain1) v(gain2) v(gain3) v(gain4) v(gain5) v(gain6) v(gain7) v(gain8) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
rusage totiter
quit
.endc
.end
