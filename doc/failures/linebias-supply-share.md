# Line over-compensated for supply

## Seen

With the line at band 0, vctrl = 0.55 V (about 390 MHz) at tt, D fell as vdd rose. Over 1.695 to 1.725 V, eight cycles a point, the normalised sensitivity (dD/D)/(dV/V) came out at −0.74, and over 1.68 to 1.74 V, sixteen cycles a point, at −0.45. The 1.68 V point was still drifting by 37 ps across its last cycles, so neither figure is settled.

## Cause

At the low end of the control window nearly all of the replica current flows through the supply resistor from vbp, which carries (vdd − Vsg)/R and so moves about three times as fast as the supply in relative terms. The bias nodes carry about 1.5 pF of starving gates on a replica of about 30 uA, so they settle over tens of nanoseconds after a supply step.

## Fix

A variant fed the supply share from vdd into the nmos replica instead (about 1.8 times the supply in relative terms). It settled well but measured −1.34, so it was dropped and the original scheme kept. The figure must come from the ripple bench with the line settled before the supply is stepped, and the supply share will likely have to shrink.

## Later finding

Shrinking the supply share does not help. A floor current that follows the supply at half the old rate left the cell bench's figure where it was, and the line with its rails held at exactly constant gate voltages still gave −1.15 at tt. The over-compensation comes from the cells, not from the floor (see supply-sensitivity).

## With the rebuilt bias

A rebuilt bias with a share of the vbn current from a resistor to vdd gave −1.72 at tt, band 1 and vcal, in a static run with vctrl from a source, against −1.63 without the share and −1.93 for the kept bias. A share that rises with vdd adds to the cells' own speed-up, so it was left out (line bias attempts).
