* behavioural bias, for loop bring-up only
.subckt bias en ipump idtc imon vdd vss
ipump vdd ipump 10u
idtc vdd idtc 10u
imon vdd imon 10u
.ends bias
