# Rail pole over the widest loop bandwidth

The pole of vctrl to the line's rails must sit at least four times above the widest loop bandwidth over every band and rate at each corner, so that the loop sees the rails as a gain and not as a second pole. The model bench reads both: its bias pole from an AC run of the line in band 0 on a quiet line, and the widest bandwidth from every band that locks at mid trims at 400, 500 and 600 MHz. The rebuilt line bias put the rails' pole at 52.9 MHz at tt, 47.8 MHz at ss and 61.2 MHz at ff in that run, so the row asks for widest bandwidths of at most 13.2, 11.95 and 15.3 MHz.

## Attempts on the rebuilt bias

Every figure is from the model bench (model, fitted to schematic block runs at the corner).

| Attempt | Change | Widest bandwidth, tt, ss, ff | pole_ratio, tt, ss, ff | Record |
|---|---|---|---|---|
| 1 | About 0.2 pF more MIM on vctrl (plate of 16.78 µm against 13.55 µm), private copy | 22.6, not run, 41.9 MHz | 2.34, not run, 1.46 | line bias attempts, attempt 10 |
| 2 | icp scaled with the band in linebias (1, 1.5, 3 and 6 times) | 22.67, 12.79, 39.80 MHz | 2.33, 3.68, 1.54 | pump band attempts, second attempt |
| 3 | Loop filter plates switched with the band (0.739, 0.482, 0.180 and 0.112 pF at tt) | 22.59, 14.50, 38.29 MHz | 2.34, 3.30, 1.60 | pump band attempts, third attempt |

The product keeps attempt 3, because it lifts the narrowest kept loop gain from 0.0117 to 0.053 a cycle. On the plate of 17.7 µm before it the sign-off run of commit eb0cec5 gave 19.98, 7.48 and 38.10 MHz and pole ratios of 2.65, 6.40 and 1.60.

## Analysis

The two limits on the loop's speed pull against each other. The nominal row asks for 12 to 18 MHz at tt and 500 MHz, while the pole ratio allows at most 13.2 MHz over every band and rate at tt and 15.3 MHz at ff. The loop gain a cycle is Icp·K_D/C, and within band 0 alone it spreads about 3.5 times from ss to ff at 400 MHz, because ff locks deep in the starved part of the window (pump band attempts). The widest bandwidth is therefore about twice the nominal one at ff and about 1.5 times at tt, and no capacitance or band ratio brings the widest under 15 MHz while tt and 500 MHz stays above 12 MHz. More capacitance (attempt 1) lowers every point together, and switching by band (attempts 2 and 3) evens the bands but not the corners.

The row is judged out of reach with this line and bias. Two directions remain. The rails' pole can rise to about 160 MHz at ff, which costs replica current roughly in proportion, against an active power already at 3.99 mW of its 4 mW. Or the pump current can follow the line's K_D at the lock point rather than the band, so that the gain a cycle holds across the window and the corners.
