# Spacing runs killed for memory

In a whole sign-off run on an 8-core machine with 24 GB, with the spacing bench's time-out at 30 minutes, 19 of the 30 spacing runs ended with no figure and no message. The kernel's log shows the out-of-memory killer stopping 19 python3 processes during the spacing runs, each holding 3.8 to 5.6 GB, so eight spacing samples in parallel passed the machine's memory. In the run before, with signoff's default time-out of 10 minutes, the same number of runs stopped at the time-out instead, before their memory grew that far.

The bench runs every ring window and line run of a sample as a new transient in one ngspice session through the shared library. Each `tran` makes a new plot, and the session deleted breakpoints between runs but never destroyed the earlier plots, so every window's vectors stayed in memory until the sample ended. Each plot is also sized for the run's stop time, and every run kept the deck's stop of 1 µs. A session on the spacing deck (tt, 500 MHz, seed 3) confirmed this: its resident size went from 0.89 GB after the operating point to 1.37, 1.85 and 2.33 GB after three short restarts, about 0.48 GB a restart, and never fell.

## Fix

The session now destroys every plot but const before each new transient or operating point, so the vectors read afterwards always come from the new run. A restart can also be given its own stop time, and the spacing bench stops every ring window and line run at 12 reference periods, which is more than any window needs. The same three restarts then left the resident size at 1.37 GB with the destroy alone, and at 0.92 GB with the destroy and the shorter stop. Of that, 0.88 GB is the deck and the kit's models as loaded before the first analysis.

The bench logs the process's peak resident size in bench.log beside its CPU time on every exit. Whole runs of the bench peaked at 0.94 to 0.95 GB (tt, kit header, schematic, at 400 and 500 MHz with seed 3 and at 600 MHz with seed 1), so eight samples in parallel need about 8 GB. Runs under signoff's header and netlist were not made.
