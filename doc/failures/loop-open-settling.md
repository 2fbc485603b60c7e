# Pump-off line still moving after ten cycles

The loop bench reads the running line's delay with the pump off and vctrl held by a source, from the operating point, with line_en rising at cycle 1.25. The first version of these runs lasted 10 cycles and took D as the mean of the last three. In the first tt, 500 MHz run of the bench (schematic) D still rose by 2 to 6 ps a cycle at the end of every run: +16.6 ps over the last three cycles at 0.80 V, +7.5 ps at 0.93 V and +6.6 ps at 1.07 V. At the model's lock point (0.998 V) D - T went from -25.3 ps in cycle 2 to +5.6 ps in cycle 8.

Cause: the operating point holds the line quiet, and the twelve running cells then pull the bias rails to a new level through their own pole (12.8 MHz at tt, a time constant of about 6 cycles at 500 MHz). Ten cycles are less than two time constants.

Fix: the pump-off runs last 20 cycles, and the log gives the move of D over the last three of each run, so a run that has not settled can be seen. The closed run first started its pump after 4 cycles and read its start offset in the last cycle with the pump off, which still carried most of this move: at tt and 500 MHz a start 7 % of T slow in the model gave 5.4 % on transistors, and at ff and 500 MHz, where the line's delay rose by about 110 ps over its first 10 cycles, only 3.6 %. The closed run now starts its pump after 12 cycles, and the model's start offset is 8 %, which gave 7.3 % at tt and 7.0 % at ff.

With the rails' pole at 48 to 61 MHz in the fit's ac run, D - T came within 3 ps of its pump-off value by the fifth cycle after line_en at tt 500, ff 400 and ff 500 in the sign-off run of 7a62431, and the last three of 20 pump-off cycles moved by 0.2 ps or less at most points. The pump-off runs now last 12 cycles and the closed run starts its pump after 6. At tt 500 the 12-cycle runs read D 1.5 to 2.0 ps short of the 20-cycle runs at the same control points, with the last three cycles moving by 0.2 to 1.5 ps, and the lock-point run gave +2.13 ps against +2.14 ps. With the pump on after 6 cycles the closed runs started 7.6 % (tt 500), 7.4 % (ff 500) and 7.0 % (ss 600) of T off lock.
