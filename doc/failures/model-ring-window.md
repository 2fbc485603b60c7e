# Model fit: ring windows too short at ss

The fit counted each ring period in fixed windows of 2.8 to 3.0 ns, which held about two periods of the slowest band at tt. At ss band 0 rings at 1.26 ns at code 8 and 1.47 ns at code 0, so a window held fewer than two periods and the fit stopped. The windows are now sized from the slowest band's section delay in the cell run, at least two and a half periods at code 0 at every corner.
