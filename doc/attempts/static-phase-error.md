# Static phase error on transistors

The static_phase_error row asks for at most 40 ps of static error on the last tap at tt, ss and ff and at 400, 500 and 600 MHz, from the loop bench on transistors. The static error is the mean of D - T over the 16 cycles ahead of the bench's phase step, in the run released off lock, and it is taken only where that window passes the settling test: every value within 5 ps of the window's mean and a fitted slope of at most 0.5 ps a cycle. A run that does not pass the test prints no static error and writes its spread and drift to bench.log. Attempts 1 to 3 used the earlier runs (the whole run at tt and 500 MHz and short runs started in lock).

## Attempts

Every run is a schematic run of benches/loop.py. Attempt 1 comes from the last sign-off run, the others from runs outside signoff with the model header that the project's kit writes for the corner.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Whole run: 20-cycle hold window from 16 cycles after cp_en. Short runs: the 19 fitted cycles less the steps' response (the bench before this work) | last sign-off run, all nine points | 2.89 ps at ss 400. Refused at tt 500 (drift +10.0 ps), tt 400 (-17.6 ps), ff 400 (-34.3 ps) and ff 600 (-26.8 ps). No fitted response, so no window, at ss 500, ss 600, tt 600 and ff 500 |
| 2 | One window for both forms: the last 20 cycles less the fitted response to the steps | tt, 500 MHz, whole run, run twice | +14.14 ps over cycles 42 to 61 both times, met |
| 3 | As 2, short runs of 25 cycles (16 fitted cycles) | ss, 600 MHz; tt, 600 MHz; ff, 400 MHz | no window: the steps' response was not fitted, and the 10 cycles before the first step are fewer than 16 |
| 4 | Released off lock, the 16 cycles ahead of the step, the FLD's flags cleared at the window's start | tt, 500 MHz | refused: spread 5.52 ps, drift +4.66 ps; the fld_rst pulse at the window's start moved D - T by -2.8 and -7.2 ps in the two cycles after it |
| 5 | As 4 | ss, 500 MHz | +13.44 ps over cycles 44 to 59, met |
| 6 | The FLD's flags cleared four cycles after cp_en | tt, 500 MHz | +16.94 ps over cycles 39 to 54, met |
| 7 | As 6 | tt, 600 MHz | refused: spread 5.71 ps, drift -10.63 ps over cycles 44 to 59 |
| 8 | As 6 | ff, 500 MHz | -11.87 ps over cycles 25 to 40, met |
| 9 | Pump on after 12 cycles | tt, 500 MHz | +16.93 ps over cycles 47 to 62, met |
| 10 | As 9 | ff, 500 MHz | -11.82 ps over cycles 33 to 48, met |
| 11 | Run of 100 cycles | tt, 500 MHz | +16.63 ps over cycles 44 to 59, met |
| 12 | As 11 | ss, 500 MHz | refused: spread 10.83 ps, drift -15.00 ps over cycles 44 to 59, the loop still closing its 157 ps start |

## Analysis

At tt and 500 MHz the loop rests near +14 to +20 ps because the pump delivers about -0.6 fC a cycle at zero phase error, and the loop needs that much error to cancel it. The whole run starts 206 ps off T at vcal, undershoots to +4.5 ps at cycle 30 because the bias pole makes the loop second order, and creeps back to its resting point along a mode that decays by about 0.93 a cycle. The hold window of the lock row (cycles 26 to 45) lies on that creep. By cycles 42 to 61, with the steps' response taken out, D - T stays within 1.7 ps of its mean and drifts by 1.2 ps, and the test passes.

The short runs start at the edge model's lock point, which lies 5 to 160 ps from the transistors' own, and the line's delay settles for 8 to 10 cycles after line_en while its bias rails take up the activity. Within the run's fitted cycles D - T still moves by 17 to 34 ps at tt 400, ff 400 and ff 600, so no static error can be taken there without a longer run. Where the steps' response cannot be fitted (ss 500, ss 600, tt 600 and ff 500, see the bandwidth attempts), only the 10 cycles before the first step are free of it, fewer than the 16 the test needs. A longer short run would cost about 6 CPU-s a cycle at tt and ss and 12 at ff, which the loop bench's CPU budget does not allow today.

Since attempt 4 the FLD's flags are cleared four cycles after the pump starts, well ahead of the window, and the pump-off runs clear them four cycles after line_en, ahead of the cycles they read.
