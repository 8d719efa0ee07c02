# DTC watching inverter at 0.5 um: INL still over 1 LSB, power over budget

Seen: with the watching inverter of every delay cell at 2/0.5 um (nMOS) and 1.2/0.5 um (pMOS), the fast INL bench (`signoff sim signoff/dtc.toml dtc --samples 8 -j 4` at ff, then at tt and ss, schematic) gave a worst INL of 1.43 LSB at tt, 1.35 LSB at ss and 1.48 LSB at ff, one sample over 1 LSB at each corner, against 1.88, 1.41 and 2.11 LSB with the old 1/0.15 and 0.42/0.15 um inverter. The power at 50 MHz rose from 0.669 to 0.93 to 0.98 mW at tt and from 0.889 to 1.14 to 1.16 mW at ss, over the DTC's 1 mW. The base delay rose by 0.3 to 0.4 ns, and the narrowest `fb` pulse grew from 3.50 to 4.08 ns at tt and from 6.62 to 7.56 ns at ss.

Cause: the inverter's trip point now spreads by about 0.5 % of itself, so what is left is mostly the starving source (0.9 to 1.2 % of current spread at 40 x 1/0.15 um) and the 32-unit MIM groups (about 0.47 % each in simulation). At ff its sample 1 keeps nearly the same bit errors (bit 5, 6 and 7 at -0.56, -0.91 and +1.19 LSB) as with the sixteenfold inverter of doc/failures/dtc-inl-watching-inverter-area.md (-0.49, -0.88 and +1.12 LSB), so these errors do not come from the inverter. The longer devices also lower the trip point from about 0.77 V to 0.68 to 0.70 V. The clear devices must then pull `x` further down against the starving sources, so the clear ripples along the chain more slowly, and all the sources conduct through the clear devices for longer, which gives the wider pulse and most of the extra power. In a paired run without mismatch at ff, outside signoff, the clear took 0.60 ns instead of 0.41 ns to reach the dummy cell, and the supply delivered 5.9 pJ instead of 4.0 pJ between the clear and the fall of `fb`, which is about 80 % of the added power.

Fix: none by sizes in the delay cell. The cells keep the old inverter. A larger inverter only pays once the source matches to about 0.5 % as well, and then the clear has to turn the fire switches off (doc/failures/dtc-clear-ripple.md) so that the lower trip point costs no power.
