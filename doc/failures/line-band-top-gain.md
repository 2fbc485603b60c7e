# Line gain lost at the top of the control window

## Seen

With seven control points a band, the bands bench finds the local gain dD/dvctrl at 1.2 V below a third of its value at vcal in band 0 at tt (0.30) and at ss (0.28), in band 2 at tt (0.30) and in band 1 at ff (0.21). The top few tens of millivolts of the window then do not count as lockable: band 0 ends at 553.4 MHz instead of 559.2 MHz at tt and at 429.8 MHz instead of 435.2 MHz at ss, band 2 at 754.7 MHz instead of 756.5 MHz at tt, and band 1 at 899.3 MHz instead of 911.6 MHz at ff. top_gain_ratio reads 0.30 at tt, 0.28 at ss and 0.21 at ff against the third that the loop needs.

Band 3 at ss keeps 0.39 of its gain at vcal at 1.2 V, so the rule of a third leaves its top at 607.7 MHz. Its gain at vcal is small in itself: 0.207 ns/V, against 2.25 ns/V in band 0, and its delay moves only from 1780.5 to 1645.5 ps (8 %) over the whole window. The rule compares each band with its own gain at vcal and cannot show that fall from band to band, which reaches the loop gain as well.

## Cause

In every band the gain is highest near 0.6 V and falls steadily above vcal. The starving current that linebias sets (icp, its copy) rises nearly in a line with vctrl, from 12.7 to 24.0 µA between 0.5 V and vcal and to 38.8 µA at 1.2 V in band 0 at tt, and a starved edge's delay goes as the inverse of that current, so its slope falls with the square of the current. That alone would leave (24.0 / 38.8)² = 0.38 of the gain at 1.2 V. The rest is most likely lost as the edge comes closer to that of the fully-on cell, which the starving current no longer sets, but no run has separated the two.

## Fix

Not made. A starving current that rises faster than linearly towards the top of the window, or a window whose top ends where the gain still holds a third, would hold the gain. The figures come from the bands bench of commit a77b537 at tt, ss and ff on the schematic netlists.
