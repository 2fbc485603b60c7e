# Supply sensitivity of the line at 25 MHz

## Seen

The ripple bench at tt and 500 MHz, band 0 with vctrl held at 1.0105 V, gives a displacement of 129.1 ps peak-to-peak for 30 mV peak of 25 MHz ripple. With the held line at D = 1987.1 ps that is a normalised sensitivity (dD/D)/(dV/V) of 1.95, and the 25 MHz tone of the displacement alone gives 1.95 as well. The cell bench's static figure at tt is 0.35, from a 2 % supply step in band 0 at the 400 MHz point. The limit of 50 ps needs about 0.75 or less at 500 MHz and 0.6 or less at 400 MHz.

## Cause

linebias cancels the cells' own sensitivity through vbn and vbp, and that cancellation follows the supply only as fast as the rails do, whose pole is near 16 MHz. In the ripple window vbn moves by 30.2 mV and vbp by 66.4 mV peak-to-peak, and vctrl, held on its capacitor, still moves by 8.3 mV.

## Fix

Not made. The rails need a pole well above 25 MHz, with a starving current that keeps C·vdd/I constant as the supply moves, before the displacement can meet its limit. The figures come from the ripple and cell benches of commit a77b537 on the schematic netlists.
