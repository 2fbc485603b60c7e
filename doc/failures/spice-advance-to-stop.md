# Transient refused at its own stop time

The bands bench's temperature run at ss and -40 C stopped with "the transient stopped at 6.11111e-09 s, short of 6.11111e-09 s" (run of `make band-temperature` on commit 7ae9add). The point's run was advanced to the deck's stop time, ngspice ended the transient on that time as it rounds it, a few ulps below the Python value, and the session's check compared the two exactly.

Fix: the session's advance and restart accept a run that ends within one part in 10^9 of the time asked for. tests/test_spice.py runs an RC deck to a stop of 55/9 ns, which failed before the fix.
