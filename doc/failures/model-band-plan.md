# Model parameters: shorter oscillator runs read the ff bands low

To cut the CPU of the band table, each band's run was tried with a plan taken from the band below it at the same corner (osc.plan_between), in place of the plan that covers every corner. At ff this halves the steps of a run, but every reading came out 0.15 to 0.22 % lower than the osc bench's (bands 1, 8 and 15, all three vctrl points), while at tt the two agreed within 0.04 %. The shorter segment reads the ring sooner after each vctrl step, and at ff the ring is still speeding up then.

The band table keeps the osc bench's own plan, so that its readings are the bench's. The parameter measurement therefore stays at 10 to 14 minutes of CPU a corner, most of it in the 16 band runs.
