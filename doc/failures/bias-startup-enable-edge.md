# Start-up refused on a sample of the enable's edge

## Seen

With the diode-rail line bias, the bias bench at ff stopped with "icp was already within 2.497e-07 of its final value 2.497e-05 before the enable, so its start-up cannot be measured". With bias_en low the line's supply drew 2.51 nA, so linebias was off.

## Cause

The bench takes the enable at bias_en's mid-supply crossing and checks the last sample before it. That sample (9.992 ns, bias_en at 0.456 V) lies on the enable's 40 ps edge, where the edge couples through the pump copy's switches into icp. It read 24.85 µA, which fell within 1 % of the final 24.97 µA by chance. The next samples read 28, 396 and 434 µA, and icp stayed outside its band until 4.6 ns after the enable.

## Fix

The check now reads the last sample before bias_en crosses a tenth of the supply, at the foot of its edge, while the start-up is still timed from the mid-supply crossing. A start-up test holds a kick on the edge that the old check refused. Read from the failing run's traces, every trace settled within 15.5 ns of the enable (vbn slowest), against 66.7 ns.
