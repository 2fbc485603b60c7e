# False operating point of the loop deck with the replica bias

## Seen

With the replica-feedback bias in the line, the loop bench at tt and 500 MHz stopped at once because lin started at 0.88 V. The transient's operating point had vbn at 0.09 V, vbp at 0.07 V and linebias's enable inverter at mid-rail, with 173 mA drawn from vdd_line.

## Cause

The transient's operating point is solved with the deck's initial conditions on the PFD's nodes, and with the amplifier loop in linebias the solver settled on that state. A plain operating point of the same deck, without those conditions, found the right state (vbn 0.90 V, vbp 0.62 V).

## Fix

A nodeset of vdd/2 on vbn and vbp leads the solver to the right state. The loop bench will need it when a bias with an amplifier goes into the line. The kept bias does not need it.
