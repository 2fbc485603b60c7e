# Band legs with the switch at the rail

## Seen

With each band and trim leg's switch placed between the leg and the rail, band 3 was no faster than band 0 (2.43 ns against 2.42 ns at vctrl = 0.5 V, tt).

## Cause

An off leg stays connected to the starved node through its own channel, because its gate is still at vbn, so the node between leg and switch follows the starved node. Every off leg therefore added its drain and channel capacitance to the charge shared with the output at each edge. Band 0, with the most legs off, gained the most charge sharing, and that cancelled the current it lacked.

## Fix

The switch is placed between the starved node and the leg, so an off leg is cut from the node and its drain stays at the rail. After the change band 3 ran at 1.42 ns against 2.35 ns for band 0 at vctrl = 1.2 V.
