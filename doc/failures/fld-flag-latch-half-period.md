# FLD flags from single latches changed half a period early

To save the four flag flops' clock power, each flag was first built as one set-only latch, open while sclk is low and cleared by clear. The fld bench then stopped at tt, ss and ff with messages such as "late is at 1.530 V after lin edge 12, not a logic level".

A single latch passes the samples of a lin edge to its flag as soon as sclk falls, half a reference period before a flop would have taken them on the next rise of sclk. The flag was still rising when the bench read it three quarters of a period after the edge, and at the points where the bench holds rst from 0.8T the flag rose and was cleared within the same period. The timing of a flag against lin had changed, not only its cost.

Each flag is now a pair of set-only latches: the first is open while sclk is low, the second passes it on while sclk is high. The flag then rises on the same edge of sclk as the flop's output did, and the bench runs unchanged. The fld bench passes at tt, ss and ff with the pair (Active power, section on the diode-rail line bias).
