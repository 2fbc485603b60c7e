# Interpolator node did not settle at fast rates

## Seen

With tri-state units of 0.84 um pmos and 0.5 um enables, and the 6 um square MIM on x, the INL was 0.85 ps at tt and 500 MHz but 15.0 ps at ss and 600 MHz. With 1 um enables and a 5 um square MIM it was 28.4 ps at tt and 500 MHz.

## Cause

x is slowed on purpose so that both taps overlap, and the weak pmos side did not bring it back to the rail within half a period. The next edge then started from a level that depends on the weight.

## Fix

The unit pmos is 1.0 um with 0.5 um enables. The interp bench at 500 MHz gives 1.05, 1.97 and 5.84 ps INL at tt, ss and ff. Tuning runs with a 20 ps step gave 2.51 ps at ss and 600 MHz and 7.21 ps at tt and 400 MHz. The node is still a fixed capacitance against a tap spacing that changes with rate, so the fast corner and the low rate stay above 5 ps.
