# Ring windows too early for fast rails

## Seen

With a rebuilt bias whose rails reached about 100 MHz, the cell bench stopped at tt and ff because a ring's periods after 0.9 ns still spread by 0.3 to 0.5 %.

## Cause

A ring's start changes the current its section draws from the rails, and fast rails follow that change with a time constant near 1.5 ns. The 16 MHz rails of the kept bias move too little within a nanosecond to show it, so the bench's windows read the ring before the rails have taken up its activity. The ring in calibration counts for 64 T, so the settled ring is the one that matters.

## Fix

A private copy of the bench read the rings 3 ns after their start, and every ring then settled. The bench in the project keeps 0.8 ns until a faster bias goes into the line, and the spacing, counter and model benches' ring windows must be checked at the same time.

## Spacing bench

The spacing bench's ring windows were checked against the kept bias in its own runs (schematic, nominal devices, 500 MHz). Its windows had opened after five ring periods, 4.4 ns after the kick at ff and 5.8 ns at tt. The logged periods show that a ring settles about 3.5 ns after its start, in time rather than in periods. At tt section 0 ran 1083, 1107, 1109 and then 1113 to 1116 ps from the fourth period on, which starts at 3.6 ns. At ff the first four periods were flat near 829.5 ps and the fifth, from 3.6 ns, stepped up by 0.7 % to 835 ps and stayed there. Two successive periods that agree are therefore no sign of settling by themselves, because at ff they agreed to 0.1 % before the step.

Each window now opens at the first rising edge at least 4 ns after the kick and later while the two periods before it differ by more than 1 %. The count is the mean of the next two periods, and the period before the window joins them in the check that the periods move one way. Every section's window at tt, ss and ff then opened at or after 4 ns, and no window was refused.
