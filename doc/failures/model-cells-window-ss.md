# Model's cell run too short for band 0 at ss

## Seen

On the diode-rail line bias with the short PMOS trim units, the model bench at ss stopped with "the rise lin edge never reached t4". In band 0 at vctrl 0.5 V the second rising lin edge came at 3.48 ns and t3 fell at 4.42 ns, so t4 would have risen near 4.75 ns, after the run's end at 4.6 ns.

## Cause

The cell run lasts 1.15 reference periods of 2 ns after the edge it measures. The short trim units make band 0 slower, by about 5 % at 0.8 V in the attempt 9 runs, and at ss and 0.5 V four cells then take about 1.27 ns.

## Fix

The cell run now lasts 1.4 periods after the edge it measures. A copy with that change ran the model bench at ss to the end on the diode-rail bias before the pump was switched with the band (jitter 1.31 ps, relock 156 T, no false lock, widest bandwidth 13.4 MHz, pole ratio 3.56).
