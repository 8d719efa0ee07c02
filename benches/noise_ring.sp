* venfracsynth ring stage noise, one stage held at points through its cycle
.include setup.spice

vsupply vdd 0 {vdd}
vbn vn 0 dc {vn}
vbp vp 0 dc {vp}
vin in 0 dc 0 ac 1
vinb in_b 0 dc 0
vout hold 0 dc 0
voutb hold_b 0 dc 0

* noiseless 1 ohm loads hold both outputs, so the voltage across rsense reads as the current into out
rsense out hold 1 noisy=0
rsense_b out_b hold_b 1 noisy=0
xstage in in_b out out_b vn vp vdd 0 ring_stage

.control
set num_threads=1
set filetype=ascii
.include points.ctl
let index = 0
while index < count
  alter vin dc = pin[index]
  alter vinb dc = pinb[index]
  alter vout dc = pout[index]
  alter voutb dc = poutb[index]
  op
  let iout = i(vout)
  echo current_$&index = $&iout

  * current slopes against the starving gates
  alter vbn dc = vnstep
  op
  let iout = i(vout)
  echo current_vn_$&index = $&iout
  alter vbn dc = vn0
  alter vbp dc = vpstep
  op
  let iout = i(vout)
  echo current_vp_$&index = $&iout
  alter vbp dc = vp0

  noise v(out,hold) vin dec 5 1e3 1e9 1
  setplot previous
  write noise_{$&index}.raw
  destroy all
  let index = index + 1
end
.endc
.end
