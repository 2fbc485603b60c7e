# Line delay shifted by the loop decks' time step

The loop bench runs its decks with the largest time step at T/50, 40 ps at 500 MHz. At that step the running line's D - T is not converged. The pump-off line deck at tt and 500 MHz, with vctrl held at the model's lock point of 1.0038 V and the sign-off run's header and netlist (schematic), gave these means over cycles 18 to 20:

| Largest step | D - T | Time points | Newton iterations |
|---|---|---|---|
| 40 ps (T/50) | +2.1 ps | 1343 | 6701 |
| 10 ps | -10.7 ps | 4375 | 16531 |
| 5 ps | -16.4 ps | | |

The shift is the same in every cycle of the run, so it is a bias and not the cycle-to-cycle scatter described under "Line delay scattered by the transient's time steps". It is as large as the 20 ps within which the lock test asks D - T to hold and half the 40 ps limit of the static phase error.

Cause: ngspice takes 60 to 75 points a cycle for the 26 edges that run down the line in a cycle, so each cell's edge is resolved by one or two points, and the truncation error of every cell's delay adds up along the line.

Fix: none made. The pump-off runs, the model's refit and the closed run all use the same step, so the lock point and open_error_ps are consistent with each other, but the absolute D - T of every run carries this bias. Whether the closed loop's static error carries it as well, through the PFD's own edges at the same step, was not run. A run with a 10 ps step costs about two and a half times the CPU time, so the bench's budget rules it out unless the deck gets smaller.
