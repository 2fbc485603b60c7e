# Alternating tap spacing

The spacing bench at tt, 500 MHz and mismatch sample 1 gave spacing errors that alternate in sign from tap to tap, about −15 ps on the odd taps and +15 ps on the even taps, before and after trim (untrimmed 18.0 ps, trimmed 20.0 ps).

Cause: a cell's rising and falling delays differ by about 30 ps in band 0, so the taps that fall (odd) and the taps that rise (even) are spaced unequally. A section trim scales both edges together and cannot remove it.

Fix, not yet made: balance the starved cell's rise and fall, by the ratio of its PMOS and NMOS starving legs at the bands' operating points, and keep it balanced across the band legs.
