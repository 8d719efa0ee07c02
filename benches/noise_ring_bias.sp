* venfracsynth ring bias noise: V-to-I and starving diodes with the stages' gates as their load
.include setup.spice

vsupply vdd 0 {vdd}
vtune vctrl 0 dc {vctrl} ac 1
xcode band0 band1 band2 band3 vdd 0 band_code
xbias vctrl band0 band1 band2 band3 vn vp bandb0 bandb1 bandb2 bandb3 vdd 0 ring_bias

* three stages with their inputs at the rails load vn and vp as the running ring does
xload1 0 vdd n1 n1_b vn vp vdd 0 ring_stage
xload2 vdd 0 n2 n2_b vn vp vdd 0 ring_stage
xload3 0 vdd n3 n3_b vn vp vdd 0 ring_stage
cw_vn vn 0 10f
cw_vp vp 0 10f

* frequency deviation in Hz, from the sensitivities to vn and vp that the kicks and the held stages give
bfm fm 0 v={kfn}*v(vn)+{kfp}*v(vp)

.control
set num_threads=1
set filetype=ascii
.include points.ctl
op
let bias_vn = v(vn)
let bias_vp = v(vp)
echo bias_vn = $&bias_vn
echo bias_vp = $&bias_vp
alter vtune dc = vstep
op
let bias_vn = v(vn)
let bias_vp = v(vp)
echo bias_vn_step = $&bias_vn
echo bias_vp_step = $&bias_vp
alter vtune dc = vtune0
noise v(fm) vtune dec 5 1e3 1e9 1
setplot previous
write noise_bias.raw
.endc
.end
