# Phase buffer skew moved with the line's tap edges

## Seen

With the diode-rail line bias and the short PMOS trim units in place, the buffers bench gave a skew of −3.05 ps at tt, −10.39 ps at ss and −0.15 ps at ff, against −1.22, −8.3 and +1.5 ps with the kept line. At tt the tap's rising edge went from 210.2 to 216.0 ps (10 to 90 %), obuf became 2.3 ps slower and obufi 0.4 ps slower.

## Cause

The buffers bench drives obuf and obufi from end cells on linebias at 0.85 V in band 1, so it sees the new cells' edges. The buffers were trimmed against the old edges with about 1.5 ps of room at tt and ff.

## Fix

obufi's driver pmos moves tt and ff apart and leaves ss where it is: at 4.56 µm it gave −2.23 ps at tt and +1.70 ps at ff, at 4.2 µm −0.72 and +3.60 ps, with ss at −10.3 ps either way. obuf's enable nmos (xn1e) moves every corner the same way. At 0.52 µm, from 0.47 µm, the skew is −1.11 ps at tt, −5.32 ps at ss and +1.09 ps at ff (buffers bench, schematic), and obufi is unchanged.
