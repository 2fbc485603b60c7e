# Loop bandwidth on transistors

The bandwidth row asks for less than 40 MHz at every corner and rate, and bandwidth_nominal for 12 to 18 MHz at tt and 500 MHz. The loop bench measures it on transistors from the response of D - T to one reference phase step of 175 ps, made once the loop released off lock should have held lock for 16 cycles (a tri-state PFD stays linear over nearly a whole period, so the response stands well above the 1 to 3 ps of scatter from cycle to cycle). The DLL is fitted from 10 cycles before the step to the run's end, with one pole in its control path (the bias rails) and the two modes of its own course free, first with the pole fitted and then with it held at the bias pole of the fit's ac run. A fit whose rms residual passes 5 % of the step, whose response is under 1 ps or twice the residual, or whose gain is not pinned to 20 % is refused, and so are two passing fits whose bandwidths differ by more than 20 %. The figure is the -3 dB frequency of the fitted closed-loop response, and the bench prints the fitted loop gain a cycle beside it as gain_per_cycle. Attempts 1 to 21 used steps of 20 or 40 ps.

## Attempts

Every run is a schematic run of benches/loop.py with the model header that signoff writes for the corner, on the line as it stands (bias pole of vbn 12.8 MHz at tt, 16.5 MHz at ff, 10.6 MHz at ss).

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | First-order step fit, run started at the model's lock point with the pump on, one 100 ps step (the bench before this work) | earlier sign-off run, all nine points | no figure: "does not decay", "crosses the baseline" or gain not pinned at every point |
| 2 | DLL with one pole and free modes, pump off for 4 cycles, steps of ±20 ps at cycles 9 and 15, 21 cycles | tt, 400 MHz | refused: 1.68 ps rms (pole held), 1.38 ps (pole fitted), against 1 ps |
| 3 | 28 cycles, pump off for 2 cycles, steps at cycles 12 and 20 | tt, 400 MHz | refused: 4.64 and 1.90 ps rms; D - T scattered by up to 12 ps from one cycle to the next |
| 4 | Steps of ±40 ps in the short run | ff, 500 MHz | refused: 2.74 and 2.11 ps rms against 2 ps, the window starting while the line was still settling |
| 5 | Flags and fit from four cycles after cp_en | tt, 500 MHz, whole run | 14.34 MHz (pole held at 12.8 MHz, gain 0.135, 0.61 ps rms), met |
| 6 | As 5 | tt, 400 MHz | 34.1 MHz (pole held at 12.8 MHz, gain 0.64, 1.75 ps rms); refitted from its logged D - T with the pole fitted, 31.3 MHz (pole 22.3 MHz, gain 0.39, 1.14 ps rms) |
| 7 | As 5 | ss, 600 MHz | refused: the response to 40 ps is 0.07 to 0.11 ps, the model's gain at lock being 0.014 a cycle |
| 8 | As 5, both fits made and compared | ff, 500 MHz | 22.75 MHz (pole fitted at 24.0 MHz, gain 0.205, 1.69 ps rms); 25.1 MHz with the pole held at 16.5 MHz |
| 9 | As 8 | ss, 400 MHz | 6.64 MHz (pole fitted at 56.5 MHz, gain 0.093, 0.85 ps rms); refused with the pole held at 10.6 MHz |
| 10 | As 8 | ss, 500 MHz | refused: response of 0.12 ps (pole fitted) and 0.08 ps (held) against 0.73 and 0.81 ps rms |
| 11 | As 8 | tt, 600 MHz | refused: response of 0.11 and 0.08 ps against 0.58 and 0.66 ps rms; a 3.2 mV drop of vctrl after the +40 ps step moved D - T by less than 0.3 ps |
| 12 | As 8 | ff, 400 MHz | refused: 3.19 ps rms (pole fitted) and 3.40 ps (held) against 2 ps |
| 13 | A term of its own for the cycle before each step (lin's falling edge in that cycle comes from the moved reference edge), refitted from the logged D - T of runs 5, 6 and 8 to 11, not kept | tt 400, ff 500, ss 400, ss 500, tt 600 | within 0.4 MHz of the figures above where a fit passed, and no fit at ss 500 and tt 600 |
| 14 | Both fits made and compared, top level with the window monitor placed | tt, 500 MHz, whole run | 14.44 MHz (pole fitted at 10.4 MHz, gain 0.148, 0.65 ps rms); 13.30 MHz with the pole held at 12.8 MHz; met |
| 15 | As 14 | tt, 400 MHz | 28.87 MHz (pole fitted at 21.1 MHz, gain 0.359, 1.42 ps rms); 31.83 MHz with the pole held at 12.8 MHz; model agreement 25.7 % |
| 16 | As 14, all nine points | last sign-off run | 15.1 MHz at tt 500, 29.0 at tt 400, 7.3 at ss 400, 34.2 at ff 400, 15.6 at ff 600; refused at ss 500, ss 600 and tt 600 (responses of 0.07 to 0.11 ps against 0.37 to 0.86 ps rms) and at ff 500 (19.1 and 28.0 MHz from the two fits, more than 20 % apart) |
| 17 | Short runs of 25 cycles with steps at cycles 12 and 18, to save CPU, and each step sized for a response of 8 ps on the model (within 40 ps and T/8); neither kept | ss, 600 MHz, steps of ±208 ps | refused: responses of 0.05 ps (pole fitted) and 0.32 ps (held) against 0.53 ps rms. Each step moved vctrl by 19 to 23 mV the right way, and D - T by under 1 ps |
| 18 | As 17 | tt, 600 MHz, steps of ±92 ps | refused: gain 0.024 with a standard error of 0.011 (pole fitted), and a response of 0.15 ps against 0.95 ps rms (pole held). The model expects 4 ps. D - T moved by +3.5 ps in the cycle of the +92 ps step and by -3.3 ps in the cycle before the -92 ps step, with vctrl still |
| 19 | Short run of 25 cycles with steps of ±40 ps at cycles 12 and 18 | ff, 400 MHz | refused: 2.52 ps rms (pole fitted) and 3.20 ps (held) against 2 ps, where the 28-cycle run of attempt 16 gave 34.2 MHz; the second step came while the loop was still closing its 160 ps start offset |
| 20 | 28 cycles with steps at 12 and 20 as in attempt 16, the loop's own fit run with klu and device bypass to save CPU (ring periods 0.2 to 0.3 % shorter, lock point 2 mV lower); not kept | ff, 400 MHz | refused: 2.32 ps rms (pole fitted) and 2.42 ps (held) against 2 ps |
| 21 | The bench as kept (28 cycles, ±40 ps, the fit without bypass) | ff, 400 MHz | 34.18 MHz (pole fitted at 24.0 MHz, gain 0.429, 1.66 ps rms), as in attempt 16 |
| 22 | One 175 ps step in the run released off lock, fit from 10 cycles before it | tt, 500 MHz | 7.41 MHz (pole fitted, at 494 MHz, so first order; gain 0.089, 1.32 ps rms); refused with the pole held at 12.8 MHz (gain not pinned); misses bandwidth_nominal |
| 23 | As 22 | ss, 500 MHz | refused: 1.92 MHz with the pole fitted (gain 0.023, 0.20 ps rms) and 2.57 MHz with it held at 11.7 MHz (gain 0.027, 0.53 ps rms), more than 20 % apart |
| 24 | As 22, the FLD's flags cleared four cycles after cp_en | tt, 500 MHz | 6.77 MHz (pole fitted, at 494 MHz; gain 0.082, 1.25 ps rms); refused with the pole held (gain not pinned); misses bandwidth_nominal |
| 25 | As 24 | tt, 600 MHz | refused: 4.69 MHz with the pole fitted (gain 0.044, 0.66 ps rms) and 8.07 MHz with it held at 12.8 MHz (gain 0.060, 0.86 ps rms), more than 20 % apart |
| 26 | As 24 | ff, 500 MHz | refused: 19.32 MHz with the pole fitted (gain 0.173, 3.25 ps rms) and 23.76 MHz with it held at 16.1 MHz (gain 0.248, 4.11 ps rms), 23 % apart; refitted from the logged D - T without the step's cycle and the one before, 21.13 and 23.38 MHz (1.64 and 2.23 ps rms), which pass |
| 27 | The step's own cycle and the one before left out of the fit, pump on after 12 cycles | tt, 500 MHz | 5.94 MHz (pole fitted at 252 MHz, gain 0.072, 1.14 ps rms); refused with the pole held (gain not pinned); misses bandwidth_nominal |
| 28 | As 27 | ff, 500 MHz | 18.83 MHz (pole fitted at 27.5 MHz, gain 0.166, 1.70 ps rms); 22.02 MHz with the pole held at 16.1 MHz (gain 0.222, 2.31 ps rms); met |
| 29 | Run of 100 cycles, the step at cycle 60 | tt, 500 MHz | 3.34 MHz (pole fitted at 494 MHz, gain 0.041, 1.74 ps rms); refused with the pole held (response 0.50 ps against 2.20 ps rms) |
| 30 | As 29 | ss, 500 MHz | refused: 1.68 MHz with the pole fitted (gain 0.020, 0.28 ps rms) and 3.05 MHz with it held at 11.7 MHz (gain 0.031, 0.56 ps rms), more than 20 % apart |

Attempts 5 to 7 were run with the held pole tried first, before both fits were made and compared.
Attempts 17 to 21 were run outside signoff, with the model header that the project's kit writes for the corner.

## Analysis

The bias rails' pole sits at the loop bandwidth, so the loop is second order and rings with closed-loop poles near 0.93 a cycle at tt and 500 MHz. A short run cannot wait for the start of the loop to die out, which is why the fit carries the loop's own course. What is left is the scatter of D - T from the transient's time steps (1 to 3 ps a cycle at 50 steps a cycle), and at points where the line's gain at lock is small the response to a step stays under that scatter. At ss and 600 MHz the kept band (band 3, trims 10) locks near its fast end, where the model's gain is 0.014 a cycle, and no step of a size that leaves the PFD linear gives a response that can be fitted in 28 cycles.

At tt and 600 MHz and at ss and 500 MHz the pump answered each step correctly (vctrl moved the right way by 3 to 5 mV) but the line's delay barely followed, so the loop gain on transistors at those points is a few hundredths a cycle and its bandwidth is a few MHz, which a run of 28 cycles cannot resolve.

At tt and 400 MHz the transistors give 29 to 32 MHz against 19 MHz from the model, within the 40 MHz limit but close to it, and the model misses the 20 % agreement there (25.7 %). The model's line gain at that point comes from cells timed in a section bench, whose rails see less activity than the running line's.

Attempts 17 and 18 show that a larger step does not rescue the short runs at ss 600 and tt 600. The pump answers each step in proportion (19 to 23 mV of vctrl for 208 ps at ss 600), but the line's delay moves by under 1 ps, so the transistors' gain there is near 0.005 a cycle at ss 600 and about a quarter of the model's 0.087 at tt 600. Bandwidths of 0.5 to 3 MHz follow, which a short run cannot resolve against its scatter and the line's own settling after line_en, which the fit's loop modes do not describe. A larger step also disturbs D - T in the cycle whose reference low phase it lengthens or shortens, because the cells' starved nodes then recover for longer or shorter, and that disturbance grows with the step. The short runs therefore keep their ±40 ps steps, and their 28 cycles, since the 25-cycle run lost the figure at ff 400 (attempt 19). The fit at ff 400 sits close to its limit (1.66 ps rms against 2 ps in attempt 16), because the transistors start 160 ps from the model's lock point and are still closing that offset at the second step, so a lock point moved by 2 mV was enough to lose it (attempt 20).

With the 175 ps step (attempts 22 to 24) the fits pass their residual and signal tests, but the gain they find is below the model's and below what the earlier 20 ps steps gave at tt and 500 MHz (0.135 to 0.148). The step moves vctrl by the expected amount at once, and D follows by less than the line's static gain predicts, so the loop's answer to a step is slower than its gain Icp |K_D| / C. At tt and 500 MHz that puts the bandwidth at 6.8 to 7.4 MHz, under the 12 to 18 MHz of bandwidth_nominal, and at ss and 500 MHz near 2 MHz with a gain under the 0.05 a cycle that the loop must keep.
