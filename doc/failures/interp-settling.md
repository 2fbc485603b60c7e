# Interpolator node did not settle at fast rates

## Seen

In tuning runs with a 20 ps step, tri-state units of 0.84 um pmos and 0.5 um enables, and the 6 um square MIM on x, the INL was 0.85 ps at tt and 500 MHz but 15.0 ps at ss and 600 MHz. With 1 um enables and a 5 um square MIM it was 28.4 ps at tt and 500 MHz.

## Cause

x is slowed on purpose so that both taps overlap, and the weak pmos side did not bring it back to the rail within half a period. The next edge then started from a level that depends on the weight.

## Fix

The unit pmos is 1.0 um with 0.5 um enables, and the MIM on x is 6.6 um square (about 90 fF) so that the fast corner also stays linear. The interp bench at 500 MHz gives 0.61, 2.26 and 4.46 ps INL at tt, ss and ff. At tt and 400 MHz it gives 4.43 ps. The node is still a fixed capacitance against a tap spacing that changes with rate, so the margin is small at the low rate and at the fast corner.
