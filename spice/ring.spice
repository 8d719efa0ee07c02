* ring oscillator: three pseudo-differential starved stages, band bank on every node

.subckt ring vctrl band0 band1 band2 band3 ph ph_b vdd vss
xbias vctrl band0 band1 band2 band3 vn vp bandb0 bandb1 bandb2 bandb3 vdd vss ring_bias

xstage1 ph ph_b n1 n1_b vn vp vdd vss ring_stage
xstage2 n1 n1_b n2 n2_b vn vp vdd vss ring_stage
xstage3 n2 n2_b ph ph_b vn vp vdd vss ring_stage

xbank1 n1 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vss ring_bank
xbank1_b n1_b band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vss ring_bank
xbank2 n2 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vss ring_bank
xbank2_b n2_b band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vss ring_bank
xbank3 ph band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vss ring_bank
xbank3_b ph_b band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vss ring_bank

* estimated wire loads
cw_n1 n1 vss 4f
cw_n1_b n1_b vss 4f
cw_n2 n2 vss 4f
cw_n2_b n2_b vss 4f
cw_ph ph vss 4f
cw_ph_b ph_b vss 4f
cw_vn vn vss 10f
cw_vp vp vss 10f
cw_bandb0 bandb0 vss 8f
cw_bandb1 bandb1 vss 8f
cw_bandb2 bandb2 vss 8f
cw_bandb3 bandb3 vss 8f
.ends ring
