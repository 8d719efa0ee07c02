# Logic

The logic runs at the reference rate in two clock domains. The fb domain is clocked by the DTC output, so that the DTC code changes only after its edge has left the DTC. The clk_ref domain holds the register port, the start-up sequencer, the band search, lock detection and the monitor search. Only the accumulator is built so far. The rest of this page gives the rules that the other parts must keep.

## Accumulator

rtl/accumulator.sv is the fb-domain first-order accumulator. At every rising edge of fb it adds frac to a 16-bit residue. The carry selects the modulus of the divider, N = nint + carry, split as N = 2P + S for the counters. The DTC code is the top byte of the residue from before the update.

| Port | Direction | Bits | Function |
|---|---|---|---|
| fb | in | 1 | clock, the DTC output |
| reset_n | in | 1 | asynchronous reset, active low; clears residue, carry and code |
| nint | in | 4 | integer part, 8 to 15 |
| frac | in | 17 | F = frac / 2^16, 0 to 2^16 |
| p | out | 4 | program count, N / 2 |
| s | out | 1 | swallow count, N mod 2 |
| code | out | 8 | DTC code |

The counters load p and s at the rising edge of div, a DTC delay before the fb edge that clocks the accumulator. The division cycle that ends at div edge k therefore takes its modulus from the carry set at fb edge k-2, and its edge is early by the residue r(k-2) times one oscillator period. fb edge k-1 writes exactly that residue into the DTC code, so the code is one register stage behind the carry. A slip of one stage would leave the whole sawtooth of F·Tvco at the phase detector.

frac is 17 bits wide so that frac = 2^16 gives a carry on every cycle. Nint = 15 with F = 1 is then the 800 MHz integer channel, N = 16. p and s come straight from the carry register, so they read N = nint while reset is held, which the band search needs. nint may change only while reset is held.

tests/test_accumulator.py runs the Icarus testbench tests/accumulator_tb.sv. It checks the carry sequence, the code and the modulus against a reference model at every edge for nint and frac pairs that include frac = 0, 1, 32768, 64225, 65535 and 65536, checks that the code is one stage behind the carry, and checks that no output is unknown after reset. In the loop benches the accumulator runs through ngspice's d_cosim with Icarus (build/cosim/accumulator.vvp), with 1 ns standing in for the clock-to-output delay of the synthesized logic, and its outputs reach the DTC and the counters through kit inverters.

## Rules for the parts not yet built

The LMS must capture sign(e) in the middle of the reference cycle, well clear of both the reference and the fb edge, and only then pass it to the fb domain. The sense flip-flop's output changes one clock-to-output delay after the reference edge (228 ps at tt, 313 ps at ss from the trim-delayed clock, doc/pfd.md), while an fb-domain register would sample it one clock-tree delay after the fb edge, and in lock the two edges lie within tens of picoseconds. Which edge's sign a register clocked by fb takes would then depend on the corner. At F = 0.5 the residue alternates every cycle, a one-cycle slip inverts every product, and the gain runs to the end of its range. The capture path must carry a timing constraint, and the LMS bench needs a case at F = 0.5 with real delays at the slow and fast corners (DR-13 in doc/design_review.rst).

The other rules are those of the design review: the LMS is held on integer channels and while the high-passed residue is zero (DR-3), the band search checks the neighbouring band after its fourth trial (DR-5), lock uses running totals with an acquisition time-out (DR-8), the monitor code is c1 - c2 + 64 (DR-9), and hold is asserted through the band search (DR-11).
