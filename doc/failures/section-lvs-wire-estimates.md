# Section LVS refused on the wire estimates

## Seen

`signoff run signoff/section.toml.draft --only lvs` fails with "the schematic holds ideal elements, which can't be drawn: Cwt1, Cwt2, Cwt3".

## Cause

spice/section.sp still carries the 3 fF estimate on each tap that stands in for the wiring until the section is drawn. Other benches simulate this schematic while the whole IP's configuration gives the section no layout.

## Fix

The estimates are to be removed from spice/section.sp in the same change that gives the section its `layout` key in signoff/propel.toml, so that no bench runs without either. That change waits for a drawing that holds section_ring_high, because the present one would slow every bench of the line. Until then LVS was run against a copy of the schematic without the three capacitors, made under build/ and not committed, where the layout matches with 164 devices and 17 ports. The configuration keeps the suffix .draft, so that `make signoff` does not pick it up before DRC, LVS and the ring row pass.
