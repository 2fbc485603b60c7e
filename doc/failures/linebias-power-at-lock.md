# Bias current counted at vcal instead of at the lock point

## Seen

The last record of the diode-rail bias put its extra current at 73 µA, taken in band 1 at vcal, and the active power near 4.05 mW. At tt and 500 MHz the loop bench locks in band 0 at about 1.0 V, and there linebias alone draws 238.5 µA against 139.7 µA for the kept bias, 99 µA more (DC sweep of vctrl with icp into the pump's diode, schematic).

## Cause

A diode must keep the legs' current density, so each rail's current is a fixed multiple of the legs' current at every vctrl. The multiple is set by the slowest corner's pole at vcal (vbp at ss, vbn at ff), and the current above vcal then grows with the legs' current. In band 0 at 1.0 V the rails' poles are 150 to 200 MHz, twice what the row asks.

## Fix

None in the bias alone. The half-size control stage (see the note on the quarter-size control stage) brings the extra current at 1.0 V down to 81 µA, and the active power must be read from the loop bench, not estimated from vcal.
