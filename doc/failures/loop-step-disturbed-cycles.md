# A large phase step disturbs its own cycle

The loop bench fits the DLL to the response of D - T to one 175 ps reference step. At ff and 500 MHz (schematic, run released off lock) D - T went from -11.1 ps to -8.4 ps in the cycle before the step and to +20.7 ps in the step's own cycle, before the pump could act on it. The fit with the pole fitted then left 3.25 ps rms and the fit with the pole held 4.11 ps, and their bandwidths (19.3 and 23.8 MHz) stood 23 % apart, so the point got no bandwidth and no measured gain.

Cause: the step lengthens the reference's low phase by 175 ps in the cycle before it, and the starved nodes of the cells recover for that much longer before the next edge, so the line's delay in those two cycles moves by an amount that grows with the step and that no loop model describes. The earlier 20 and 40 ps steps showed the same effect at a size that the fit could carry.

Fix: the DLL fit gives no weight to the step's cycle and the one before it, and the model comparison leaves them out too, with their differences written to bench.log. Refitted from the logged D - T of that run, the two fits gave 21.1 and 23.4 MHz with 1.64 and 2.23 ps rms, and at tt and 600 MHz the rms fell from 0.66 to 0.37 ps.
