# Trim steps set by charge, not current

## Seen

In a short section bench at tt (vctrl = 0.85 V) one trim step (code 8 to 9) moved the section delay by −3.2 % in band 0, −1.9 % in band 1 and −0.7 % in band 3, against a 0.8 % target, and code 7 gave the same delay as code 8 (−0.04 %), so the code is not monotonic across the mid-code carry. The full range (code 0 to 15) was +16 % to −11 % in band 0.

## Cause

A trim leg switched at the core side adds both its current and the charge held on its own drain and switch, and the charge dominates. The charge goes with the width of the leg and its switch, while the current goes with W/L. The least significant leg (0.42/1.0) holds as much charge as the next (0.42/0.5), so the weights are not binary.

## Tried

Legs binary in width at one length, switched at the core side, were monotonic (code 7 +2.4 %, code 9 −1.7 % in band 1) but spanned +21 % to −9.5 % in band 1 and sped band 0 up by 6 %, which lost the low end of the lock range. Legs switched at the rail side act by current alone and gave only ±1 % over the whole code.

## Fix

Not yet made. The trim needs binary charge and current together with a smaller least significant step, for example unit legs of one size repeated in binary counts, with the driven leg widened so the band figures hold.
