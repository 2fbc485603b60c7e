# Missing reference not flagged during calibration

The missing-edge guard timed the PFD's own up and down pulses, and its flop was reset by pfd_en. During calibration pfd_en is low and `lin` is held quiet, so a reference lost then went unflagged, the counter window never closed and the band read too fast.

The guard now watches the free-running reference (refbuf's `rout`, the PFD's `clk` port) with two timers, one charging while the clock is low and one while it is high, so a clock stopped at either level trips it. Its flop is reset by a separate `guard` port, meant for bias_en at the top level, so the guard runs in calibration as well as in lock. Each timer charges through a pmos switch and a res_high_po resistor and is emptied by an nmos, so it draws no static current. reflost rises 2.8 to 3.1 ns after the last clock edge at tt (2.0 to 4.5 ns over the three corners) and still holds the pump off through `reflost`.
