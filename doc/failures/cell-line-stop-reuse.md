# Cell bench read the running line to a ring's stop

## Seen

With the ring windows opened five ring periods after a ring's start, the cell bench stopped at ss with "line1.txt ends at 6.5e-09 s, short of the run's stop at 7.964e-09 s".

## Cause

The bench read the running line at vcal for trim code 8 with the stop of the last ring run, because one variable held both. The ring runs used to stop about 2 ns after their start, within the 6.5 ns of the line run, so the mix-up did not show. A ring run at 1.2 V in band 1 now lasts 7.96 ns at ss.

## Fix

The running line's stop has its own name, and the code 8 trim point reads the line run to that stop and cuts it at the trim window as before.
