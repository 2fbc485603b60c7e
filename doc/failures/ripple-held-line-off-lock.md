# Ripple bench refused at ss 400 and ff 500 MHz

## Seen

In the sign-off run of commit 7a62431 the ripple bench stopped at ss 400 MHz with "the held line is +53.8 ps off D = T in the window, beyond 2% of T", and at ff 500 MHz with "the displacement drifts -6.1 ps over the window beside the tone and the decay, beyond 5 ps". The ss 400 MHz run was repeated on the present tree (MIM of 17.7 µm) with the same result, and ff 500 MHz failed the same way there with the new search below and the old decay grid, so supply_ripple and supply_sensitivity_25mhz had no figure at those points. The ff 500 MHz run held its line within 4.6 ps of T, so the two points failed for different reasons.

## Cause at ss 400 MHz

The bench does not take its held vctrl from the model. It searches on the running line, the ripple deck itself with the supply flat and vctrl on its capacitor, and fits the settled D of each search run from its first five cycles. The search took the first run whose settled D lay within 10 % of T as good enough and moved it to T on the slope of the first cycle's D between vcal and that run. At ss 400 MHz in band 1 the run at 0.768 V settled 218 ps (8.7 %) short of T, so the search moved vctrl by 164 mV to 0.604 V in one step. Over that step the slope of 1/D against vctrl changes by about a third (from 2.3e8 to 3.1e8 per second and volt between 0.82, 0.70 and 0.63 V), and the held line sat 54 ps long. At ss 500 MHz in the same sign-off run a single step left 35 ps (1.8 %), just inside the tolerance.

## Cause at ff 500 MHz

The fit beside the tone takes one decay with its time constant from a grid that started at 3 ns, set when the bias rails had a pole near 10 ns. The rebuilt bias settles in about 2 ns at ff, and the fit sat at the grid's lowest value (3.0 ns) at ff and at tt 400 and 600 MHz. At ff 500 MHz what the decay could not follow was taken up by the straight line fitted beside it, which read as a drift of -6.0 ps. With the grid from 1 ns the same run (vctrl held at 0.8356 V) fitted 1.8 ns, left 0.34 ps rms instead of 0.51 ps, and its drift fell to +0.74 ps.

## Fix

The search now aims its first run from vcal with a fixed slope of 1/D (4.3e8 per second and volt, measured at tt in band 0), then steps on the line's own slope, from two settled points once it has them. It stops only when a run's settled D lies within 1.5 % of T, and that run is moved to T on the slope. The decay grid of the window starts at 1 ns. The grid of the search's rise fit runs from 1 to 10 ns, because a nearly flat rise at tt 500 MHz (scatter of about 2 ps from cycle to cycle) fitted 20 ns, the grid's old end, and put the settled D about 10 ps long. Neither the 2 % tolerance on the held line nor the limits on the residual and the drift were changed.

| Run (schematic, ripple bench) | Search runs | Held vctrl | Window D - T | Drift | displacement_pp_ps | sensitivity_25mhz | CPU-s |
|---|---|---|---|---|---|---|---|
| ss 400 MHz, before | 1 | 0.6042 V | +53.8 ps | +0.95 ps | refused | refused | 113.5 |
| ss 400 MHz, after | 2 | 0.6333 V | -4.7 ps | +0.85 ps | 187.06 | 2.136 | 130.4 |
| ff 500 MHz, before | 1 | 0.8352 V | -4.6 ps | -6.07 ps | refused | refused | 121.1 (sign-off) |
| ff 500 MHz, new search, 3 ns grid | 2 | 0.8356 V | -5.7 ps | -6.03 ps | refused | refused | 167.7 |
| ff 500 MHz, after | 2 | 0.8369 V | -9.0 ps | -0.44 ps | 136.00 | 2.152 | 146.5 |
| tt 500 MHz, before | 2 | 1.0907 V | -12.5 ps | +0.83 ps | 129.95 | 1.961 | 116.5 (sign-off) |
| tt 500 MHz, new search, rise grid to 20 ns | 2 | 1.0986 V | -21.9 ps | +0.47 ps | 129.16 | 1.959 | 159.4 |
| tt 500 MHz, after | 2 | 1.0889 V | -10.4 ps | +0.70 ps | 129.53 | 1.953 | 128.8 |
| tt 400 MHz, before | 1 | 0.8208 V | +0.4 ps | -0.80 ps | 167.59 | 2.011 | 87.9 (sign-off) |
| tt 400 MHz, after | 1 | 0.8221 V | -3.4 ps | -0.13 ps | 166.99 | 2.007 | 109.4 |
| ss 600 MHz, before | 1 | 1.0191 V | +4.0 ps | +0.17 ps | 133.13 | 2.271 | 131.1 (sign-off) |
| ss 600 MHz, after | 2 | 1.0686 V | -3.3 ps | +0.73 ps | 132.34 | 2.268 | 149.3 |
| ff 600 MHz, before | 1 | 0.9991 V | +1.8 ps | -2.98 ps | 108.04 | 2.040 | 144.4 (sign-off) |
| ff 600 MHz, after | 1 | 1.0083 V | -11.6 ps | -0.10 ps | 107.22 | 2.041 | 149.0 |

Rows marked sign-off come from the sign-off run of commit 7a62431, whose MIM was 17.08 µm, and the others ran here on the present tree. The ff and ss runs after ran before the rise grid was cut to 10 ns, but every rise they fitted chose 1.2 to 4.5 ns, which the cut grid still holds, so they stand for the bench as it is. CPU time on this machine ran 30 to 40 % above the sign-off run's for the same work while these runs were made, because six helpers shared it. The search costs about 15 CPU-s a run, and it now needs two runs where the old one stopped after one far from lock, so the bench costs one search run more at most points (at tt 400 and ff 600 MHz one run still sufficed). A ripple run at 50 steps a cycle instead of 100 was tried at tt 500 MHz, at a fixed vctrl of 1.0847 V, to pay for it. The ripple run took 69 CPU-s against 94 s, but the tone and the decay then left 1.96 ps rms against the 1.5 ps allowed, so the step was kept.

The other three points (ss 500, tt 600 and ff 400 MHz) were not run again. Their figures will move with the wider decay grid, most at tt 600 and ff 400 MHz, where the old fits sat at 3 ns. At ff 600 MHz the window's fit went from 3.0 to 2.3 ns and its drift from -2.98 to -0.10 ps. Where the rise is nearly flat, four cycles still fit a decay at the grid's end of 10 ns (ff 600 MHz, and the last run at tt 500 MHz), and the held line there sits 10 to 12 ps short of T, inside the tolerance, where the other points sat 3 to 9 ps short.
