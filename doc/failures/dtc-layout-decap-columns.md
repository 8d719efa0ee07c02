# DTC layout: decoupling array joined only down its columns

Seen: the first drawing of the 10 x 5 array of `vbp` decoupling units over the gain DAC failed the match in `signoff extract`: 33 MIM devices in the layout against 23 in the schematic (parallel ones counted as one), with nets of one top plate and one bottom plate left over and `vbp` unmatched.

Cause: the kit's cap_mim_m3_1 cell joins the top plates and the bottom plates of its units only down each column, each through its own met4 strap, so an array of ten columns is ten capacitors. The 2 x 4 array beside the DAC had its two columns joined by hand, which the new array lacked.

Fix: a met4 bar across the top ends of the ten top-plate straps takes them to the `vbp` column, and a met3 band under the bottom row joins the bottom plates, which rise to a vdd pin on the DAC's top edge.
