# Ring: bias and starving devices over the jitter budget

The first jitter estimate at tt gave 52.9 ps rms, of which 51.9 ps came from the ring bias. Three causes stacked up. The vn diode (nfet_01v8 8.7/0.3 um) and the vp mirror set the starving current of all six halves at once, so their flicker was not averaged over the stages. The reference diode (8 units of lvt pMOS at 38 uA) carried the whole ring current, the fixed part too, and its flicker and thermal noise reached vn through a 2:1 mirror. In the stages, the flicker of the nMOS starving devices gave most of the 8.2 ps of ring_flicker.

More area on the diodes alone does not fix it. At fixed current the flicker of a device falls with its length, not its width, and a longer diode has a lower threshold than the 0.3 um starving devices, so the mirror ratio and the oscillator gain move with it (a vn diode and vp mirror of 53.5/4 um, sized for the same vn, gave 20.2 ps for the bias and raised the oscillator gain by 23 %).

The ring now takes the fixed current from resistor legs into vn, switched with the band, so the reference carries only the control current and 10 uA to keep it fast. Every nMOS starving device and the vn diode have a res_high_po in their source with about the same drop (0.16 V), which divides the flicker of vn and of the starving devices by 2.2 to 2.7 and keeps the mirror ratio over the corners. The vn diode and the vp mirror are 1 um long.

Three designs were run through the whole estimate. doc/ring.md lists their figures. The first (degeneration alone) left the bias at 19.4 ps. The second (resistor-fed, degenerated) reached 12.4 ps in total but put Kvco/f at 0.2525 per volt in band 0 at tt and settled too slowly for the oscillator bench at ss. The third is the committed ring.
