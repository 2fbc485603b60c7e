# Pump started cold on every cp_en

While `pumpon` was low the pump parked its mirror gates at the rails, the sink gate at ground and the source gate at vdd. When cp_en rose after preset, the sink gate charged about 770 µm² of L=4 gate from icp alone and the source gate stayed at 1.81 V for about 200 ns. Every reset pulse then sank current and none sourced, so with ref and fb in phase vctrl fell from 0.85 V to 0.29 V within 200 ns (tt, first loop).

The mirrors now run whenever icp flows, which is whenever bias_en is high, and `pumpon` only steers. A low `pumpon` forces the up and down switch drivers to their dump side (a nand with `pumpon` on up and dn, a nor with its complement on upb and dnb), so both currents flow into the amplifier's output node and none reaches vctrl. The amplifier also runs whenever the bias does, so that node follows vctrl before cp_en rises. The long mirrors were replaced by wide-swing cascode mirrors of short units, which keep the up and down currents flat across the control window with a small fraction of the gate area, so the mirrors settle within the bias start-up.

With ref and fb from one 500 MHz source through equal paths and cp_en rising eight cycles after preset, vctrl (about 0.44 pF) now moves by 10.9, 12.0 and 50.6 mV over the next 40 cycles at tt, ss and ff, sampled once a cycle. The movement is a steady ramp from the pump's residual charge a cycle (about 1.5 ps at tt and 7 ps at ff as a phase offset), which the closed loop corrects, not a start transient.
