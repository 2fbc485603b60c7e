# Loop bench over its CPU budget

The loop bench aims at about 60 CPU-minutes for its nine points, within the 240 CPU-minutes that the whole of CI may spend. Released off lock at every point, it misses that aim by a factor of two to three. Each point now makes three ngspice runs beside the loop's own model fit (65 to 101 CPU-s): the pump-off runs of the loop deck at three or four control points (20 cycles each), one more at the model's lock point, and the closed run of 57 to 100 cycles.

| Point | Fit | Pump-off runs | Lock-point run | Closed run | Whole bench |
|---|---|---|---|---|---|
| tt, 500 MHz | 59 s | 237 s (3 points) | 106 s | 520 s (100 cycles) | 928 s |
| ss, 500 MHz | 69 s | 351 s (4 points) | 90 s | 478 s (100 cycles) | 994 s |
| tt, 600 MHz | 78 s | 297 s (3 points) | 110 s | 507 s (100 cycles) | 997 s |
| ff, 500 MHz | 72 s | 482 s (3 points) | 160 s | 538 s (65 cycles) | 1258 s |

These figures come from the last run of the bench at each point released off lock (schematic; tt 600 and ff 500 with the run planned on half the model's gain rather than 0.35, tt 600 with the pump started after 4 cycles), on a machine shared with other ngspice runs, where the CPU time of one deck varied by about 10 % from run to run. Nine points at this rate come to about 160 CPU-minutes, twice the 54 CPU-minutes of the earlier short runs. The pump now starts after 12 cycles rather than 4, which adds 8 cycles to every closed run.

## Where a cycle's time goes

ngspice's rusage on the first 8 cycles of the tt, 500 MHz deck (pump off, vctrl 0.85 V in band 1) gives 16 s to parse and expand the subcircuits (10 to 14 s of it expansion), 7 s for the operating point and 40.0 s of transient: 575 time points, 3029 Newton iterations (5.3 a point), 72 % of it in loading the devices and 22 % in factoring. The cost is set by the number of devices evaluated at each iteration, about 1600 in the top level, so what helps is fewer devices that are not under test.

| Change, on that deck | Transient | D against the deck as it stands |
|---|---|---|
| As it stands | 40.0 s | |
| Ring counter replaced by the four gates it hangs on ringclk, outputs held low (kept in every run) | 37.4 s | within 0.1 ps |
| Counter, lane and window monitor as the pump-off runs load them (kept there) | 35.1 s | -1.0 to +0.2 ps |
| Lane left out altogether | 32.7 s | -1.2 to +0.4 ps |
| Counter and window monitor left out | 33.8 s | within 0.1 ps |
| reltol 3e-3 | 34.3 s | -1.8 to -0.4 ps, 4 % fewer iterations |
| trtol 14 | 44.9 s | -1.2 to +3.2 ps, 3 % fewer time points |
| Largest time step T/25 | 38.2 s | -3.4 to +3.7 ps |

ringclk stands still in the loop, so the counter only costs time. The pump-off runs hold vctrl with a source, so the window monitor loads nothing that moves there, and the lane's phases see one tri-state input each, whose gate load the interpolator's own netlist gives as the same with its switch on or off. The closed run keeps the lane and the window monitor, because its power counts the lane and its vctrl carries the monitor's load. The tolerance and time-step changes were not kept: they save less than the run-to-run spread of the CPU time and move D by more.

## What is left

The cycles themselves cost 4.5 to 5.5 CPU-s each. The pump-off runs take 20 cycles because the running line's bias rails take up its activity through their own pole (see the failure note on the pump-off settling), and the closed run takes up to 100 because the loop gain measured on the step is 0.089 a cycle at tt and 500 MHz and 0.023 to 0.027 at ss and 500 MHz. Faster rails and a loop gain above 0.05 a cycle everywhere would shorten both.
