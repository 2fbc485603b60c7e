# FLD early flag set again above the window

The first FLD sweep ran up to D = 1.4T and reported `early` high there at 400 MHz (tt, schematic), so the early flag changed twice across the sweep. At ss the same happened already at D = 1.353T, just above the slow edge.

The flops see t13 high whenever 13D/12, taken modulo T, falls in the second half of the period. Above D = 18T/13 (1.385T) the edge of the previous cycle is still high at the sample. At ss the buffered t13 stays high longer than half a period and sclk lags by the setup time, which brings the alias down to about 1.35T.

The early set gate is now blocked by the slow condition (p3 high, or p6 high with p9 low), so `early` stays low wherever `fl_slow` would be set. The point at ss, 400 MHz and 1.353T then gave `fl_slow` high and `early` low.
