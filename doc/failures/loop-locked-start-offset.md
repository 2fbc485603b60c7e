# Run started in lock is not in lock

The short loop run starts with vctrl at the edge model's lock point, so D - T should begin near zero and show only the response to the phase step. On transistors it began well away from lock and kept moving through the cycles before the step:

| Run | Model D - T | Transistors, first cycle | Transistors, before the step |
|---|---|---|---|
| tt, 400 MHz, locked | 0 ps | +88.6 ps | +115.4 ps |
| ss, 500 MHz, locked | 0 ps | +8.2 ps | +11.6 ps |
| ff, 500 MHz, locked | 0 ps | -5.3 ps | +30.6 ps, then +60.7 ps |
| tt, 500 MHz, whole, at vcal before cp_en | +185 ps | +215 ps | +271 ps |

Two effects add. In its first cycle the transistor line already differs from the model by -5 to +89 ps at the same vctrl. Its delay then rises by a further 3 to 56 ps over the first three to seven cycles after line_en, with vctrl nearly held and vbn and vbp moving by less than 8 mV, which points at the cells' starved nodes rather than the bias rails.

Fix, not made: the model must take the running line's delay, and the run must start with the line already running. Until then the bench reads a correction only where it stands clear of the run's own slope before the step (twice the trend's change a cycle and three times the scatter about it). Where it does not, the bench gives no lock figure and no model agreement, and says why.
