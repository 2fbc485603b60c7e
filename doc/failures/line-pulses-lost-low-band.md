# Pulses lost in band 0 at the bottom of the window

With the core NMOS widened from 1.6 µm to 1.9 µm to centre the edge skew at vcal, the bands bench at tt lost its pulses in band 0 at vctrl = 0.5 V with a 350 MHz reference: t8 still switched, but t12 only fell to 1.03 V and the bench stopped with no rising edge at t12.

Cause: the wider core NMOS moved the rise and fall balance at low current, where the second cell of each section reached +26 ps of rise over fall. Unequal skew from cell to cell narrows the pulses along the line, and at a replica current near the floor the 1.43 ns half period no longer covered the slow edges.

Fix: the core NMOS is 1.7 µm, and band 0 is measured with a 300 MHz reference, which is the rate it locks to at the bottom of the window. The line then ran in every band across the window at tt, ss and ff.
