# Loop: settling run at a long time step scattered the DTC's delay

The first settling run used a 100 ps step with ngspice's trtol of 7. It locked, but the phase error wandered by 60 ps from cycle to cycle, and the DTC's delay against its code left an 18 ps rms residue where its own bench gives an INL of 0.5 LSB (2.4 ps).

The oscillator in that run is a smooth phase integrator, so nothing held the step near the DTC's and the phase detector's edges except the truncation error, which trtol 7 lets through. At trtol 2 the residue is 7 ps rms for 12 % more CPU, and the deck now uses that (doc/loop.md has the comparison).
