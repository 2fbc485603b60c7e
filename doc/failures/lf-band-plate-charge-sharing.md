# Loop filter plates sharing charge when the band changes

The first band-switched loop filter held each plate's lower side at vss through an NMOS switch in the bands that use it, and tied that side to vctrl through a transmission gate in the bands that do not, so an idle plate held no charge and no node floated. A scratch run of the filter with the pump's preset high and the band stepped (schematic, filter, pump, bias and linebias, commit 300f29e) showed that a plate coming back pulls vctrl down by its share of vctrl's charge. From band 3 to band 0 vctrl fell by 399 mV at tt, 387 mV at ss and 408 mV at ff, and the preset took 43.6, 62.3 and 29.8 ns to bring it back within 1 % of vcal. From band 1 to band 0 it fell by 168 to 176 mV and took 17 to 40 ns.

Cause: calibration steps through bands 0 to 3 with the preset on and then returns to the best band, and the trim search starts counting one clk8 cycle later (16 ns at 500 MHz). vctrl would still be far below vcal in the first trim window, so section 0's first trim bit would be taken on a slow ring. A move down a band in lock passes through the preset state for three clk8 cycles (40 ns at 600 MHz), which the return at ss only just fits.

Fix: each plate now sits between vss and its own node and hangs on vctrl through a transmission gate. An idle plate floats and keeps the charge it had when its band was left, at vcal while the preset runs, so it comes back without moving vctrl. The same band steps on the final netlist (commit cbf075f) moved vctrl by at most 31.8 mV (band 0 to 3 at tt), back within 1 % of its end value in 0.4 ns at every corner. The gates' junctions add about 0.05 pF on vctrl in band 0 and 0.016 pF in band 3 at tt, and the plates were shrunk to keep band 0 at the single plate's value.

A floating plate does not keep its charge for ever. An operating point of the filter alone in band 3 (scratch run, commit cbf075f) puts the idle plates at 0.90 V at tt and 0.95 V at ff, near vcal, but at 0.10 to 0.27 V at ss and 105 °C, where the switches' junctions win. Leaking about 10 pA, a plate of 0.29 pF takes some tens of milliseconds to get there (an estimate, not a run). A calibration that starts after a long lock in band 1 to 3 at ss and hot then brings back plates far below vcal at its first band 0 window, as the first version did on every calibration. The logic sets band 0 only when calibration starts, one clk8 cycle before that window counts, so either the band should be set to 0 on entry to the preset state ahead of calibration, or the idle plates should be held at vcal instead of floating, which needs vcal at the filter and loads the bias block's output with up to 0.6 pF.
