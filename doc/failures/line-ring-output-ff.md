# Ring output lost at ff at the top of the window

benches/cell.py at ff stopped at vctrl = 1.2 V in band 1: section 0 gave no ring edges at rout0 in its window, although the section delay in the running line was 274 ps (a ring near 1.8 GHz). At vcal the same rings ran (section delays of 311 ps).

Cause: rout is driven by a minimum NOR gate (0.84 µm PMOS in series, 0.42 µm NMOS) into the ring gate and 14 fF of wire estimate, and at ff the faster second-loop section outruns it, so rout no longer crosses mid-rail.

Fix, not yet made: the rout NOR and its two dummies on t1 and t2 are to be doubled in width, so every tap keeps the same load, and the band 1 and band 3 rings at ff are to be checked at 1.2 V with the counter's input as load.
