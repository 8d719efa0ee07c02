accumulator in d_cosim driving kit inverters, 799 MHz channel
.include setup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param nint_setting=15 frac_setting=64225
.param period=20n first_edge=5n release=35n
.csparam nint_value={nint_setting}
.csparam frac_value={frac_setting}
.csparam period_value={period}
.csparam first_edge_value={first_edge}
.csparam release_value={release}
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

vsupply vdd 0 {vdd}

* fb clock through 50 ohm and a kit inverter, rising at first_edge + k*period
vclock clock_source 0 pulse({vdd} 0 {first_edge} 100p 100p {period/2 - 100p} {period})
rclock clock_source clock_in 50
xclock clock_in 0 0 vdd vdd fb_analog sky130_fd_sc_hd__inv_4

* reset held low over the first two fb edges
vreset reset_analog 0 pwl(0 0 {release} 0 {release + 100p} {vdd})

* channel setting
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

* into the logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
afb [fb_analog reset_analog] [fb reset_n] to_logic
asetting [nint_a0 nint_a1 nint_a2 nint_a3
+ frac_a0 frac_a1 frac_a2 frac_a3 frac_a4 frac_a5 frac_a6 frac_a7 frac_a8
+ frac_a9 frac_a10 frac_a11 frac_a12 frac_a13 frac_a14 frac_a15 frac_a16]
+ [nint0 nint1 nint2 nint3
+ frac0 frac1 frac2 frac3 frac4 frac5 frac6 frac7 frac8
+ frac9 frac10 frac11 frac12 frac13 frac14 frac15 frac16] to_logic

* accumulator, with 1 ns standing in for the clock to output of the synthesized logic
.model accumulator d_cosim simulation="ivlng" sim_args=["accumulator.vvp"] delay=1n
aaccumulator [fb reset_n nint0 nint1 nint2 nint3
+ frac0 frac1 frac2 frac3 frac4 frac5 frac6 frac7 frac8
+ frac9 frac10 frac11 frac12 frac13 frac14 frac15 frac16]
+ [p0_d p1_d p2_d p3_d s_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ accumulator

* out of the logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
aout [p0_d p1_d p2_d p3_d s_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d]
+ [p0_x p1_x p2_x p3_x s_x code0_x code1_x code2_x code3_x code4_x code5_x code6_x code7_x] from_logic

* output inverter pairs
.subckt buffer_pair in out vdd vss
xfirst in vss vss vdd vdd middle sky130_fd_sc_hd__inv_1
xsecond middle vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends
xp0 p0_x p0 vdd 0 buffer_pair
xp1 p1_x p1 vdd 0 buffer_pair
xp2 p2_x p2 vdd 0 buffer_pair
xp3 p3_x p3 vdd 0 buffer_pair
xs s_x s vdd 0 buffer_pair
xcode0 code0_x code0 vdd 0 buffer_pair
xcode1 code1_x code1 vdd 0 buffer_pair
xcode2 code2_x code2 vdd 0 buffer_pair
xcode3 code3_x code3 vdd 0 buffer_pair
xcode4 code4_x code4 vdd 0 buffer_pair
xcode5 code5_x code5 vdd 0 buffer_pair
xcode6 code6_x code6 vdd 0 buffer_pair
xcode7 code7_x code7 vdd 0 buffer_pair

.option method=trap
.control
set num_threads=1
let cycles = 60
let stop = first_edge_value + (cycles + 2) * period_value
tran 10p $&stop 0 20p

meas tran supply find v(vdd) at=1n
let half = supply / 2
let code_value = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)) / supply
let modulus_value = (2*v(p0) + 4*v(p1) + 8*v(p2) + 16*v(p3) + v(s)) / supply

* outputs held during reset
let sample = release_value - 2n
let code_seen = -1
let modulus_seen = -1
meas tran code_seen find code_value at=$&sample
meas tran modulus_seen find modulus_value at=$&sample
let reset_errors = (abs(code_seen) gt 0.25) + (abs(modulus_seen - nint_value) gt 0.25)

* sequence after release, sampled 15 ns after each fb edge
let first_active = first_edge_value + 2 * period_value
let acc = 0
let code_errors = 0
let modulus_errors = 0
let carries = 0
let k = 0
while k < cycles
  let sample = first_active + k * period_value + 15n
  let code_expected = floor(acc / 256)
  let total = acc + frac_value
  let carry = floor(total / 65536)
  let acc = total - 65536 * carry
  let modulus_expected = nint_value + carry
  let carries = carries + carry
  let code_seen = -1
  let modulus_seen = -1
  meas tran code_seen find code_value at=$&sample
  meas tran modulus_seen find modulus_value at=$&sample
  if abs(code_seen - code_expected) gt 0.25
    let code_errors = code_errors + 1
    echo mismatch at fb edge $&k: code $&code_seen, expected $&code_expected
  end
  if abs(modulus_seen - modulus_expected) gt 0.25
    let modulus_errors = modulus_errors + 1
    echo mismatch at fb edge $&k: modulus $&modulus_seen, expected $&modulus_expected
  end
  let k = k + 1
end

* delays from fb to the inverter outputs, at the second active edge (code 0 to 250, N 15 to 16)
* and at the fiftieth, the first without a carry (N 16 to 15)
let code_delay = -1
let p3_rise_delay = -1
let p3_fall_delay = -1
meas tran code_delay trig v(fb_analog) val=$&half rise=4 targ v(code7) val=$&half rise=1
meas tran p3_rise_delay trig v(fb_analog) val=$&half rise=4 targ v(p3) val=$&half rise=1
meas tran p3_fall_delay trig v(fb_analog) val=$&half rise=52 targ v(p3) val=$&half fall=1

echo cosim_demo.carries = $&carries
echo cosim_demo.reset_errors = $&reset_errors
echo cosim_demo.code_errors = $&code_errors
echo cosim_demo.modulus_errors = $&modulus_errors
let code_delay_ns = code_delay * 1e9
let p3_rise_delay_ns = p3_rise_delay * 1e9
let p3_fall_delay_ns = p3_fall_delay * 1e9
echo cosim_demo.code_delay_ns = $&code_delay_ns
echo cosim_demo.p3_rise_delay_ns = $&p3_rise_delay_ns
echo cosim_demo.p3_fall_delay_ns = $&p3_fall_delay_ns

* a missing or short co-simulation only warns in ngspice, so any mismatch or failed measure ends the run here
let failures = reset_errors + code_errors + modulus_errors
let failures = failures + (code_delay le 0) + (p3_rise_delay le 0) + (p3_fall_delay le 0)
if failures > 0
  echo cosim_demo failed
  quit 1
end
.endc
.end
