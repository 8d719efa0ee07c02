# Ring: cross-coupling inverters fought the stage at equal current

The first pseudo-differential stage tied its cross-coupling inverters to the same starved source nodes as the main inverters. The ring ran at 139 MHz with 50 uA and 20 fF a node at tt, 37 % below the same stage with separate coupling legs (220 MHz).

During a transition the coupling pMOS, still driven by the other output, pulled up through the starving pMOS while the main nMOS pulled down through the starving nMOS. Both paths carried the full starving current, so the net current charging the node was small.

The coupling inverters now have their own starving devices at 0.35 of the main width, fed from the same vn and vp. The coupling current scales with the band and vctrl and stays well below the main current.
