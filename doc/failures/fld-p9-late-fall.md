# FLD fast flag lost at ss and 600 MHz

At ss and 600 MHz `fl_fast` never rose across the FLD sweep, not even at D = 0.58T. The fast edge rests on the fall of p9 just before the sample, and obufi holds p9 high past half a period (it matches obuf on rising edges only), while the flop also needs its setup time on a falling input. At 600 MHz and 0.58T the margin is only 0.065T, about 108 ps, which the late fall used up.

Taking p9 two gate delays later for every flag moved the fast edge up, but it moved the slow edge, which rests on the rise of p9, just as far: at ss and 600 MHz the point at 1.42T then gave `fl_slow` low and `early` high.

The FLD now samples p9 twice. The first flop keeps the common sampling clock and serves the slow and early flags. The second takes p9 two minimum inverter delays later and serves `fl_fast` alone, and the inverters are slowest at ss, where the margin is smallest. Every other phase carries a second dummy input, so all twelve phases still see the same load. The FLD bench at ss and 600 MHz then gave every flag right at every point, 0.58T and 1.42T included (schematic).
