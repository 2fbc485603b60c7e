# Tap spacing on nominal devices at ss and ff

## Seen

Run without a mismatch seed, the spacing bench gives the worst adjacent-tap spacing error after trim on nominal devices at 500 MHz as 9.72 ps at tt, 15.56 ps at ss and 13.03 ps at ff, against 10 ps. At ss and ff the calibration kept mid code in every section, and the errors alternate in sign from tap to tap (+12.5 to +15.6 ps and −8.9 to −12.3 ps at ss, −4.7 to −13.0 ps and +5.3 to +13.0 ps at ff).

## Cause

The cell's rising and falling delays differ, so the taps that rise and the taps that fall are spaced unequally by about half that difference, which no section trim corrects (see the note on alternating tap spacing). The cell bench gives the worst rise less fall of a line cell as 11.9 ps at tt and 32.8 ps at ss, so the alternation grows with the corner before any mismatch is added.

## Fix

Not made. The rise and fall of the starved cell must be held together across corners, by legs whose currents are forced equal or by a differential line. The figures come from the spacing bench of commit a77b537, one run at each corner at 500 MHz on the schematic netlists, 97, 142 and 121 CPU-s at tt, ss and ff.
