# Slower preset with the band slices

The cp bench's preset run (band 0, vctrl released from a rail with the pump off) settled within 1 % of vcal in 65.8 ns at tt, 93.9 ns at ss and 47.6 ns at ff before the band slices. With them it took 107.0 ns at tt and 76.3 ns at ff, and at ss vctrl still ended 26.5 mV below vcal (from 0 V) and 30.2 mV above it (from vdd) when preset fell after 120 ns, so the bench prints a miss and no settling time there.

Cause: the amplifier slews vctrl through the preset switches, and in band 0 the idle slices' switch nodes hang on its output through their dump-side gates while the slices' steering gates and dummies add about 0.22 pF to vctrl (0.661 to 0.882 pF at tt in the model fit).

Fix: none in the pump yet. The logic's preset time is set from the model fit's own preset run with the line on vctrl, which gave 51.6 ns at tt, 56.5 ns at ss and stayed within those of the earlier fit (57.9 and 57.5 ns), so relock in the model is not affected. Holding an idle slice's dump-side gates open as well as its vctrl-side gates would take its nodes off the amplifier's output, at the cost of two more gates a line in each slice.
