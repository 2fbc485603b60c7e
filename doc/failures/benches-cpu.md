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
