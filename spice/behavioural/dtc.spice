* behavioural digital-to-time converter, for loop bring-up only
* a 1 V/ns ramp starts at div's rising edge and fb rises where it crosses
* 0.3 V + code * fullscale / 256, with fullscale = 0.6 ns + gain * 4 ps
.subckt dtc div code0 code1 code2 code3 code4 code5 code6 code7 gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8 ibias fb vdd vss
.func on(x) {x > 0.9 ? 1 : 0}
ain [div fb] [ddiv dfb] dtc_adc
aone one dtc_high
arun one ddiv NULL dfb drun NULL dtc_flop
aout [drun] [run] dtc_dac
bcharge vss ramp i = on(v(run,vss)) * 1e-3
cramp ramp vss 1p
sreset ramp vss vss run dtc_reset
bcode code vss v = on(v(code0,vss)) + 2 * on(v(code1,vss)) + 4 * on(v(code2,vss)) + 8 * on(v(code3,vss)) + 16 * on(v(code4,vss)) + 32 * on(v(code5,vss)) + 64 * on(v(code6,vss)) + 128 * on(v(code7,vss))
bgain gain vss v = on(v(gain0,vss)) + 2 * on(v(gain1,vss)) + 4 * on(v(gain2,vss)) + 8 * on(v(gain3,vss)) + 16 * on(v(gain4,vss)) + 32 * on(v(gain5,vss)) + 64 * on(v(gain6,vss)) + 128 * on(v(gain7,vss)) + 256 * on(v(gain8,vss))
bfb fb vss v = v(vdd,vss) * 0.5 * (1 + tanh(200 * (v(ramp,vss) - 0.3 - v(code,vss) * (0.6 + v(gain,vss) * 0.004) / 256)))
rbias ibias vss 50k
.model dtc_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dtc_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model dtc_high d_pullup(load=0)
.model dtc_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-9 rise_delay=1e-12 fall_delay=1e-12)
.model dtc_reset sw(vt=-0.9 vh=0.01 ron=10 roff=1e12)
.ends dtc
