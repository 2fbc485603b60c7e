# Half-width steering gates in the pump's band slices

Every slice's steering gates and dummies stay on vctrl in every band, so the slices sized in proportion to their units raised the capacitance on vctrl from 0.661 to 0.882 pF at tt (model fit's ac run). That lowers the loop gain a cycle by a quarter in every band, and the model's bandwidth at tt and 500 MHz (band 0) from 15.8 to 12.6 MHz.

With the slices' gates and dummies at half that width, vctrl held 0.782 pF and the model gave 13.9 MHz at tt and 500 MHz. The cp bench at tt then showed the cost: the mismatch at vctrl 1.2 V rose from 0.71 to 2.36 % in band 3 (1.77 % in band 1), because the larger switch drop takes the source cascodes of the slices out of saturation, and the amplifier's idle offset reached -104 mV in band 3 against -48 mV. The charge a cycle at vctrl 1.1 V in band 3 with equal up and down pulses was -18.7 fC, about 25 ps of static error at that current.

Cause: the amplifier holds the idle switch nodes with a few microamperes to spare, and the half-width gates let the up and down currents part by more than it can absorb at the top of the window.

Fix: the slices keep gates in proportion to their units. The added capacitance is left on vctrl and the model is fitted with it (the pump's share is part of the whole vctrl node in the fit's ac run).
