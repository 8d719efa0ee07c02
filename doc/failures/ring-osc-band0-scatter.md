# Ring: oscillator bench rejected band 0 at ff on time-step scatter

A version of the redrawn ring with 1.08 kOhm under the coupling legs failed the oscillator bench at ff. In band 0 at 0.945 V the periods of clk_out spread by 1.08 %, above the bench's 1 % limit, and the bench stopped.

The spread does not come from the ring. The bench runs band 0 with a 41.7 ps time step, 50 steps a cycle at the fastest frequency that band reaches at any corner, which is 53 to 65 steps a cycle at ff. At that step the interpolated clk_out crossings scatter from cycle to cycle by up to 10 ps, depending on where the steps fall against the edges. The same deck run with a quarter of the step gives 0.015 % rms, and with the gear method at the bench's step it gives 0.01 ps. The ring before its bias was redrawn shows the same scatter in band 0 at ff when vctrl sits at 0.9 or 1.0 V (at 1.0 V its periods run from 2461 to 2475 ps, 0.57 %). It passed the bench only because the bench's three vctrl levels happened to fall where the steps repeat from cycle to cycle.

Nothing in the ring was changed for it. The committed ring passed the bench at ff, but a ring whose band 0 periods fall elsewhere against the step can fail the same way. The remedy belongs to the bench's time step or to its settling check, not to the ring.
