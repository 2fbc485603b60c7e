# Pump start step inflated by the time step

The pump bench's start run (PFD, pump, bias and linebias at tt, 500 MHz, ref and fb in phase) first used a 40 ps maximum time step to save CPU time. vctrl then fell by 77 mV over the 40 cycles after cp_en. With 20 ps and 10 ps steps the same deck gave 19 and 22 mV, so most of the fall was integration error on the pump's 0.3 ns pulses. The run now uses a 20 ps maximum step, and the start step samples vctrl once a cycle at a fixed phase, so the ripple within a cycle is not counted as a step.
