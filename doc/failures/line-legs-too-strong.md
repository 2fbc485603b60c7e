# Line delay that hardly moved with vctrl

With 16/0.3 µm NMOS and 32/0.3 µm PMOS driven legs on a replica of about 50 µA, the line delay in band 1 at tt was 1.60 ns at vcal and 1.57 ns at vctrl = 1.2 V, while at 0.5 V the line lost its pulses.

Cause: the legs carried so much current that the fixed part of the cell delay (input switch, core and tap load) made up most of the delay above vcal, and the floor current was lost in its mirror (see linebias-floor-mirror).

Fix: the driven legs were narrowed (12/0.3 and then 10/0.3 µm for the NMOS), so the starving current sets a larger share of the delay, and the floor mirror was repaired.
