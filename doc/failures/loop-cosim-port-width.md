# Loop: d_cosim dropped the upper inputs of the fb-domain logic

The first whole-deck runs with the fb-domain logic in d_cosim held the DTC code at 0 and counted 16 in every division cycle, although the accumulator beside it in the same deck stepped as it should. A probe module that copied its 45 inputs to its outputs showed why: through ivlng, d_cosim delivers at most 32 bits to a Verilog port, and the pins that land above bit 31 of a single input vector (fb, the reference, reset_n and the enables, which the deck lists first) never changed inside the logic.

rtl/fb_domain_cosim.sv now takes its inputs as two vectors, the control pins (28 bits) and the presets (17 bits). d_cosim fills the ports in the order of their declaration, each from its top bit, so the deck still lists all 45 pins in one instance list, LSB first. tests/test_snapshot.py drives the wrapper in Icarus as d_cosim does and checks the pin order.
