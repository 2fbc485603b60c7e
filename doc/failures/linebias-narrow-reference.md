# A quarter-size control stage bends the vbn curve

## Seen

To save bias current, the control stage that feeds vbn (Xvi, its resistor and the reference diode Xpd) was scaled to a quarter: Xvi 5/0.15 µm over about 20 kΩ, Xpd 0.75/0.3 µm. At vcal vbn fell by 9 to 11 mV at tt and ss but by only 1 mV at ff. With the copy into vbn widened to put vcal back (Xmp 4.1 µm), vbn at tt ran 11 mV low at 0.6 V and 10 and 27 mV high at 1.0 and 1.2 V, against the full-size stage (linebias alone, DC sweep of vctrl).

## Cause

The narrow Xvi needs more gate overdrive for the same current density, and its resistor then sets less of the current, so the current starts later in the window and rises faster. The legs of the line follow vbn, so the line's gain and its bands would move with it.

## Fix

The stage is scaled to half (Xvi 10/0.15 µm over about 10 kΩ, Xpd 1.5/0.3 µm, Xmp 3.6 µm). vbn then stays within 4 mV of the full-size stage from 0.5 V to vcal and within 8 mV up to 1.2 V, and the bias draws 13 µA less at vcal and 18 µA less at 1.0 V.
