# Jitter: ring bias flicker over the limit at tt

The first jitter estimate at tt (schematic, `python3 -m venfracsynth.jitter` with the closed-form tt loop) gave 52.9 ps rms from 10 kHz to 25 MHz against the specification's 15 ps. The ring bias alone gave 51.9 ps, and the ring's own stages 9.7 ps.

The vn diode (XMDN, nfet_01v8 of 8.7/0.3 um) and the vp mirror (XMMP, the same size) set the starving current of all six halves of the ring. Their flicker noise, 94 % of the bias's frequency noise at 1 MHz, therefore moves every stage together and is not averaged as the stages' own noise is. Referred to vctrl it is 1.03 uV/rtHz at 1 MHz, which the 188 MHz/V oscillator gain turns into -76 dBc/Hz of free-running phase noise at 1 MHz.

The fix belongs to ring_bias and has not been made. The bias's part must fall by about 13 dB near the loop bandwidth for the total to reach 15 ps. In a scratch copy of the netlist, four times the width and length of XMDN and XMMP lowered the ring_bias part to 23.4 ps with the ring's sensitivities unchanged, but moved vn from 0.832 V to 0.768 V, so the ring would need tuning again, and XMDN still gave 58 % and the lvt diode XMQ 17 % of what remained. Area on those two devices alone is therefore not enough. The whole reference path (XMDN, XMMP, XMQ, XML) needs less relative current noise, and the estimate must be run again on the changed cell.

The ring's bias and stages were then redrawn for flicker noise, with a resistor-fed fixed current and long degenerated mirrors (doc/ring.md). On that ring the model bench's run at tt gives 11.78 ps in total, 10.59 ps of it from the ring bias, which is referred to vctrl 0.23 uV/rtHz at 1 MHz (doc/jitter.md).
