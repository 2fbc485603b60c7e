# Step answer not fitted at tt and 500 MHz

## Seen

In the sign-off run of commit 7a62431 the loop at tt and 500 MHz came from +159 ps to within 20 ps by cycle 25 and held +11.4 to +11.8 ps for 60 cycles. The 175 ps step gave a peak of about +17 ps two cycles after it, back within 0.5 ps in six. Both fits refused it: with the pole fitted the response had no -3 dB point below half the reference, and with the pole held at the ac run's 52.9 MHz the response (5.69 ps) was under twice the 2.95 ps rms residual. No gain was measured, so the point is not counted as locked, and bandwidth, bandwidth_nominal and model_agreement have no figure there.

## Cause

Likely cause, not tested: the cycle just before the step reads about 5 ps low (+6.6 against +11.7 ps), so the fit's residual is large against a short answer. With the fast rails the answer lasts only a few cycles, and one odd cycle weighs more than it did with the slow mode of the old rails.

## Fix

Not made yet. The cycle whose edges straddle the step must be read or excluded the same way in the fit and in the residual, and the fit checked on known-answer cases with a fast loop before the criterion is judged on it again.
