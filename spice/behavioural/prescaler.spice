* behavioural prescaler for loop bring-up: passes the clock on, the counters count it all
.subckt prescaler clk mc out vdd vss
bout out vss v = v(clk,vss)
.ends prescaler
