pump currents at every code over the control window, and the dump buffer with both sides idle
.include setup.spice

vsup vdd 0 {vdd}
.csparam supply={vdd}

* bias, its other outputs into diode loads
xbias vdd ipump idtc imon vdd 0 bias
xdtcload idtc idtc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmonload imon imon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering and code held static; the source stands for the filter
xpump up up_b dn dn_b code0 code1 code2 ipump vctrl vdd 0 pump
vctrl vctrl 0 dc {vdd/2}
vup up 0 dc 0
vup_b up_b 0 dc {vdd}
vdn dn 0 dc 0
vdn_b dn_b 0 dc {vdd}
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0

.control
set num_threads=1
let top = supply
let bottom = 0.5
let middle = supply / 2
let upper = supply - 0.5
foreach code 0 1 2 3 4 5 6 7
  let bit0 = ($code % 2) * top
  let bit1 = (floor($code / 2) % 2) * top
  let bit2 = (floor($code / 4) % 2) * top
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  foreach point bottom middle upper
    let level = $point
    alter vctrl dc = $&level
    alter vup dc = 0
    alter vup_b dc = $&top
    alter vdn dc = 0
    alter vdn_b dc = $&top
    op
    let offset = v(xpump.dump) - v(vctrl)
    echo idle $code $point $&offset >> pump_dc.txt
    alter vup dc = $&top
    alter vup_b dc = 0
    op
    let current = i(vctrl)
    echo source $code $point $&current >> pump_dc.txt
    alter vup dc = 0
    alter vup_b dc = $&top
    alter vdn dc = $&top
    alter vdn_b dc = 0
    op
    let current = i(vctrl)
    echo sink $code $point $&current >> pump_dc.txt
  end
end
.endc
.end
