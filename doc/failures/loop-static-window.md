# Static error window taken before the start had settled

The whole run at tt and 500 MHz locked, but its static error was refused on every sign-off run: D - T rose from +6.5 to +14.3 ps over the hold window (cycles 26 to 45), a drift of +10 ps against the settling test's limit of 0.5 ps a cycle.

Cause: the hold window began 16 cycles after cp_en, the most the bench allowed, while the edge model of the same start was still 35 ps from its end point at cycle 31. The loop starts 206 ps off T at vcal, and the bias rails' pole makes it second order, so it undershot to +4.5 ps at cycle 30 and then closed on its resting point along its slow mode, which decays by about 0.93 a cycle. The resting point itself is set by the pump. Over cycles 27 to 52, vctrl moved by 0.043 mV a cycle for each ps of D - T and by -0.97 mV a cycle at zero error, which is -0.64 fC a cycle on the 0.661 pF of vctrl and puts the resting point near +20 ps. The pump bench shows the same sign with ref and fb in phase (-0.50 fC a cycle at vctrl 1.1 V, tt), while its idle leakage is 0.01 nA, about 0.02 fC a cycle. Leakage and the MIM's charge therefore play no part, and the drift is the start's slow tail.

Fix: the static error is taken over the run's last 20 cycles, after the phase steps, with the fitted response to the steps taken out. The settling test is unchanged (every value within 5 ps of the mean, slope at most 0.5 ps a cycle). Where no fit of the steps passes, the window ends before the first step. The whole run and the short run share this code. Refitted offline from the logged D - T of the last sign-off run, the window of cycles 42 to 61 passes with +14.1 ps.
