# DTC INL under mismatch with a sixteenfold watching inverter

Seen: with the watching inverter of every delay cell at 4/0.6 um (nMOS) and 1.68/0.6 um (pMOS), sixteen times the area of 1/0.15 and 0.42/0.15 um at the same W/L, the fast INL bench at ff (`signoff sim signoff/dtc.toml dtc --corner ff --samples 8 -j 4`, schematic) still gave 1.43 LSB on sample 1, with 0.61 to 0.82 LSB on the other seven. The rms error of the bit 5, 6 and 7 weights fell from 0.55, 0.73 and 0.97 LSB to 0.35, 0.44 and 0.46 LSB. The base delay rose from 1.93 to 2.35 ns, the power at 50 MHz from 0.434 to 0.61 mW, and the narrowest `fb` pulse from 2.18 to 2.40 ns.

Cause: the watching inverter was only one of two similar sources of spread. By the kit's mismatch formula and a DC operating point of the cell at each corner, the old inverter's trip point (about 0.77 V) spreads by about 9 mV, 1.1 to 1.2 % of itself, and the starving source at 40 x 1/0.15 um spreads its current by 0.9 to 1.2 %, because it runs at a gm/Id of 3.8 to 4.9 per volt. The 32-unit MIM groups add about 0.47 % each in simulation, because each group is one instance with `m=32` and draws one mismatch value for all its units. With the inverter made large, what remains (about 1.1 to 1.2 % at ff, judged from the spread of the weights) is the source and the capacitors. The larger gate adds about 28 fF to `x` in every cell by its area, which accounts for the longer base delay. The trip point also falls to about 0.67 V at ff, so the clear devices must pull `x` lower against the starving sources, which is the likely reason for the longer pulse and most of the extra power. These runs did not save the clear, but a paired run with the smaller inverter of doc/failures/dtc-inl-long-watching-inverter.md showed this.

Fix: none by this size alone. The source has to match to about 0.5 % as well, and the inverter can be made smaller than this for nearly the same benefit (doc/failures/dtc-starving-source-length.md has the attempt on the source).
