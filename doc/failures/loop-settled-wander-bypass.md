# Loop: the settled phase error wandered with ngspice's device bypass

In lock at 15.98 the whole deck's settled phase error wandered by about 32 ps peak to peak over 50 cycles at tt, and the settling run's by 33 to 54 ps over 32 cycles. An error of that size following the residue pattern would be a 1 MHz spur near the specification's limit.

The wander did not follow the DTC code (1.3 to 1.9 ps peak to peak of it did, as in the model), and a 10 ps step with trtol 1 left it as large as the bench's 25 ps. It came from device bypass, which both decks used. With bypass the DTC alone placed its edges 0.9 to 6.8 ps apart from one period to the next at any step, against 0.4 ps without, and inside the whole deck the ring's frequency departed from its line against vctrl by 0.008 to 0.018 % a division cycle, against 0.002 % without. In the settling deck bypass and the 100 ps step together shortened the DTC's full scale by 4.7 %, so the error jumped by 34 to 55 ps at every wrap of the residue.

A whole-deck run at tt with bypass off halved the settled error's rms (3.5 ps, 12.3 ps peak to peak over 32 cycles) for 7 % more CPU, and the settling run without bypass took no more CPU and jumped by about 20 ps at the wraps. The circuit needs no change. Both loop decks now run with bypass=0, and the bench fails before an operating point if either deck does not set it (doc/loop.md, section on the settled error, has the runs).
