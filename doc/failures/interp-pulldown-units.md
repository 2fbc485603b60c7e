# Interpolator with pull-down units and a shared pull-up

## Seen

Units of nmos only, with x pulled up by series pmos gated by the even and odd taps, gave 17.4 ps INL at tt and 500 MHz, and the two holds of position 8 (even select p0, then p2) differed by 19 ps. With a 1 um pull-up and the 6 um square MIM, x rose only to about 1 V before the next edge.

## Cause

The pull-up is released by whichever tap rises first. At most positions that tap also starts its units pulling down, so the release fights the pull-down, but at position 8 with p0 selected and at position 16 the first tap carries no weight and x floats instead. The delay then depends on which case a position falls in, not only on its weight.

## Fix

The lane went back to tri-state units on both taps, whose contention is the same at every position. A pull-up timed apart from the tap edges would need a pulse generator in every lane and was not tried.
