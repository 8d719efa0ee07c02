# Ring: V-to-I dead at the bottom of the control window

The first V-to-I used an nfet_01v8 (W = 40 um, L = 1 um) with vctrl on its gate and a res_high_po source resistor. At tt its source sat at 7 mV with vctrl = 0.5 V, so the control current was near zero over the lower part of the window and Kvco/f fell below 0.1 per volt there. At ss the band 0 curve was flat.

The threshold of nfet_01v8 is 0.62 V at tt and 0.67 V at ff and -40 C, above the window's bottom of 0.5 V. A native nfet_03v3_nvt follower conducts over the whole window but needs its drain above vdd at the top of the window.

The transconductor is now an nfet_01v8_lvt with W/L = 80 (4 x 10/0.5 um). Its source follows vctrl with a slope of 0.7 to 0.8 across the window at every corner.
