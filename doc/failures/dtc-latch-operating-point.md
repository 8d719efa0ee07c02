# DTC start latch found halfway at the operating point

Seen: in a mismatch run of the gain DAC with 6.72/3 um units, made outside signoff with its sample headers, two one-code steps read +2.3 % (448 to 449) and -1.8 % (383 to 384), where every other step of the same samples lay between 0.1 % and 0.7 %. In both the delay of the first edge was 70 to 100 ps short of its neighbours' while the second edge was in line.

Cause: with div low and fb low neither input of the NAND start latch is active, so the DC operating point has three solutions. At those two gain codes gmin stepping ended on the middle one, with q and qb both near 0.85 V and the clear partly released. The gain deck measured the code 0 delay on the first edge after that point.

Fix: the gain deck runs three periods at codes 0, 0 and 255 and takes the full scale from the last two, so the first edge only brings the latch into its reset state. The code sweeps already begin with a period that is not used. The extra period costs about 40 % more CPU a gain code.
