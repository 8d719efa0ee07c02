# Ring: band steps larger at the binary carries

Seen: with lvt switches in the stages, all 16 bands run at ss left the worst overlap at 4.71 % (bands 13 and 14) and 4.82 % (bands 11 and 12), against 7 to 9 % for most pairs. The overlaps followed the band code. Steps that toggle bit 0 alone were the smallest, and steps at the carries into bits 1, 2 and 3 the largest.

Cause: every bank bit has one keeper of the same size, whatever its weight. A least-squares fit of the log frequencies in the middle of the window over a smooth curve in the band and an excess for bits 1 to 3 gave the bits 0.12, 0.36 and 0.66 of a bit-0 step more than binary at ss (0.16, 0.46 and 0.97 at ss with low R and C), close to 1, 3 and 7 times one constant. A fixed load of about 0.09 of a unit on each bit, from the keeper and the switch's drain, does that: it stays on the node while the bit is out, so the bank takes out 2^b units less that constant.

Fix: each band leg in ring_bias carries 0.2 base unit more than binary (1.2, 2.2, 4.2 and 8.2), which the fixed legs get from shorter res_xhigh_po units and the control legs from wider lvt units. The same fit on the committed ring gives 0.02, 0.04 and -0.07 at ss and 0.04, 0.10 and 0.11 at ss with low R and C. With 12 base units and 1.0 um bank units the worst overlap at ss is 5.86 % (bands 13 and 14, `signoff sim signoff/venfracsynth.toml osc --corner ss`). The fits were made on runs of the osc bench's own transient on scratch copies of the netlists, bands 0 to 15 at the bottom, middle and top of the window.
