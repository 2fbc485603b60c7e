# Band coverage lost at ss and ff

## Seen

The bands bench passes at tt (388.7 to 751.3 MHz, least overlap 19.4 %) but not at the corners. At ss the fastest band tops out at 570 MHz, and at ff the slowest band starts at 472.5 MHz.

## Cause

At the top, band 3 at vctrl = 1.2 V is within a few percent of the fully-on cell, which is set by the input switch, the core and the 11 fF of fixed tap load. Its delay scales by 1.32 from tt to ss. At the bottom, band 0 cannot be slowed by less current, because below a replica current of about 30 uA the edges stretch until pulses are lost at 500 MHz, and ff is 1.22 times faster there.

## Fix

Not yet made. The top needs a faster cell for the same load (core and switches scaled up, which costs line power already above its 0.6 mW share), and the bottom a narrower band 0 leg with its edges kept balanced.
