# Ring: Kvco/f collapsed in the top bands at ss

With switches of 4/8 um and starving devices of 12/24 um, Kvco/f at ss fell from 0.24 per volt in band 0 to 0.16 in band 15, and the band 14 to 15 overlap shrank to 5.4 %.

In the top bands the starving current is largest and the load smallest. The starving devices were pushed towards triode, and the series switches, not the mirrored current, set the edge rate. The frequency then grew more slowly than the current.

The switches were widened to 6/12 um and the starving devices to 20/40 um (main legs) with the mirror ratio unchanged, so each starving device has more headroom at the same current. Band 15 at ss then reached 0.187 per volt, and 0.215 with the later band structure.
