# Ripple bench refused at ss 400 and ff 500 MHz

## Seen

In the sign-off run of commit 7a62431 the ripple bench stopped at ss 400 and ff 500 MHz with "the held line is +53.8 ps off D = T in the window, beyond 2% of T" (ss 400), so supply_ripple and supply_sensitivity_25mhz have no figure at those points.

## Cause

Likely cause, not run to ground: the bench holds vctrl at the lock point of the model fitted to the blocks. On the rebuilt line that block fit misses the running line by up to about 70 ps, which the loop bench corrects with its pump-off refit and the ripple bench does not.

## Fix

Not made yet. The ripple bench should take the lock point from the running line, as the loop bench does, through its line deck.
