# Loop bench over its CPU budget

The loop bench aims at about 60 CPU-minutes for its nine points, within the 240 CPU-minutes that the whole of CI may spend. Released off lock at every point, the sign-off run took 172 CPU-minutes for it (906 to 1709 CPU-s a point). Each point makes the loop's own model fit, three or four pump-off runs of 20 cycles that refit the running line, one more pump-off run at the model's lock point, and the closed run of 69 to 100 cycles.

| Point | Fit | Pump-off runs | Lock-point run | Closed run | Whole bench |
|---|---|---|---|---|---|
| tt, 400 MHz | 72 s | 317 s (3 points) | 113 s | 461 s (79 cycles) | 968 s |
| tt, 500 MHz | 72 s | 275 s (3 points) | 105 s | 505 s (100 cycles) | 961 s |
| tt, 600 MHz | 65 s | 262 s (3 points) | 98 s | 477 s (100 cycles) | 907 s |
| ss, 400 MHz | 75 s | 267 s (3 points) | 93 s | 481 s (100 cycles) | 921 s |
| ss, 500 MHz | 63 s | 356 s (4 points) | 97 s | 486 s (100 cycles) | 1007 s |
| ss, 600 MHz | 60 s | 253 s (3 points) | 90 s | 463 s (100 cycles) | 871 s |
| ff, 400 MHz | 94 s | 728 s (4 points) | 170 s | 713 s (69 cycles) | 1709 s |
| ff, 500 MHz | 84 s | 461 s (3 points) | 150 s | 638 s (72 cycles) | 1337 s |
| ff, 600 MHz | 76 s | 425 s (3 points) | 165 s | 655 s (80 cycles) | 1326 s |

These figures come from the sign-off run with the loop released off lock (schematic), on a machine shared with other ngspice runs, where the CPU time of one deck varied by 10 to 30 % from run to run. The iteration counts in the ngspice logs are the steadier measure.

## Where a cycle's time goes

A cycle of the loop deck costs 4.5 to 5.7 CPU-s at ss and tt and 8.0 to 9.9 CPU-s at ff. At ss and tt ngspice takes 63 to 76 time points a cycle with 5.2 to 5.8 Newton iterations each. At ff it takes 72 to 96 points with 8.6 to 8.9 iterations, and rejects 4 to 17 % of its time points on the truncation error. A larger itl4 (30) left the iterations and rejections at ff unchanged, so no point runs into the iteration limit. Loading the devices takes about three quarters of the time, so the cost follows the number of devices that are evaluated.

| Top-level block | Devices, kit cells expanded |
|---|---|
| line with linebias | 834 |
| FLD | 499 |
| PFD | 210 |
| div8 | 174 |
| twelve phase buffers | 126 |
| cp | 101 |
| vwin | 86 |
| refbuf | 42 |
| bias | 29 |

In a 10-cycle piece of the ff, 400 MHz closed deck, the FLD alone took about 30 % of the transient (47 s against 67 s, 12 % of the iterations). The closed run keeps the FLD, div8, lane and window monitor, because they run in the real loop and the power figure counts them.

## Pump-off runs on a line deck

The pump-off runs only need the line as it runs. They now use a line deck: refbuf, the line with linebias, the twelve phase buffers, the pump and its bias (quiet with cp_en low, the load on icp), and vctrl from a source. The PFD, FLD and div8 are replaced by the gates that they hang on lin, t12, rout, t13 and the phases, found at any depth of their netlists and kit cells. Each of those input gates keeps the output it shares with its neighbours and the enable devices on that output, so an input inverter or NAND still switches and loads its input with its Miller charge. Their other nodes go to the device's body, and the blocks' outputs are held through 1 Mohm. The lane and the window monitor were loads here already.

The table compares the line deck with the loop deck with the pump off at the same control points, both with the sign-off run's header and netlist (schematic).

| Point | vctrl | Loop deck, pump off | Line deck |
|---|---|---|---|
| tt, 500 MHz | 0.7995 V | +382.3 ps | +382.1 ps |
| tt, 500 MHz | 0.9329 V | +110.5 ps | +110.9 ps |
| tt, 500 MHz | 1.0663 V | -77.4 ps | -77.0 ps |
| tt, 500 MHz | 1.0049 V | +1.99 ps | +2.91 ps |
| ss, 600 MHz | 0.7679 V | +39.9 ps | +40.3 ps |
| ss, 600 MHz | 0.8378 V | +24.5 ps | +24.0 ps |
| ss, 600 MHz | 0.9076 V | +12.6 ps | +12.7 ps |
| ff, 500 MHz | 0.7264 V | +185.1 ps | +183.5 ps |
| ff, 500 MHz | 0.8256 V | -100.7 ps | -99.7 ps |
| ff, 500 MHz | 0.9247 V | -312.6 ps | -311.6 ps |
| ff, 400 MHz | 0.6012 V | +163.0 ps | +169.7 ps |
| ff, 400 MHz | 0.7091 V | -241.5 ps | -239.4 ps |
| ff, 400 MHz | 0.8169 V | -576.4 ps | -576.0 ps |
| ff, 400 MHz | 0.9247 V | -814.4 ps | -811.6 ps |

