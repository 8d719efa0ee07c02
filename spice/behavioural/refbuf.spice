* behavioural reference buffer, for loop bring-up only
.subckt refbuf ref_in ref vdd vss
bout ref vss v = v(vdd,vss) * 0.5 * (1 + tanh(40 * (v(ref_in,vss) - 0.5 * v(vdd,vss))))
.ends refbuf
