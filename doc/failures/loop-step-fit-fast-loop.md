# Step answer not fitted at tt and 500 MHz

## Seen

In the sign-off run of commit 7a62431 the loop at tt and 500 MHz came from +159 ps to within 20 ps by cycle 25 and held +11.4 to +11.8 ps for 60 cycles. The 175 ps step gave a peak of about +17 ps two cycles after it, back within 0.5 ps in six. Both fits refused it: with the pole fitted the response had no -3 dB point below half the reference, and with the pole held at the ac run's 52.9 MHz the response (5.69 ps) was under twice the 2.95 ps rms residual. No gain was measured, so the point is not counted as locked, and bandwidth, bandwidth_nominal and model_agreement have no figure there.

## Cause

The cycle before the step (+6.6 ps against +11.7 ps) was not the cause. The fit already gave no weight to it or to the step's own cycle, and its residual was taken over the same cycles. The static error and the lock's hold did count it, which pulled the static error at tt 500 from +11.8 to +11.4 ps.

The fit itself was wrong for this answer. It ties the answer's size to the gain (a kick of g times the step, then the loop's own decay), and the transistors at tt 500 answer with about 0.3 of that kick and then decay three times faster than the kick's size implies. Refitted from the logged D - T of the sign-off run with the size free, the answer gave a gain of 0.451 a cycle, a pole of 74.5 MHz and a share of 0.323 of g times the step, with 0.17 ps rms, against 2.06 ps for the best tied fit. The product, 0.146 a cycle, is the edge model's gain at that point (0.150).

A second run at tt 500 with a 40 ps step in place of 175 ps (a diagnostic run outside the bench's settings, schematic) gave a share of 0.339 and a gain of 0.572 a cycle with the pole fitted at 85.4 MHz, 0.10 ps rms. The share does not grow for the smaller step, so the partial kick is not a large-signal effect of the pump. It behaves like a leak on vctrl of about 0.3 a cycle beside the integrator, which pulls vctrl back towards a level of its own. The pump's output conductance during the 280 ps when up and dn are both on each cycle would act this way, and it would also hold a static error, as the +11.8 ps here. That cause was not simulated, and the pump is outside this bench.

With the size tied, a fit could also pass with a wrong gain. On the known-answer cases below, answers with a share of 0.35 were fitted with the size tied at 0.037, 0.063 and 0.083 a cycle for true gains of 0.1, 0.2 and 0.3, with residuals small enough to pass every test.

## Fix

The bench fits the answer twice at each pole setting, with the size tied to the gain (as before) and with it free as a share a of g times the step (`kick_fit` in propel/measure.py). Both fits keep every refusal of the tied fit (rms under 5 % of the step, an answer of at least 1 ps and two rms residuals, the gain pinned to 20 %, a -3 dB point below half the reference), and the free fit is also refused when a is not positive or not pinned to 20 %. The standard error of a includes its trade-off with the gain. The free fits are used for both pole settings when every free fit that passed puts a further from 1 than 0.2 and three standard errors, or when no tied fit passed. Otherwise the tied fits are used for both, so the two fits whose bandwidths must agree stand on one model.

Where a is under 1 the lock test takes its time constant from a g, the gain that the kick's size implies, which is the longer of the two. The gain, bandwidth and model comparison come from the fit as before.

The step's cycle and the one before it are now left out of the hold window as well, which ends the cycle before them, so the static error, the lock's hold, the power and the flags are read on the same cycles that the fit uses.

The known-answer cases (tests/cases/kick_answers.txt) are a DLL with a 75 MHz pole at 500 MHz, a 175 ps step, 0.3 ps rms of scatter, a start 20 ps off and the two cycles around the step disturbed by -5 and +12 ps, at gains of 0.05 to 0.45 and shares of 1 and 0.35. Every case is fitted within 5 % of its gain with both pole settings, except the gain of 0.05 with a share of 0.35. There the free fit cannot pin the gain in 38 cycles and the tied fit reads 0.021, which stays in the tests as a listed miss.

Refitted from the logged D - T of the sign-off run of 7a62431, the free fits are taken at tt 400 (a = 0.56, 0.375 a cycle, 35.4 MHz), tt 500 (a = 0.32, 0.451 a cycle, 54.7 MHz) and ss 500 (a = 0.54, 0.071 a cycle, 5.9 MHz), and the other six points keep their tied fits and figures.

## Result

The bench run at tt and 500 MHz with these changes (schematic, figures in the section "Loop bench over its CPU budget") measured the gain, and the point locked. Its bandwidth of about 55 MHz from the fast decay misses the 40 MHz limit, and the edge model, which has no such leak, answers with a larger and slower kick. Both are findings about the loop and not about the fit.
