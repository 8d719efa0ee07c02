* behavioural ring oscillator, for loop bring-up only
* f = 330 MHz * 1.105^band * (1 + 0.22 / V * (vctrl - 0.9 V))
.subckt ring vctrl band0 band1 band2 band3 ph ph_b vdd vss
.func on(x) {x > 0.9 ? 1 : 0}
bcontrol control vss v = max(1, 330 * pow(1.105, on(v(band0,vss)) + 2 * on(v(band1,vss)) + 4 * on(v(band2,vss)) + 8 * on(v(band3,vss))) * (1 + 0.22 * (v(vctrl,vss) - 0.9)))
aosc control dph ring_osc
aout [dph] [ph] ring_dac
ainv dph dph_b ring_inv
aoutb [dph_b] [ph_b] ring_dac
.model ring_osc d_osc(cntl_array=[0 1 4000] freq_array=[1e6 1e6 4e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model ring_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model ring_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends ring
