# Ring windows too early for fast rails

## Seen

With a rebuilt bias whose rails reached about 100 MHz, the cell bench stopped at tt and ff because a ring's periods after 0.9 ns still spread by 0.3 to 0.5 %.

## Cause

A ring's start changes the current its section draws from the rails, and fast rails follow that change with a time constant near 1.5 ns. The 16 MHz rails of the kept bias move too little within a nanosecond to show it, so the bench's windows read the ring before the rails have taken up its activity. The ring in calibration counts for 64 T, so the settled ring is the one that matters.

## Fix

A private copy of the bench read the rings 3 ns after their start, and every ring then settled. The bench in the project keeps 0.8 ns until a faster bias goes into the line, and the spacing, counter and model benches' ring windows must be checked at the same time.
