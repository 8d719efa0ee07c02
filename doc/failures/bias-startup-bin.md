# Bias start-up pull-up fails the slow model check

Seen: the bias netlist ran at tt and ff, but at ss ngspice stopped with a fatal BSIM4 parameter check (negative Pclm) on the start-up pull-up, a pfet_01v8 of W = 0.42 um and L = 20 um.

Cause: that width and length fall in a model bin whose ss parameters are out of range. The device was sized only for a weak current.

Fix: the pull-up is now W = 1 um, L = 8 um (about 1 uA). The core still starts from a dead supply at tt, ss and ff with supply ramps of 1 ns and 50 us.
