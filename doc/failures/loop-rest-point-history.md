# Loop's resting point depends on small differences in its start

At ff the closed run's figures near lock moved far more than the change that caused them. With the pump-off runs on the line deck, the refit put the preset of the ff, 500 MHz run 0.5 mV lower (0.7334 V against 0.7339 V), and the lock point moved by 0.8 mV. Both runs followed each other within 5 ps up to cycle 32. In the sign-off run D - T then stayed at -11.5 to -13.7 ps with vctrl at 0.7908 to 0.7922 V for the 22 cycles up to the step, so the static error was -11.8 ps. In the other run vctrl fell by 3 mV over cycles 33 and 34 and D - T rose from -15 to +9 ps over the same window, so no static error was taken. The gain fitted to the step then came out at 0.311 a cycle against 0.185, and the bandwidth at 30.9 MHz against 20.9 MHz. At ff and 400 MHz the static error went from +8.5 ps (settled) to not settled (spread 8.1 ps) with one preset and to +9.2 ps with a lock at 0.131 a cycle with another 1.4 mV higher, where the sign-off run had no gain fit that passed. A third ff, 500 MHz run, preset at 0.7335 V, gave two gain fits that disagree, so that point was not locked. Both points are schematic runs of the loop bench with the sign-off run's header and netlist.

Cause: not found. The loop corrects an error of 10 to 15 ps far more slowly than its fitted gain says, so where it rests within that range is set by its history. The bench's up and dn pulse widths, integrated over 40 ps time steps, cannot resolve a difference of that size, so they show neither a dead zone nor a charge offset.

Fix: none made. Whether a point at ff passes the lock test, and its static error, gain and bandwidth, are not repeatable against a change of a millivolt in the preset. The time step's own bias on D (see "Line delay shifted by the loop decks' time step") is of the same size. The pump and the PFD near zero phase error need a look with a finer time step.
