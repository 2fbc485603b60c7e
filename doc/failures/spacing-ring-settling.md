# Rings still moving after a band or trim change

The spacing bench changed the band and trim codes inside one running transient and waited for the ring to settle. After a band or trim change a ring still moved by 0.4 to 0.8 % a period sixteen periods later, so 25 of the 30 sign-off runs stopped before a figure. The band and trim legs connect gate and drain capacitance to vbn and vbp when they switch, and the rails take tens of nanoseconds to recover from that step.

Each ring window then became a new transient from the operating point at the window's own codes, so the rails start at their DC value. The ring input rises 2 ps after the start, from a quiet section, which kicks the ring. Started this way a ring still slows by 0.6 to 3 % over its first ten periods (tt, 500 MHz, sample 10001 of signoff's header: section 1 went from 1002 to 1033 ps), and the change shrinks by a third to a half a period. The bench waited until the last three periods agreed within 0.15 % and stopped after twelve periods without that, and 11 of the 30 runs of the next sign-off stopped there.

## Cause of the slowing

The slowing is not in vbn and vbp. At tt, 500 MHz and seed 3, section 0 ringing at mid code in band 0 moved vbn by less than 3 mV from its operating point, while the gate of its trim3 legs (g3n) rose by 30 mV in the first period and then fell by 9 mV over the next 11 ns, still falling at the end. The trim and band legs take their gates from vbn and vbp through minimum nmos pass gates. The nmos passing vbn (about 0.9 V) has little gate drive, so the gate node is kicked by the legs' gate to drain capacitance on the starved node and recovers slowly.

Two starts were tried against this. Forcing vbn and vbp to their mean over the settled periods of the band's last window left the ring periods within 0.3 % of a start from the operating point, and the run took 271 CPU-s against 276 s, with the same figures. Forcing the leg gates of the ringing section, through resistors named by their hierarchical node names, had no effect on the periods either, and the bench stopped on an unsettled ring after 98 CPU-s. That run did not show whether ngspice joined a top-level element to the node inside the subcircuit. Widening the pass gates of the trim and band leg gates (0.42 to 2 µm and 1 to 4 µm) did not change the slowing, so the circuit was left as it is.

## Fixed window

The bench no longer waits for a ring to settle. Every ring window of every sample takes the same window: the first rising edge of rout comes about a quarter period after the kick, the first period is the start and is skipped, and the count is taken from the mean of the next three periods. The logic's counter counts over 64 T from the ring's start and so includes the same slowing, and calibration compares sections counted alike, so a slowing common to the sections cancels. A difference in slowing between sections does not cancel. Over the window the four sections of seed 3 at mid code slowed by 0.5 to 0.8 % from its first period to its second (tt, 500 MHz), so they differ by about 0.3 %, a third of a count.

Every window's periods, the skipped one included, are logged in bench.log as the window ends, so the drift stays visible. A window is refused, and the bench stops, when a period up to the window's end differs from the one before by more than 25 % (a lost or added edge gives 50 % or more, while a start in band 1 is about 6 % short), or when the window's periods reverse their direction by more than 1 % of their mean.

The reference keeps running in the ring windows, as it does under the counter, and its edges move the ring's periods. At tt, 400 MHz and seed 3, section 2 at mid code, with a largest step of 7 ps and no bypass, ran 1016.0, 1016.3 and 1025.2 ps with the reference running and 1022.3, 1025.2 and 1027.4 ps with it held. A window of three periods therefore carries up to about 0.5 % that depends on the reference's phase at the start, which the counter averages over 64 T. At the bench's own step of a 35th of a ring period, periods reversed by up to 0.46 % from one to the next. Whether the reference reaches the ring through the circuit or through the time steps its edges force was not settled.

| Run (tt, kit header, schematic) | Ring windows | Band, trims | Counts at mid code |
|---|---|---|---|
| 500 MHz, seed 3, settled windows (bench before) | 10 | 0, 8 8 7 8 | |
| 500 MHz, seed 3, fixed window, T/100 | 9 | 0, 8 8 8 8 | 125 124 125 126 |
| 500 MHz, seed 3, fixed window, 35 steps a ring period, bypass | 9 | 0, 8 8 8 8 | 125 124 125 126 |
| 400 MHz, seed 3, the same | 8 | 0, 8 8 8 8 | 156 155 156 157 |
| 600 MHz, seed 1, the same | 12 | 1, 8 8 8 7 | 131 131 131 133 |

With the fixed window section 3's code 7 at seed 3 read 122 or 123 against a target of 125, so it kept code 8 where the settled windows had chosen 7. Counts of seed 3 lie close to their steps, and a count that moves by one can move a trim code.

## The reference held in ring windows

The reference reaches a ring only through the time steps its edges force. While line_en is low refbuf holds lout low, and the deck's supply is ideal, so no circuit path is left. Section 0 at tt, 500 MHz, nominal devices, run twice in each state over 10.5 ns, gave 1113.8, 1113.3, 1116.3 and 1114.2 ps from its fourth period on with the reference running and 1112.4, 1112.9, 1113.6 and 1113.7 ps with it held, and at 25 steps a ring period the running reference made single periods alternate by up to 1.2 % (1104.6 against 1118.0 ps) while the held one did not. The bench now holds the reference low in every ring window and starts it again, as before, for the line runs. Calibration compares sections counted alike, so the window no longer carries a part that depends on the reference's phase at the start.
