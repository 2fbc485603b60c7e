# FLD fast edge moved by the phase duty cycle at ss

At ss and 400 MHz the FLD bench point D = 0.637T left `fl_fast` low, although the nominal fast edge is at 2T/3.

The fast edge is where p9 has just fallen at the sample, so it rests on the falling edge of p9 rather than on a rising one. At ss the buffered p9 stayed high 72 ps longer than half a period, and the flop also needs its setup time for a falling input. The edge therefore sat near 0.64T instead of 0.667T.

The circuit was kept, because the fast edge only bounds the coarse window and stays well below the lock window. The bench now places its fast-edge points 0.04T either side of 2T/3.
