# Noise of the replica amplifier on vbp

## Seen

With vbp driven by a five-transistor amplifier in a replica loop, the model's jitter estimate at tt and 400 MHz rose from 2.54 to 4.24 ps, 4.03 ps of it from the bias path. A noise run of the line at its operating point gave 44 to 124 nV/√Hz on vbp from 1 to 100 MHz, against 3.7 to 13 nV/√Hz with the diode rails.

## Cause

The amplifier's input pair (6/0.3 µm at about 3.5 µA each) and its mirror are small, so their flicker and thermal noise are large, and the replica gives the loop little gain near its 100 MHz crossing, so that noise reaches vbp almost undivided. A MIM on the reference divider and three times the tail current took it only to 36 nV/√Hz at 100 MHz.

## Fix

None in the line. The rebuilt bias stays a recorded attempt (line bias attempts, 6 to 8). A low-noise amplifier needs input devices of several hundred µm² and more current. Diode rails with a lighter vbp load kept the noise at the old level (attempt 9).
