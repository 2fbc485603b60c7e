# Block benches over their CPU budgets

The counter, buffers, lane and FLD benches took 316, 227, more than 270 and about 1080 CPU-seconds a corner, against 90, 90, 90 and 120. Two causes were common to all of them. ngspice used its sparse solver, and KLU (`.options klu`) factors the same matrices three to five times faster with the same results. The lane's subcircuits took their device sizes as parameters, and ngspice expands a parameterised subcircuit in a time that grows with the square of its instances: five lanes took 92 s to expand and 39 s to parse. The lane now has one subcircuit for each size it uses, and the same five lanes expand in 8 s.

## Counter

The clean clock counts 260 edges at 1.6 GHz instead of 520, just past 256, so that every stage still toggles. The section ring is counted over 64 T at 600 MHz (107 ns) instead of 500 MHz, with two reference periods before the window instead of six. Both runs take twenty steps a clock period instead of fifty: the counts are logic results, and 300 edges at 1.6 GHz and the ring's 106 counts came out the same with either step, while the runs took 65 and 64 CPU-s instead of 104 and 123.

## Buffers

The buffers bench runs two enabled cycles and one and a half disabled ones instead of three and two. The two delays of the three-cycle run agreed to 0.15 ps.

## Lane

A buffered phase now comes from one line cell loaded by a second one, and the idle phases that only load the lane through switches that are off are held low. The lane keeps two reference periods for each of its 18 states, because a code change while the output edge is still in flight would spoil the measured one, and it keeps a 10 ps step: 20 ps saved a fifth of the time but moved the INL by 0.3 ps.

## FLD

Each rate is one run instead of one run for each point. The tap delays move from point to point in the same run, and rst is held across the edge before a point's samples reach the flags, because a flag stays set until it is cleared. Only the phases that reach the flags (p3, p6, p9, p11 and t13) are driven through their buffers; the others meet dummy inputs alone and are held low. The coarse points at 0.8T, 1.0T and 1.2T were dropped, since the points next to the window edges (where every flag but one must be low) and at 0.7T and 1.3T already judge every flag inside the window.

## Result

CPU seconds of each bench run by itself in this session, schematic, with the line's cells as they stood at the time of the run.

| Bench | First loop (tt) | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| counter | 316 | 134 | 137 | 143 | 90 |
| buffers | 227 | 84 | 81 | 95 | 90 |
| lane | more than 270 | 229 | | | 90 |
| fld | about 1080 | 108 (with the 1.0T point) | 98 (with the 1.0T point) | 105 | 120 |

The counter ring at ss and ff had an enable change within 50 ps of a ring edge, where the gate may pass either of two counts; the bench now accepts the count nearest the counter's value among those two and notes it. The counter and the lane remain over budget. In the counter the eleven flip-flops are evaluated at every step of both runs, and at ff the ring and the clock edges are faster, which forces more steps. In the lane a 20 ps largest step saved only a fifth, so the step is set by the circuit's own edges and not by the limit.

## Spacing

In the sign-off run of commit 7a62431 the spacing bench took 116 to 165 CPU-s at each of its 33 points, about 72 CPU-minutes in all, against about 35 CPU-minutes that the CI budget leaves for it. A ring window is a new transient from its own operating point, and the operating point costs about 100 iterations (0.7 CPU-s), so nearly nine tenths of a window is the transient itself. Its cost follows the ring periods simulated. Each window had run five periods to let the ring settle and three counted ones, about 9.4 ring periods and 380 to 440 time points.

Three changes were kept. A window now opens at the first ring edge at least 4 ns after the kick, later while the two periods before it differ by more than 1 % (see the note on ring windows opened too early for fast rails), and counts two periods. This saves one to three periods at tt and in the slow bands, and none at ff, where five periods already take 4 ns. The reference is held low in ring windows, since it reaches a ring only through the time steps its edges force, which saved a quarter of a window's CPU time at tt, and section 0's periods there then rose smoothly from one to the next. The first window in a band no longer overruns on the last band's period, because every run stops at the opening and the rest is predicted from the periods it has seen.

Three other cuts were tried and not kept. A trim change inside a running ring does not settle within a window. At tt section 0 ran 1100 ps after going from code 8 to 9 against 1093 ps from its own operating point, 1120 ps after returning to 8 against 1114 ps, and from 8 to 7 (all four bits switching) it started at 1383 ps and was still 1.7 % slower than its own start (1159 against 1140 ps) four periods later. Two agreeing periods alone could not open a window, because at ff the period steps up by 0.7 % after four flat periods. A largest step of a 25th of a ring period with the reference held kept the periods within 0.16 % of the 35th and saved only 7 %, so 35 stays.

Figures before come from the sign-off logs, which this deck reproduces exactly at tt 500 MHz (run here again at 153.3 CPU-s). The three samples ran here on the sign-off run's own header and netlist. While these runs were made the machine was loaded by six helpers, and the same line runs took 0.8 to 1.5 times their CPU time in sign-off, so the table also gives each run scaled by that ratio of its line runs.

| Run (schematic, spacing bench) | Ring windows | Ring time points | CPU-s | CPU-s scaled to sign-off | Sign-off CPU-s |
|---|---|---|---|---|---|
| tt 500 MHz, nominal | 11 | 2766 (4279) | 119.5 (153.3 before, here) | 91 | 116.2 |
| ss 500 MHz, nominal | 16 | 4089 (6529) | 163.3 | 125 | 165.2 |
| ff 500 MHz, nominal | 8 | 2313 (3044) | 130.8 | 115 | 122.3 |
| tt 500 MHz, sample 7 | 13 (12) | 3425 (4698) | 112.9 | 110 | 145.9 |
| tt 600 MHz, sample 5 | 15 | 4151 (5877) | 144.1 | 95 | 158.4 |
| tt 400 MHz, sample 2 | 8 | 1956 (3078) | 76.3 | 100 | 136.6 |

Band and trim codes were unchanged in all six runs, and no section failed. At tt, ss and ff and at samples 5 and 2 every figure was unchanged except ring_match_pct (6.727 against 6.673, 1.379 against 1.374, 12.622 against 12.407, 3.341 against 3.348, 8.029 against 7.966). In sample 7 section 3's count at code 7 rose from 147 to 148, so one more window read code 6, and the trimmed line was set from counts one higher. Its trimmed_ps moved from 11.597 to 11.723 ps, outputs_ps from 44.449 to 44.980 ps, ring_match_pct from 3.458 to 3.447 and line_ratio from 0.9995 to 1.0013. Among the ten sign-off samples at 500 MHz these figures scatter by 1.8 ps, 7.3 ps, 1.2 and 0.002 (one standard deviation). untrimmed_ps did not move.

The bench now takes about a quarter less, between 91 and 125 CPU-s a point as scaled (ring windows with a third fewer time points), or about 55 CPU-minutes for the 33 points. That is still about 20 CPU-minutes over the budget. What is left is the windows' count, which the logic's own calibration sets (8 to 16 a point), each of at least 4 ns of transient, and three or four line runs of 6 to 8 CPU-s. A further halving would need a cheaper time step, fewer Newton iterations (about 4.7 a time point here), or a smaller deck for the ring windows.

## Ripple

The ripple bench searched for D = T on the running line and stopped after one search run at most points, far from lock (see the note on the ripple bench refused at ss 400 and ff 500 MHz). The search now needs two runs at five of the seven points tried, so a point costs about one search run more (roughly 15 CPU-s), 130 against 114 CPU-s at ss 400 MHz here. A ripple run at 50 steps a cycle would have paid for it, but left 1.96 ps rms beside the tone against 1.5 ps allowed. No other cut was found.
