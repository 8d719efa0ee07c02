# Ring: V-to-I transistor in triode at the top of the window

With an nfet_01v8 reference diode and mirror (8 units of 1/0.5 um), the reference node vq sat at 0.63 V at tt, while the source of the lvt transconductor rose to 0.62 V at vctrl = 1.3 V. The transconductor entered triode from about 1.1 V, so its current flattened at the top of the window. The band 12 tuning curve at tt was concave: the preset search measured 229 MHz/V at 0.83 V against a chord of 177 MHz/V, and the local Kvco/f ran from about 0.29 per volt at the bottom to about 0.18 at the top of the window.

The reference diode and the current legs are now pfet_01v8_lvt. vq sits near 1.1 V at every corner, and the transconductor's source follows vctrl with a slope of 0.8 up to 1.4 V. The fixed-current resistor was lengthened to keep Kvco/f near 0.23 per volt.
