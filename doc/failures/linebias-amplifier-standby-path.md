# Standby current through the replica amplifier

## Seen

With the replica-feedback bias in the line, the standby bench read 408 µW at tt against 0.067 µW, all of it on vdd_line.

## Cause

In standby the amplifier's mirror node is held at vdd and vbp at vss. The reference divider's switch sat at its bottom, so vmid rose to vdd, and with xp also at vdd both input devices conducted from the mirror node into vbp.

## Fix

The divider's switch moved to its top, so vmid falls to vss with en and the pair's second device is off. The candidate netlist in the line bias attempts carries it.
