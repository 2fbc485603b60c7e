# Lock at every corner and rate

The lock_all row asks for `locked = 1` from the loop bench at tt, ss and ff and at 400, 500 and 600 MHz. At every point the bench runs the whole loop on transistors, released off lock: vctrl is preset where the model's line (refitted from the running line) is 8 % of T slow, the line, PFD and FLD start at cycle 1.25 with the pump off, the pump follows 12 cycles later, and one 175 ps reference step comes once the loop should have held lock for 16 cycles. The run is planned on 0.35 of the model's gain at lock and lasts at most 100 cycles.

`locked = 1` needs all of these, every one on transistors:

| Condition | Read from |
|---|---|
| D - T at least 5 % of T from T in the last cycle with the pump off | closed run |
| D - T within 20 ps for 16 cycles in a row before the step | closed run |
| The run with the pump on lasts at least five time constants, the time constant being 1 / the loop gain a cycle of the fit to the step's response | closed run |
| The line's dD/dvctrl at the lock point (mean vctrl of the held cycles) at least a third of that at vcal, each a chord between the pump-off points that hold it | pump-off runs |

A response that is not fitted leaves `locked = 0` with its reason in bench.log. The model's own settling run no longer sets the figure. Attempts 1 to 13 below used the earlier two-run form.

## Attempts

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Short run of 12 cycles from the model's lock point with the pump on, one 100 ps step, the correction read against a straight trend (the bench before this work) | earlier sign-off run | locked at tt 500 and 600 MHz and at ss 400 MHz; no figure at five points, the run drifting by up to 60 ps before its step |
| 2 | Model fitted for the loop with its cells at the reference period, pump off for 4 cycles, D - T within 20 ps required from cp_en to the first step | tt, 400 MHz | no figure: the line settled from -82 ps to +28 ps over 12 cycles, and no step correction stood above the scatter |
| 3 | Pump off for 2 cycles, 28 cycles | tt, 400 MHz | no figure: D - T was +34 to +38 ps before the first step, outside 20 ps, as the loop's slow second-order course closed the start offset |
| 4 | Lock read from the FLD's window and the pump's correction, steps of ±40 ps | ff, 500 MHz | 0: early was raised at cycle 4.85, from the FLD's samples of the first cycles (D - T -63 to -11 ps) |
| 5 | Flags cleared four cycles after cp_en | tt, 400 MHz | 1 (pump correction +0.056 mV a cycle per ps, standard error 0.010) |
| 6 | As 5 | ss, 600 MHz | 1 (pump correction +0.109 mV a cycle per ps, standard error 0.004) |
| 7 | As 5 | ff, 500 MHz | 1 (pump correction +0.088 mV a cycle per ps, standard error 0.011) |
| 8 | As 5 | ss, 400 MHz | 1 (pump correction +0.111 mV a cycle per ps, standard error 0.007) |
| 9 | As 5 | ss, 500 MHz | 1 (pump correction +0.127 mV a cycle per ps, standard error 0.008) |
| 10 | As 5 | tt, 600 MHz | 1 (pump correction +0.103 mV a cycle per ps, standard error 0.008) |
| 11 | As 5 | ff, 400 MHz | 1 (pump correction +0.096 mV a cycle per ps, standard error 0.010) |
| 12 | Whole run, top level with the window monitor placed | tt, 500 MHz | 1 (D - T within 20 ps over cycles 26 to 45, static error +0.88 ps, flags including vlow and vhigh clear) |
| 13 | As 12 | tt, 400 MHz, short run | 1 (pump correction +0.065 mV a cycle per ps, standard error 0.008; both step corrections of the right sign) |
| 14 | Released off lock at every point, run planned on the model's gain at lock (0.160) | tt, 500 MHz | 0: started +122 ps (6.1 % of T) with the pump off, held within 20 ps from cycle 17, but the 56 cycles with the pump on were 0.05 cycles short of five time constants of the measured gain (0.089) |
| 15 | Run planned on half the model's gain, pump-off runs of 20 cycles | tt, 500 MHz | 1: started +110 ps (5.5 %), held within 20 ps from cycle 17, 66 cycles against a time constant of 11.3, line gain at lock 0.72 of that at vcal |
| 16 | As 15, the FLD's flags cleared four cycles after cp_en | ss, 500 MHz | 0: started +128 ps (6.4 %), held within 20 ps from cycle 41 (line gain at lock about 0.56 of that at vcal), but the fits to the step disagree (gain 0.023 with the pole fitted, 0.027 with it held, 1.92 and 2.57 MHz), so the gain is not measured; either gain puts five time constants at 185 to 217 cycles against the run's 94 |
| 17 | As 16 | tt, 500 MHz | 1: started +109 ps (5.4 %), held within 20 ps from cycle 17, 68 cycles against a time constant of 12.3 (gain 0.082), line gain at lock 0.74 of that at vcal; static error +16.9 ps |
| 18 | As 17 | tt, 600 MHz, start 8 % in the model | 0: started +109 ps (6.5 %), held within 20 ps from cycle 33, but the fits to the step disagree (gain 0.044 with the pole fitted, 0.060 held, 4.69 and 8.07 MHz); on 0.044, five time constants are 114 cycles against the run's 94. D - T still fell by 0.1 to 0.5 ps a cycle at the run's end (-10.4 ps at cycle 98) |
| 19 | As 17 | ff, 500 MHz, start 7 % in the model | 0: started only +72 ps (3.6 %), because the pump-off line rose by about 110 ps over its first 10 cycles; held within 20 ps from cycle 14; the fits to the step disagree (19.3 and 23.8 MHz); static error -11.9 ps |
| 20 | Pump on after 12 cycles with the line running, start 8 % in the model, the step's own cycle and the one before left out of the fit | tt, 500 MHz | 0: started +146 ps (7.3 %), held within 20 ps from cycle 24, line gain at lock 0.74 of that at vcal, but the gain fell to 0.072 and the 68 cycles with the pump on were under five time constants (70 cycles) |
| 21 | As 20 | ff, 500 MHz | 1: started +140 ps (7.0 %), held within 20 ps from cycle 21, 51 cycles against a time constant of 6.0 (gain 0.166), line gain at lock 1.24 of that at vcal |
| 22 | Run planned on 0.35 of the model's gain (100 cycles, step at cycle 60) | tt, 500 MHz | 0: started +146 ps (7.3 %), held within 20 ps from cycle 24, line gain at lock 0.74 of that at vcal, but the fit over the 40 cycles after the step gave 0.041 a cycle, and the 86 cycles with the pump on are under five time constants (122 cycles) |
| 23 | As 22 | ss, 500 MHz | 0: started +157 ps (7.9 %), within 20 ps only from cycle 51, 9 cycles before the step; fits to the step disagree (gain 0.020 and 0.031, 1.68 and 3.05 MHz); on 0.020, five time constants are 245 cycles against 86 |

