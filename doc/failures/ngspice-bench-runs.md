# Simulator stops in the pump benches

Three problems with ngspice runs were met while bringing up the PFD, pump and bias benches.

A transient whose last few ns are quiet stopped with "timestep too small" at exactly the stop time, at a step of 1e-23 s. It happened whenever the maximum step divided the quiet stretch evenly. The benches now set a maximum step just off the print step (9.7 ps for a 10 ps print step), and the runs end cleanly.

A dc sweep of ref for the PFD's input trip point fell back to gmin stepping at every point at ff and -40 C and took 250 s. The trip point now comes from a 100 ns ramp on the PFD alone, in 3 s.

The current through a meter source beside device capacitance rang from step to step under trap integration, by 5 % on iamp and by several uA on the pump supply. The bias and preset runs set xmu=0.45, which damps the ringing and leaves the node voltages unchanged.
