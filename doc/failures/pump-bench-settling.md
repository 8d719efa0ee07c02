# Pump charge measured before the cascode bias had settled

Seen: in a run that stepped vctrl from 0.5 V to 1.3 V at tt and waited one cycle, the net charge of successive cycles at one offset still moved by 0.1 to 0.4 fC a cycle, and the top of the window read a static phase error of 120 ps with a charge slope of 6.7 uA. The first cycles after the start of a run drifted by about 0.1 fC a cycle as well, so the earlier bench, which measured from the third cycle of each run, also read the pump before it had settled.

Cause: the first ref and fb edges and every vctrl step couple into the cascode gate lines (vcn, vcp) and the mirror drains through the cascodes. These lines are fed by 2.5 uA replicas and recover with a time constant of about 20 ns, so the pump currents return to their final values only after four reference cycles at tt and six at ss.

Fix: the bench lets five cycles pass after the start of the run and six after each vctrl step before it measures, and prints the change between the first and last measured cycle at each point (drift_fc) so that a run that has not settled shows. In the loop vctrl moves far more slowly than this recovery, so the pump itself is unchanged.
