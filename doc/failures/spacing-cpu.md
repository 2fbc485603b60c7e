# Spacing bench over its CPU budget

The spacing bench ran one deck of the whole line with all its loads in one session at about 4.7 CPU-seconds per simulated nanosecond, with 28 ring windows of up to fifteen ring periods each. One sample took 810 CPU-seconds at tt and 500 MHz, against 180 allowed for each of the 30 runs.

The bench now uses two decks that begin with the same lines: the line, its twelve phase buffers, refbuf and the pump's diode. The kit draws mismatch per instance in netlist order, so both decks draw the same sample for these devices whatever follows them. The ring deck adds the line's own PFD dummies on lin and t12 and each phase's four lane switches as capacitance. The line deck adds the PFD, the FLD, one lane and three lanes' switches as capacitance. Every run checks the sample before it measures the trimmed line: vbn and vbp at the operating point must agree to 0.1 mV, and the second period of section 0's ring after it starts to 5e-4. At tt, 500 MHz and seed 3 they agreed to 1 µV and 6e-5. The first period is not compared, because each deck starts the ring at its own first time step past the start time, and at 400 MHz that alone moved the first period by 0.26 %.

The ring deck runs the calibration and the line at mid trims, the line deck only the trimmed line. The lanes and the FLD load the buffers' outputs, not the taps, so the untrimmed tap spacing is taken from the ring deck.

## Cuts

| Cut | Measured effect |
|---|---|
| KLU instead of the sparse solver | the buffers bench gave the same figures to six digits in 84 CPU-s against 227 |
| Ring deck without the FLD, the lane and the PFD | 2.1 CPU-s/ns for ring windows, against 4 CPU-s/ns for the line deck |
| Band search stops once the mean count reaches 128, or once the counts read show that the band cannot come nearer 128 than the band before | counts rise with the band for every section, so the kept band is the same; at seed 3, 6 band windows instead of 16 |
| Ring window: one period skipped after a change, then one period at a time until the last two agree to 0.2 % | with the first loop's line the first period after a trim change was off by up to 4 % and the second agreed with the fourth to 0.05 %; with the revised line the second period was still up to 8 % off, so a fixed window of two periods gave wrong counts |
| First counted ring window skips three more periods | the first ring after the operating point moves the bias, and its period drifts by 0.4 % over eight periods |
| Each run to just past the next ring edge it needs, predicted from the last period | about 2.6 ring periods a window instead of 4.5 |
| Line runs restart the transient from a fresh operating point | a step of vctrl waits on the bias pole (about 10 ns), a new operating point does not |
| D = T from vcal and one step on a slope of 1/D measured at tt, with secant steps only while D/T is outside 0.97 to 1.03 | seed 3 at 500 MHz (first loop's line): D/T 1.147 at vcal, 1.002 after one step |
| The trimmed line is set from the untrimmed one by the ratio of the ring counts at the chosen and mid codes | at 400 MHz the chosen codes (12, 12, 8, 12) left the trimmed line at D/T 0.94 without it |
| Line windows: one cycle skipped after the operating point, one measured | spacing figures within 0.35 ps of the mean of two cycles |

Two cuts were tried and not kept. A largest step of T/50 in the ring deck ran at 1.49 against 2.07 CPU-s/ns, but the ring periods jumped by 0.2 % from one period to the next, and a cubic fit at the crossings did not remove it. T/75 with reltol 3e-3 saved 20 %, but moved three ring counts by one and changed a trim code, so it moved the spacing figures by more than 0.2 ps.

## Result

| Run | Ring windows | CPU-s |
|---|---|---|
| One deck, first loop (tt, 500 MHz, no seed) | 28 | 810 |
| Two decks, two-period ring windows, first loop's line (tt, 500 MHz, seed 3) | 18 | 159 |
| Two decks, two-period ring windows, revised line (tt, 500 MHz, seed 3) | 19 | 214 |
| Two decks, ring windows until settled, revised line (tt, 500 and 400 MHz, seed 3) | failed: a ring still moving after 16 periods | 74 to 95 until the failure |

Of the 159 s, the bias deck, the ring deck's start and the calibration took 100 s, the line runs on the ring deck 20 s and the line deck 38 s. The run of 214 s took its counts from windows that had not settled, so its figures do not stand. The count of ring windows follows the sample and the corner (a band search that has to go to band 2 adds windows), so the budget of 180 s holds for a sample like seed 3 but not with a wide margin.

With the line as revised during this work, the rings settle far more slowly after a trim change: at 400 MHz section 0 still moved by 0.13 % a period sixteen periods after its trim went from 8 to 12. A count taken from the settled period then differs from what the counter reads over 64 T, which includes the settling, and each window costs many more periods. The bench reports a window that has not settled within sixteen periods as a failure.

Note that a ring count is the floor of 64 T over the period, and several counts of seed 3 lie within 0.05 % of a step. Such a count changes with the solver's step history, so a change anywhere in either deck can move a trim code by one and set or clear a sect_fail bit.

## One circuit

Under signoff's netlist the two decks could not be told apart from a ring that had not settled, so the bench now loads one circuit for the whole sample (see the note on ring and line decks under signoff's mismatch) and starts every ring window and every line run from its own operating point. The flag detector, the lanes and the PFD are left out of that circuit and their inputs are placed as loads, which halves the time of a step (2.4 against 5.2 CPU-s a simulated nanosecond for a ring window at tt).

