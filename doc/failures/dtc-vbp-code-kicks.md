# DTC: code lines and the clear kicking vbp

Seen: in the extraction the fine bits did not add up. At ff without mismatch the INL run's checks put codes 1, 2, 4, 8 and 16 at +0.81 to +0.96 LSB from the weights of the other codes, and the worst INL was 1.84 LSB at code 192. Per-cell delays from the INL deck with every `o` node written out showed the code-0 delay of a cell growing by 0.5 ps over ten periods of rising codes, so the whole chain drifted by about 4 ps (0.8 LSB) with the codes fired before.

Cause: `vbp` ran as the lowest track along the chain with the clear beside it and the code tracks above, and in every cell its lane ran beside the cb4 lane. The extraction held 0.5 to 2.1 fF from every code net to `vbp` (8.5 fF in all) and 12.6 fF from the clear. The code changes once a period and the clear twice, each kick moves `vbp` by a few mV, and the diode Mdio restores `vbp` only over tens of ns, so the kicks of one period are still there at the next firing and the level of `vbp` follows the codes fired. Copies of the extraction outside the project, with those couplings moved to vss and the bench run by hand (without signoff's start-up file, so the waveforms carry fewer digits and single delays are up to about 1 ps coarser), gave 0.57 LSB at ff (code couplings moved) against 1.86 LSB (clear coupling moved) and 1.84 LSB (none moved), and an ideal 10 pF from `vbp` to vdd gave 0.54 LSB at tt and ff with the fine codes additive within 0.03 LSB.

Fix: `vbp` is now the top track of the chain, behind a vdd shield track, so only the risers of the nets that a cell uses cross it, and a vdd shield lane runs between the clear lane and the `vbp` lane in every cell. The code couplings fell to 1.3 fF in all and the clear's to 1.6 fF. 50 more MIM units of 10 x 10 um (10.4 pF) over the gain DAC's unit array take the decoupling of `vbp` from 1.6 to 12 pF. The extraction without mismatch then gave 0.43, 0.88 and 0.25 LSB at tt, ss and ff, with every check within 0.5 LSB, and the code-0 delay stayed within 0.3 ps over the sequence.
