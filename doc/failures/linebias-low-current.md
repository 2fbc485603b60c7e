# Line lost the reference at the low end of band 0

## Seen

In band 0 at vctrl = 0.5 to 0.7 V no edge reached t8. In a short section bench the rising edges took 390 ps a cell and the falling ones 260 ps, and the tap swings stopped short of the rails.

## Cause

The replica current fell to about 18 uA at vctrl = 0.5 V. The starved edges then lasted close to half the 2 ns reference period, consecutive edges overlapped, and each pulse shrank along the line until it vanished.

## Fix

The supply share of the replica current was raised (its resistor cut from 39 um to 20 um of res_high_po_0p35), so the replica current stays above about 30 uA across the control window and band 0 reaches 2.57 ns at vctrl = 0.5 V without losing pulses.