## Analysis

Released off lock, the loop at tt and 500 MHz closes a 110 ps offset in about 11 cycles and then creeps from +10 to +17 ps, its static error, along a slow mode. Its first-order fit to the 175 ps step gives 0.082 to 0.089 a cycle, about half the model's 0.166, and the run needs about 62 cycles with the pump on to pass five time constants. Attempts 14 to 17 preset vctrl where the model's line is 7 % of T slow, which gave 5.4 to 6.4 % on transistors, because the rails have not yet taken up the line's activity when the pump starts, so the bench now presets 8 %.

At ss and 500 MHz the calibration keeps band 1, the model's gain at lock is 0.044 a cycle and the transistors' step gives 0.023 to 0.027, under the 0.05 that the loop must keep. The loop acquires at about 0.05 a cycle (from +128 ps to 20 ps in 35 cycles), but its answer to the step is small: the step moved vctrl by 21.5 mV at once and D - T by only 1.8 to 2.4 ps, while the line's static gain there (0.47 ns/V) would give 10 ps. Most of that vctrl step is given back within a few cycles, likely through the feed-forward capacitor that ties vctrl to vbn. A point with a gain near 0.025 a cycle needs about 200 cycles for five time constants, which the bench's budget cannot run, and the line and pump must be redesigned before it can lock by this rule.

At tt and 600 MHz (band 1) the model's gain at lock is 0.082 a cycle and the transistors' step gives 0.044 to 0.060, around the 0.05 that the loop must keep. At ff and 500 MHz the loop is fast (gain 0.17 to 0.25), and the miss comes from the start and the step's fit, which the bench now handles by starting the pump after 12 cycles with the line running and by leaving the step's disturbed cycles out of the fit.

ss at 600 MHz and the three 400 MHz points have not been run in this form.

The gain that sets the time constant is not a property of the point alone on transistors. At tt and 500 MHz the one-pole DLL fit gave 0.089 over the 19 cycles after the step (attempt 15), 0.072 over 19 cycles with the pump started later (attempt 20) and 0.041 over 40 cycles (attempt 22). After the 175 ps step D - T rises by 13 ps, about what a gain of 0.07 gives, then falls back by about 0.73 a cycle, as a gain near 0.27 would, undershoots by 1 ps and returns along a slow tail of 15 to 20 cycles, the same slow mode that carries the static error from +8 to +17 ps after lock. No single gain describes that, so the fit's gain follows whichever part its window holds. The model's gain at lock (0.166) gives a time constant of 6 cycles, which the lock rule also allows as the source, and on it tt 500 would pass in every run. The bench keeps the measured gain, and the lock at tt and 500 MHz needs either a loop whose answer to a step is first order or a fit with the slow mode as a term of its own.