A trim is found from the code that the mid-code count predicts (with a step of 2.5 % a code), walking to the highest code whose count passes and the code above it. On counts that rise with the code this gives the successive approximation's code from two or three windows instead of five, and counts read along the way that do not rise send the section back to the full successive approximation.

| Run (schematic, tt) | Ring windows | Periods a window | CPU-s |
|---|---|---|---|
| 500 MHz, kit header, seed 3, trim guess of 0.9 % a code | 10 | 5 to 10 | 228 |
| 500 MHz, signoff's header and netlist, sample 10001, trim guess of 0.9 % a code | 12 | 6 to 12 | 303 |
| 400 MHz, kit header, seed 1 | 8 | 9 to 12 | 219 |
| 600 MHz, kit header, seed 1 | 12 | 6 to 13 | 307 |

The ring windows take about four fifths of the time. Each ring slows by 0.6 to 3 % over its first ten periods after the start and the count waits until its last three periods agree within 0.15 %, so a window lasts 5 to 13 ring periods. The bench stays over its budget of 90 s by a factor of 2.5 to 3.4. A ring that reached its period within four periods, or a count taken from a fit of the slowing, would about halve it.

## Forced starts and the operating point

With the netlists of this tree the bench gave untrimmed_ps = 13.634 and trimmed_ps = 13.025 at tt, 500 MHz and seed 3 (kit header, schematic), band 0 and trims 8, 8, 7, 8, from 10 ring windows of 5 to 12 periods. The figures of 13.29 and 13.19 ps in earlier runs came from an earlier line.

| Run (tt, 500 MHz, seed 3, kit header, schematic) | Ring windows | untrimmed_ps | trimmed_ps | CPU-s |
|---|---|---|---|---|
| bench before this change | 10 | 13.634 | 13.025 | 276 |
| vbn and vbp forced at the start to the band's settled mean, and noopiter | 10, 8 of them forced | 13.634 | 13.025 | 271 |
| leg gates of the ringing section forced at the start | stopped on an unsettled ring | | | 98 |
| noopiter alone | 10 | 13.634 | 13.025 | 247 |

The ring windows and the start still take 211 to 241 CPU-s of each run. Forcing vbn and vbp did not shorten them, because the slowing comes from the gates of the section's own trim legs (see the note on rings still moving after a band or trim change). Every operating point of the old bench fell back to gmin stepping after its Newton iterations failed, so the deck now goes straight to gmin stepping (noopiter) and saves that attempt without changing any figure. vbn and vbp were saved and never read, and are no longer saved (the runs in the table still saved them). The line runs already skip one cycle and measure one, so they were not cut. CPU time moves by about 10 % with the machine's load, so the saving of the operating points is 5 to 30 s a run. The bench stays 45 to 60 % over its budget of 170 s a run until the rings settle within a few periods.

