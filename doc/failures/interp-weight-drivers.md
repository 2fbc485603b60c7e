# Interpolator even side skewed by its weight drivers

## Seen

With the unit enables driven by the weight pins on one side and by one small inverter on the other, position 8 (all weight on p1) came 10 ps early against the line through positions 0 and 16, and the INL at tt and 500 MHz was 10.3 ps.

## Cause

The slow output node x couples into the enable gates through the long enable devices. The pins are stiff, but the inverter output bounced with x, so the even units drove less current than the odd units for the same weight.

## Fix

Both polarities of every weight line come from equal inverters (0.84/1.68 um), the second fed from the first. Position 8 then falls on the line within 0.1 ps.
