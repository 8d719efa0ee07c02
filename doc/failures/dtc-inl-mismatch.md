# DTC INL over 1 LSB under mismatch

Seen: the fast INL bench (`signoff sim signoff/dtc.toml dtc --samples 8`, schematic) found INL up to 1.88 LSB at tt, 1.41 LSB at ss and 2.11 LSB at ff, with 8 of 24 samples over 1 LSB, where tt without mismatch gives 0.43 LSB. A full sweep of all 256 codes on tt sample 1 gave 1.81 LSB against the fast bench's 1.88 LSB, and there the delay also stepped backwards at a carry. In 10 of the 24 runs a measured code also lay 0.30 to 0.49 LSB from the weights fitted to the other codes.

Cause: bits 5 to 7 load seven separate coarse cells, each with its own starving source and watching inverter. The delay per unit capacitance (trip voltage over starving current) differs between them by about 1.2 % rms at tt and up to 1.6 % at ff, judged from the spread of the bit weights, and a weight of 128 LSB spread over four cells then carries about 0.8 LSB rms. The watching inverter's small devices have the larger threshold spread in the kit's model, but the two causes have not been separated by simulation.

Fix: none yet. The coarse cells would have to match to about 0.5 % rms.
