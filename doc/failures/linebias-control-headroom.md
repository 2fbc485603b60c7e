# Control stage out of headroom at ss

## Seen

With the control current mirrored into the vbn diode through a 2/0.5 µm PMOS reference, the gain of vctrl to the rails fell from about −11 to −26 dB at ss and the top of the window, and band 3 at ss stopped at 594.9 MHz.

## Cause

At ss and 1.2 V the PMOS reference needed about 1.3 V, which left Xvi 23 mV between drain and source, so it ran in triode and the control current stopped rising.

## Fix

The reference and its copy went to 8 and 24 µm at 0.3 µm, which left Xvi 0.27 V and brought the top band at ss to 604.6 MHz. This is in the candidate netlist of the line bias attempts.
