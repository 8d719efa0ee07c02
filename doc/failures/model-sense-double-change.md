# Model parameters: sense output changed twice in one cycle

The first parameter run at tt failed its own check on the sense sweep. With fb 6 ps late at the source, the sense flip-flop's sign fell 1.09 ns after the ref pin rose and rose again 1.14 ns later, so a cycle held two changes where the measurement allowed one. The decisions at 4 ps and 8 ps were clean, so the decision point lies within a picosecond or two of 6 ps and the latch resolved slowly and then flipped its slave latch back.

The logic captures sign on the falling reference edge, 10 ns after the ref edge, so only the level that sign holds late in the cycle counts. The measurement now reads the decision 2 ns before the next cycle, fails when sign sits between the rails there, and takes the ref-to-sign delay from the first change of each cycle. The pfd cell was left as it is, since the pfd bench's searches never saw a wrong final decision.
