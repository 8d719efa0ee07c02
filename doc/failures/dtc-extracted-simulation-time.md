# DTC extraction: simulation time doubled by drawn fingers

Seen: the schematic's DTC has 244 devices, the gain DAC's 971 units among them as 12 instances with m. Magic writes every drawn gate as a device, so the extracted DTC had 1768 transistor fingers. Splitting only the DAC units of the schematic into single instances made the fast INL bench run more than 1.6 times as long at tt (killed at 3.8 CPU-minutes in one ngspice run against 2.3 minutes for the whole bench), and the loop deck holds the DTC too.

Cause: every BSIM4 instance is evaluated at every time step, with its own body resistor network (rbodymod = 1), whether its terminals move or not.

Fix: tools/merge_fingers.py merges fingers that share gate, body and the pair of drain and source nets, at the same model, length and width, into one instance with m = mult = count, as the schematic writes them. The kit scales mismatch by mult, so each merged device draws the spread of its whole area. Junction areas and perimeters are averaged. The 1768 fingers become 223 devices; the wiring capacitors pass through as signoff extracted them. The merged netlist is the configurations' `extracted` file, which signoff compares with the schematic and with Magic's capacitance before it simulates it.
