venfracsynth settling run: transistor reference path, pump, filter, bias and DTC around a behavioural oscillator and dividers
.include setup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

vsupply vdd 0 {vdd}
vground vss 0 0

* transistor blocks, wired as in the top level
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 up up_b dn dn_b sign vdd vss pfd
xbias en ipump idtc imon vdd vss bias
xpump up up_b dn dn_b icp0 icp1 icp2 ipump vctrl vdd vss pump
xfilter vctrl preset vdd vss filter
xdtc div code0 code1 code2 code3 code4 code5 code6 code7
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8 idtc fb vdd vss dtc
cw_ref ref vss 8f
cw_fb fb vss 15f
cw_up up vss 4f
cw_up_b up_b vss 4f
cw_dn dn vss 4f
cw_dn_b dn_b vss 4f
cw_vctrl vctrl vss 15f
cw_div div vss 10f
cw_ipump ipump vss 20f
cw_idtc idtc vss 20f

* the oscillator's V-to-I loads vctrl as in the ring
xvtoi vctrl band0 band1 band2 band3 vn vp bandb0 bandb1 bandb2 bandb3 vdd vss ring_bias

* behavioural oscillator: phase in cycles, from the tuning fitted at this corner
bphase vss phase i = 1n * (oscillator_hz + oscillator_gain * (v(vctrl) - oscillator_vctrl))
cphase phase vss 1n

* behavioural dividers: div rises where the phase reaches the count, which the logic then moves on
bcount count vss v = v(count0) + 2 * v(count1) + 4 * v(count2) + 8 * v(count3) + 16 * v(count4)
+ + 32 * v(count5) + 64 * v(count6) + 128 * v(count7) + 256 * v(count8) + 512 * v(count9)
+ + 1024 * v(count10) + 2048 * v(count11) + 4096 * v(count12)
bdiv div vss v = v(vdd) * 0.5 * (1 + tanh(divider_sharpness * (v(phase) - v(count))))

* reference through 50 ohm and a kit inverter
vreference reference_source 0 pulse({vdd} 0 {reference_delay} 100p 100p 9.9n 20n)
rreference reference_source reference_drive 50
xreference reference_drive vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_4

* hold, from the logic, released at hold_release
vhold hold_source 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
xhold hold_source vss vss vdd vdd hold_middle sky130_fd_sc_hd__inv_1
xhold_out hold_middle vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
xsign sign vss vss vdd vdd sign_load sky130_fd_sc_hd__inv_1

* accumulator in the fb domain, with the dividers' count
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
afb [fb reset_analog div] [fb_d reset_n_d crossed_d] to_logic
asetting [nint_a0 nint_a1 nint_a2 nint_a3
+ frac_a0 frac_a1 frac_a2 frac_a3 frac_a4 frac_a5 frac_a6 frac_a7 frac_a8
+ frac_a9 frac_a10 frac_a11 frac_a12 frac_a13 frac_a14 frac_a15 frac_a16]
+ [nint0_d nint1_d nint2_d nint3_d
+ frac0_d frac1_d frac2_d frac3_d frac4_d frac5_d frac6_d frac7_d frac8_d
+ frac9_d frac10_d frac11_d frac12_d frac13_d frac14_d frac15_d frac16_d] to_logic

* 2 ns stands in for the dividers' reload, which ends the div pulse
.model settle_logic d_cosim simulation="ivlng" sim_args=["settle.vvp"] delay=2n
alogic [fb_d reset_n_d nint0_d nint1_d nint2_d nint3_d
+ frac0_d frac1_d frac2_d frac3_d frac4_d frac5_d frac6_d frac7_d frac8_d
+ frac9_d frac10_d frac11_d frac12_d frac13_d frac14_d frac15_d frac16_d crossed_d]
+ [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d
+ count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d count9_d
+ count10_d count11_d count12_d]
+ settle_logic

* code through kit inverters, as from the logic; the count only feeds the behavioural dividers
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model count_level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p
aout [~code0_d ~code1_d ~code2_d ~code3_d ~code4_d ~code5_d ~code6_d ~code7_d]
+ [code0_x code1_x code2_x code3_x code4_x code5_x code6_x code7_x] from_logic
acount [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d count9_d
+ count10_d count11_d count12_d]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12] count_level
xcode0 code0_x vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 code1_x vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 code2_x vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xcode3 code3_x vss vss vdd vdd code3 sky130_fd_sc_hd__inv_1
xcode4 code4_x vss vss vdd vdd code4 sky130_fd_sc_hd__inv_1
xcode5 code5_x vss vss vdd vdd code5 sky130_fd_sc_hd__inv_1
xcode6 code6_x vss vss vdd vdd code6 sky130_fd_sc_hd__inv_1
xcode7 code7_x vss vss vdd vdd code7 sky130_fd_sc_hd__inv_1

* device bypass shortens the DTC's full scale at this deck's step and scatters its edges
.option method=trap bypass=0 klu
.save v(ref) v(fb) v(vctrl) v(hold) v(div) v(xfilter.zero)

.control
set num_threads=1

* ngspice drops trtol to 1 when XSPICE devices are present; 2 gave DTC delays within about
* 8 ps rms of a run at 1 over 40 cycles, at 60 % of its CPU time, where 7 gave 30 ps
set xtrtol=2
set wr_singlescale
set wr_vecnames
* setup.spice pins every node by .ic at the operating point that benches/loop.py took in a
* one-step run of this deck
tran $&step_value $&stop_value 0 $&step_value
wrdata loop_settle_waves.txt v(ref) v(fb) v(vctrl) v(hold) v(div) v(xfilter.zero)
rusage totiter
quit
.endc
.end