## Fixed ring windows

A further sign-off run gave figures for 1 of 30 samples. Of the others 11 stopped on a ring whose last three periods still spread by more than 0.15 % after twelve periods, and the rest ran past the time-out or were killed for memory (see the notes on settling rings and on the session's memory). A restart of the transient cost about 13 CPU-s, 0.7 s of it the operating point, and the deck ran at about 2.2 CPU-s a simulated nanosecond, or 27 ms a time point, with its 3511 nodes.

Each ring window now runs to the same fixed window, the start period and the next three, and the line runs take at most one secant step. The cuts below were measured one at a time at tt, 500 MHz and seed 3 (kit header, schematic) unless said otherwise. CPU time moves by 10 to 20 % with the machine's load, so the time points of each window, which do not, are logged with its CPU time.

| Cut | Measured effect |
|---|---|
| Fixed window of the start and three periods, at T/100 | 146 CPU-s for the whole run, 9 ring windows, band 0 and trims 8, 8, 8, 8, with figures |
| Largest step T/50 in ring windows | 125 CPU-s with the same counts, but at 400 MHz (twenty steps a ring period) the periods scattered by 0.5 % and more and the first window was refused |
| Largest step of the ring period over 35, from the band's last period | on section 0 a quarter fewer time points than T/100 (319 against 428 over 7.3 ns) and the window's mean within 0.06 % of it |
| Run to the window's last edge, predicted a quarter period after the kick, instead of 1.05 periods past it | a window of 4.45 ring periods instead of 5.3; the saving was lost in the machine's load in that run (126 against 125 CPU-s) |
| ngspice's device bypass in ring windows | with windows of two periods, 24 % less CPU a window with the same time points, every count unchanged and periods within 0.1 % (65 against 82 CPU-s for the nine windows) |
| Line runs at vcal, after one step and trimmed, a secant run only when the step misses 3 % | three line runs at every rate tried, each 10 to 12 CPU-s |

Three cuts were tried and not kept. Bypass in the line runs moved single spacing errors by up to 4 ps (trimmed_ps 13.65 against 11.99 ps). A window of two periods instead of three took 101, 95 and 107 CPU-s at 500, 400 and 600 MHz, but two periods cannot show whether a window's periods move one way, and they carry more of the scatter from the reference's edges (see the note on settling rings). T/50 is given above.

| Run (tt, kit header, schematic) | Ring windows | Line runs | CPU-s | Peak memory |
|---|---|---|---|---|
| 500 MHz, seed 3 | 9 | 3 | 106 | 0.94 GB |
| 400 MHz, seed 3 | 8 | 3 | 88 | 0.95 GB |
| 600 MHz, seed 1 | 12 | 3 | 132 | 0.95 GB |
| 400 MHz, seed 2 | 8 | 3 | 102 | 0.95 GB |
| 600 MHz, seed 2 | 12 | 3 | 137 | 0.95 GB |

A ring window costs 6 to 8 CPU-s and a line run 10 to 12 s, so a sample costs 7 to 8 s a ring window plus about 40 s, whatever the rate, because the time steps follow the ring period and the reference period. The count of ring windows follows the sample and the rate. At 600 MHz the kept band is band 1, so both bands are counted at mid code, and those runs are the slowest, 9 to 12 % under the budget of 150 s. Eight samples in parallel were not run here, and contention for the machine's caches will raise each sample's CPU time. A window of two periods took the 600 MHz run of seed 1 to 107 s.

## Windows opened by time

The ring windows were changed once more after the rebuilt bias, and the figures are in the Spacing section of the note on block benches over their CPU budgets. A window now opens at the first ring edge 4 ns after the kick and counts two periods, with the period before them in the check that the periods move one way, and the reference is held low while a ring runs. Held, the reference no longer adds the scatter from its edges that ruled out two-period windows above.
