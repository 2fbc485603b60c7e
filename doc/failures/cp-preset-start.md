# Slow preset from a cold amplifier

With cp_en low during preset, the amplifier starts when preset rises. The first cut took 35 to 37 ns at tt to settle vctrl on 1.5 pF within 1 % of vcal.

Two effects set the time. The pmos tail bias (W=10 L=1 diode and tail) took about 10 ns to fall from vdd on a 10 uA branch. Switching the amplifier input from vctrl to vcal also shared the input pair's gate charge with vcal, which dipped by up to 0.2 V and recovered through the 85 kohm vcal resistor.

The tail bias devices are now W=4 L=0.5, the input pairs W=4, the output mirrors eight units instead of six and the output capacitor 0.5 pF instead of 0.8 pF. The amplifier's internal mirror gates are parked at the rails while it is off, which also brought the off current from 32 nA to about 1 nA. Preset now settles in 30 ns at tt, 35 ns at ss and 22 ns at ff.
