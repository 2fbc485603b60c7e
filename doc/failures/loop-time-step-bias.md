# Line delay shifted by the loop decks' time step

The loop bench ran its decks with the largest time step at T/50, 40 ps at 500 MHz, and with `method=trap bypass=1 klu`. At that step the running line's D - T was not converged. It came out 6.5 ps long against a converged run, a third of the 20 ps within which the lock test asks D - T to hold. The bench now runs at T/75 with the same options.

## Runs

Every run below is the pump-off line deck of the sign-off run of 5372fd5 at tt and 500 MHz (schematic, band 0, trims 8, vctrl held at that run's lock point of 1.0832 V, 20 reference cycles), with only its `.options` line and largest step changed. D - T is the mean of the last three cycles, read as the bench reads it. CPU is the ngspice process's user and system time, including about 8 s of parsing. The machine was shared by several jobs, so CPU times of equal runs differ by up to about 15 %, and the Newton iterations are the steadier measure of cost. Today's setting is the first row.

| Largest step | Options beside `method=trap klu` | D - T | From reference | Time points | Newton iterations | CPU |
|---|---|---|---|---|---|---|
| 40 ps (T/50) | bypass=1 | +2.14 ps | +6.52 ps | 1343 | 6815 | 63.8 s |
| 40 ps | bypass=0 | +2.85 ps | +7.23 ps | 1343 | 6789 | 65.2 s |
| 40 ps | bypass=1 trtol=3 | -2.00 ps | +2.38 ps | 1945 | 9058 | 66.8 s |
| 40 ps | bypass=1 trtol=2 | -2.13 ps | +2.25 ps | 2393 | 10768 | 89.7 s |
| 40 ps | bypass=1 trtol=1 | -4.50 ps | -0.12 ps | 3076 | 13067 | 111.8 s |
| 80 ps | bypass=1 trtol=1 | -4.49 ps | -0.11 ps | 3027 | 12947 | 85.0 s |
| 40 ps | bypass=1 reltol=1e-4 | -3.49 ps | +0.89 ps | 3461 | 15126 | 120.2 s |
| 40 ps | bypass=1 chgtol=1e-16 | -5.36 ps | -0.98 ps | 4150 | 16258 | 128.6 s |
| 40 ps | gear, maxord=2, bypass=1 | -0.06 ps | +4.32 ps | 1868 | 8921 | 69.6 s |
| 40 ps | gear, maxord=2, bypass=1 trtol=3 | -1.86 ps | +2.52 ps | 2829 | 12405 | 86.9 s |
| 40 ps | gear, maxord=2, bypass=1 trtol=2 | -2.56 ps | +1.82 ps | 3305 | 13945 | 93.0 s |
| 28.6 ps (T/70) | gear, maxord=2, bypass=1 | -0.88 ps | +3.50 ps | 1912 | 8810 | 66.6 s |
| 26.7 ps (T/75) | bypass=1 | -3.66 ps | +0.72 ps | 1795 | 8336 | 70.5 s |
| 26.7 ps | bypass=0 | -1.81 ps | +2.57 ps | 1795 | 8232 | 67.7 s |
| 20 ps (T/100) | bypass=1 | -4.57 ps | -0.19 ps | 2326 | 10050 | 85.0 s |
| 20 ps | bypass=0 | -2.15 ps | +2.23 ps | 2326 | 9992 | 79.5 s |
| 10 ps | bypass=1 | -7.05 ps | -2.67 ps | 4375 | 16572 | 115.2 s |
| 10 ps | bypass=0 | -3.91 ps | +0.47 ps | 4375 | 16656 | 129.7 s |
| 2.5 ps | bypass=0 trtol=1 (reference) | -4.38 ps | | 16675 | 51102 | 465.3 s |
| 2.5 ps | bypass=0 trtol=0.5 | -4.38 ps | 0.00 ps | 16675 | 51101 | 418.0 s |

The reference is the run at 2.5 ps without bypass. Its step stays at the limit throughout, so trtol=0.5 gave the same time points and the same D. Without bypass, D - T falls steadily with the step (+2.85, -1.81, -2.15, -3.91 and -4.38 ps from 40 ps to 2.5 ps), and the runs at 40 and 80 ps with trtol=1 land within 0.12 ps of the reference. The converged D - T is taken as -4.4 ps, good to about 0.5 ps.

The earlier version of this note gave -10.7 ps at 10 ps and -16.4 ps at 5 ps for this deck. Those figures were not reproduced. The same deck at 10 ps with bypass on gives -7.05 ps here with the same 4375 time points, and the run at 5 ps was not repeated.

## Cause

Two errors add up along the line's 26 edges a cycle.

- With ngspice's default trtol of 7 the truncation-error control never shortens the step below the largest step, so the trapezoidal rule takes the edges at 40 ps, one or two points to an edge. That makes D 7.2 ps long without bypass. The error falls steadily with the step and with trtol.
- Bypass skips the evaluation of devices whose terminals have moved less than the tolerance. The skipped changes add up with the number of steps, so bypass makes D short by 0.7 ps at 40 ps, 1.9 ps at 26.7 ps, 2.4 ps at 20 ps and 3.1 ps at 10 ps. This is why a smaller step with bypass on overshoots the reference (the 10 ps row).

The gear runs are far off because the second-order gear rule damps the edges more than the trapezoidal rule at the same step, and tighter reltol or chgtol buys accuracy only through more time points.

## Fix

The loop bench's decks run at T/75 (26.7 ps at 500 MHz) with the options unchanged. At tt and 500 MHz this puts D - T 0.72 ps from the reference, for 1.22 times the Newton iterations and 1.10 times the CPU of T/50. The next best setting is T/100 with bypass on (0.19 ps from the reference, 1.47 times the iterations, 1.33 times the CPU). A run with trtol=1 at T/50 is as close but costs 1.9 times the iterations.

The closed run needed more than this, because the default trtol also let the PFD's pulses move in whole steps (note on the PFD pulses resolved to one time step). The loop bench now runs with trtol=1 and the largest step at T/50, where the line deck's D lies 0.12 ps from the reference.

The agreement at T/75 rested partly on the two errors cancelling. Without bypass, T/75 is still 2.6 ps long. Because the step is set per cycle, a run at 400 MHz steps at 33 ps and one at 600 MHz at 22 ps.
