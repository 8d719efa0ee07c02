# Model: LMS convergence read from the gain code alone

At ss the first LMS runs from a 10 % gain error reported convergence only at the end of the record, 59 410 cycles, though the gain had reached the right code by about 14 000 cycles. The sign-LMS keeps dithering the gain code across two or three codes, and at ss one code of the gain DAC is 0.35 % there, so the code now and then sat at +0.64 %, outside the 0.5 % band, long after the loop had converged.

The convergence time is now taken where the gain error averaged over 1024 reference cycles enters the 0.5 % band for good. The dither is still printed beside it as the spread over the last 8192 cycles.
