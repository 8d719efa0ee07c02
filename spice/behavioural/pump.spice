* behavioural charge pump, for loop bring-up only
.subckt pump up up_b dn dn_b icp0 icp1 icp2 ibias vctrl vdd vss
.func on(x) {0.5 * (1 + tanh(40 * (x - 0.9)))}
bsource vdd vctrl i = (25e-6 + 12.5e-6 * (on(v(icp0,vss)) + 2 * on(v(icp1,vss)) + 4 * on(v(icp2,vss)))) * on(v(up,vss))
bsink vctrl vss i = (25e-6 + 12.5e-6 * (on(v(icp0,vss)) + 2 * on(v(icp1,vss)) + 4 * on(v(icp2,vss)))) * on(v(dn,vss))
rbias ibias vss 50k
.ends pump
