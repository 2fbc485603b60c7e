# Bands bench run every band at 500 MHz

The bands bench drove the line with a 500 MHz reference in every band. In band 0 near vctrl = 0.5 V the line delay is 3 to 4 ns, so each 1 ns pulse had to cross the twelve starved cells with edges slower than the pulse, and the pulses died (the first redesign lost band 0 at 0.5 V and 0.65 V at tt this way). The bench then failed or dropped the low end of the lock range, although the line never runs band 0 at 500 MHz with that delay.

Cause: the bench measured D at a rate the band does not lock to. A band that locks near 300 MHz sees 1.67 ns pulses, not 1 ns.

Fix: each band is measured at a reference near the rates it locks to (300, 450, 550 and 650 MHz for bands 0 to 3), with one falling and one rising edge followed to t12 after a settling edge. With the line of the second loop every band then ran across the whole window at tt, ss and ff.
