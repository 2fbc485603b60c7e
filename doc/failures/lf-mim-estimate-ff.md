# Loop filter MIM sized on an earlier fit

## Seen

In the sign-off run of commit 7a62431 the model's widest loop bandwidth at ff was 40.66 MHz against the 40 MHz row, band 0 at 500 MHz, so bandwidth_model failed and the planted MIM fault aimed at it could catch nothing.

## Cause

The MIM was grown to 17.08 µm a side (about 0.6 pF) on a what-if of the model's parameters from an earlier fit at ff of the rebuilt line, which gave 38.9 MHz. The fit in the sign-off run found 0.523 pF of MIM and 0.615 pF on vctrl in all at ff, less than the what-if assumed.

## Fix

Not made yet. About 5 % more capacitance on vctrl (a plate near 17.9 µm) brings the widest bandwidth to about 38.7 MHz. The MIM fault patch must follow the plate. Both rows stay pending until a sign-off run shows it.
