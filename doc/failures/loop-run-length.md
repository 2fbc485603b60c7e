# Closed run planned on the model's gain too short

The closed run of the loop bench must last five time constants of the loop, with the time constant taken from the gain of the first-order fit to the transistors' step response. The first version planned the run on the model's gain at its lock point. At tt and 500 MHz (schematic, first run of the bench released off lock) the model gave 0.160 a cycle and the run 56 cycles with the pump on, while the transistors' step gave 0.089 a cycle (time constant 11.2 cycles). The run was 0.05 cycles short of five time constants, so the point was refused although D - T had held within 20 ps for 16 cycles from cycle 17.

Cause: the model's gain is Icp |K_D| / C with its bias pole, while the fit to the 175 ps step on transistors sees a slower first-order loop. The earlier runs with 20 ps steps gave 0.135 to 0.148 a cycle at the same point, so part of the difference may come from the step's size.

Fix: the run is planned on a share of the model's gain (two and a half time constants to lock, the hold of 16 cycles, one and a half after the step, five at least in all), up to 100 cycles. Half the model's gain was tried first, and at tt and 500 MHz, with the pump started after 12 cycles and the step's disturbed cycles left out of the fit, the transistors gave 0.072 a cycle against the model's 0.166, so the 68 cycles with the pump on again fell short of five time constants (70 cycles). Across tt 500, ss 500, tt 600 and ff 500 the transistors' gain was 0.43 to 0.58 of the model's, so the run is now planned on 0.35 of it. A point whose plan passes 100 cycles runs 100 with its step 40 cycles before the end, and the lock test then judges it by its measured gain.

With the faster rails the step fits of the sign-off run of 7a62431 gave 0.68 to 1.37 of the model's gain, so the run is now planned on 0.7 of it, with three time constants to lock, the hold, and one and a half time constants after the step (12 cycles at least). A point whose five time constants at 1.5 times the model's gain do not fit in 100 cycles cannot show lock there, and its run is cut short to the flags' clear, 17 cycles to the step and 40 after it, 65 cycles in all. At ss and 600 MHz such a run gave a gain of 0.014 a cycle with the pole held (the fit with the pole fitted did not pin it), where the 100-cycle run of the sign-off run gave 0.0076 with both. Both lie far under the 0.05 that the loop needs, but the short run reads such a weak loop less exactly, because its window starts while the acquisition is still large.
