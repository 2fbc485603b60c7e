# Line over-compensated for supply

## Seen

With the line at band 0, vctrl = 0.55 V (about 390 MHz) at tt, D fell from 2782 ps at 1.695 V to 2746 ps at 1.725 V. The normalised sensitivity (dD/D)/(dV/V) is −0.74, against a target magnitude under 0.5.

## Cause

At the low end of the control window nearly all of the replica current flows through the supply resistor from vbp, which carries (vdd − Vsg)/R. Its normalised sensitivity is vdd/(vdd − Vsg), about 3, so the starving current rises much faster than the supply and the line gets faster as vdd rises.

## Fix

Not yet made. The supply share must fall to about half of the replica current at the low end of the window, with the rest from a vdd-independent path (vctrl shifted up by a pmos follower into the input device, so it conducts across the whole window).
