# Line floor current lost in its own mirror

With the floor current of linebias taken from a threshold-over-resistor loop whose PMOS mirror was 4/1 µm, the line lost every pulse at vctrl = 0.5 V in band 1 (tt), and t12 never switched. A DC sweep of linebias alone showed the loop's follower at 30 mV drain-source and the sense drain at the rail, so the floor gave about 6 µA instead of 20 µA.

Cause: a long PMOS in this kit needs about 1.2 V of source-gate voltage at a few microamps, which left the follower no headroom above the resistor. The loop settled where the follower was in triode.

Fix: the mirror is 20/0.25 µm, as in the bias block, so its source-gate voltage is about 0.9 V. The sweep then gave 56 µA of linebias current at vctrl = 0.5 V and the line ran across the window.