A first version tied every gate's drain and source to its body. It gave D - T 1 to 3 ps short of the loop deck at tt 500 and ff 500 (for example +108.4 against +110.5 ps at 0.9329 V), and within 0.9 ps at ss 600. At ff 400 the line deck's D - T still scatters by 2 to 6 ps from cycle to cycle at the bench's time step of T/50, and it was still rising by about 1 ps a cycle after 20 cycles, as the loop deck's was. The differences there lie within that scatter.

The line deck needs 7 to 35 % fewer Newton iterations than the loop deck at the same points, each at 55 to 65 % of the cost. The pump-off runs and the lock-point run together took 185 to 420 CPU-s a point against 343 to 898 CPU-s in the sign-off run, and the whole bench 691 to 1193 CPU-s against 871 to 1709.

| Point | Fit | Pump-off runs | Lock-point run | Closed run | Whole bench | Sign-off run |
|---|---|---|---|---|---|---|
| tt, 500 MHz | 57 s | 138 s | 64 s | 519 s | 783 s | 961 s |
| ss, 600 MHz | 60 s | 137 s | 49 s | 440 s | 691 s | 871 s |
| ff, 400 MHz | 84 s | 337 s | 83 s | 683 s | 1193 s | 1709 s |
| ff, 500 MHz | 98 s | 204 s | 89 s | 589 s | 986 s | 1337 s |

These runs shared the machine with up to seven other ngspice runs, so their CPU times are high by 10 to 30 % against a quiet machine. Over the nine points the cut should bring the loop bench from 172 to about 137 CPU-minutes.

## Effect on the figures

At tt and 500 MHz the figures moved little: static error 16.56 ps (16.63 ps in the sign-off run), gain 0.0413 a cycle (0.0411), bandwidth 3.36 MHz (3.34), open error 2.48 ps (1.99), power 3.911 mW (3.911) and model error 8.14 % (8.17). The point is still not locked for the same reason, a run of 86 cycles with the pump on against five time constants of 24.2 cycles.

At ff and 400 MHz the refit put the model's lock point at 0.6406 V against 0.6394 V, and open_error_ps fell from 23.2 to 18.4 ps, under its limit of 20 ps. That change lies within the 2 to 6 ps that D - T scatters from cycle to cycle there at the bench's time step, so the row at ff 400 is not decided by the design. The closed run from the new preset (0.5918 V against 0.5895 V) passed the lock test with a gain of 0.131 a cycle, 10.3 MHz and a static error of +9.2 ps, where the sign-off run had no fit that passed and a static error of +8.5 ps. At ss and 600 MHz the open error went from 3.50 to 2.11 ps, and the step's response (0.3 to 0.5 ps) became too small to fit, where the sign-off run had fitted a gain of 0.0125 a cycle. At ff and 500 MHz the first version of the line deck gave a closed run with a gain of 0.311 a cycle against 0.185 and no settled static error against -11.8 ps. The final version (preset 0.7335 V against 0.7339 V) gave fits with the pole fitted and held that disagree (16.1 and 21.2 MHz), so no gain was measured and the point, locked in the sign-off run, was not locked, and the open error rose from 2.03 to 6.13 ps. Both are described under "Loop's resting point depends on small differences in its start", and neither comes from a change in the design.

At the ff, 400 MHz preset of 0.5918 V the closed run's operating point fell into the false state that a nodeset let through (lin at 1.09 V, vbn and vbp near 0.1 V), and the bench stopped. The closed run now holds the quiet line through its operating point with the same initial conditions as the pump-off runs, which gave vbn 0.845 V and vbp 0.686 V there, as in the other runs.

Note that a deck drawn with a mismatch sample outside signoff (kit header with a seed) gives its devices their values in the order that they are parsed. Two decks that differ in the devices around the line then hold different lines. One such comparison showed the div8 load moving D by 37 ps, which disappeared with signoff's header, where the corner runs have no mismatch.

## Tried and not kept

- Several control points as steps of vctrl in one run. The line settles from a vctrl step as slowly as from its start, because the rails' pole sets both. At tt and 500 MHz, 11 cycles after a step from 0.7995 to 0.9329 V, D - T was +116.9 ps and still falling by 2 ps a cycle towards +108.4 ps, so each point keeps its own run from the operating point.
- Shorter pump-off runs. After 12 cycles D - T still lies 1 to 8 ps from the mean of cycles 18 to 20 (sign-off run), which would move the refit and so the lock point.
- A larger itl4 at ff, see above.

## What is left

The closed run is now about two thirds of each point, and it is set by the loop itself. The run is planned on 0.35 of the model's gain, up to 100 cycles, and five of the nine points run 100 cycles because the model's gain there is 0.17 a cycle or less. The transistors' gain at those points was 0.013 to 0.094 a cycle, so most of them cannot pass the lock test in 100 cycles at any plan. Faster rails and a loop gain above 0.05 a cycle everywhere would shorten both the pump-off settling and the closed runs.

The FLD, div8, lane and window monitor run in the closed run and draw power that the power figure counts, so they stay there. As loads (the gate loads above, the lane and monitor loads of the pump-off runs) they would save 45 % of the closed run's transient. In the first 10 cycles of the tt, 500 MHz closed deck they took the transient from 47.6 s to 26.0 s with 6 % fewer iterations, and moved D - T by -0.7 to -1.3 ps a cycle. Their power would then have to come from another run.
