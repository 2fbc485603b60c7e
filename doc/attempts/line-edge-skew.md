# Rise and fall of a line cell

Every line cell must rise and fall within 2 ps of each other at tt, ss and ff across the control window. The figure is the worst |tr − tf| over the twelve cells of the running line (benches/cell.py, band 1, 500 MHz reference, vctrl at 0.5 V, vcal and 1.2 V). The first loop's line gave 37 ps at tt.

## Attempts

All figures come from schematic runs of the line with its phase buffers, PFD inputs and pump diode as loads. The scratch runs used the bands testbench deck with a 300 MHz reference.

| Attempt | Change | Result |
|---|---|---|
| 1 | NMOS-to-PMOS current ratio of the legs set in linebias by the NMOS replica width (ratio 0.89, 1.19 and 1.6) | At tt, band 0, vctrl = 0.65 V the second cell of a section gave +63, +37 and +28 ps. The ratio moves the skew at vcal but hardly at low current, and ss and ff keep opposite signs (at 1.19, −19 to −26 ps at ss in bands 2 and 3, +14 to +24 ps at ff in band 0 at vcal). |
| 2 | PMOS replica as a self-cascode, so its drain voltage is near the legs' own | No change (+37.5 ps against +37 ps at the same point), so drain-induced barrier lowering in the 0.3 µm legs is not the cause. |
| 3 | Part of the floor current fed into the NMOS replica only, so the ratio rises at low current | +35 ps against +45 ps at the same point, and band 0 at ff moved up from 336 to 482 MHz at 0.65 V, which lost the low end of the lock range. Dropped. |
| 4 | Core NMOS against core PMOS (1.0, 1.5, 1.6, 1.7, 1.9 and 2.0 µm against 4 µm) | The strongest lever. 1.0 µm gave −14 to −27 ps, 2.0 µm gave +8 to +37 ps at tt. 1.9 µm balanced vcal but pushed the second cells to +26 ps at 0.5 V, which lost pulses in band 0 (see line-pulses-lost-low-band). 1.7 µm is kept. |
| 5 | PMOS legs of each section's first cell widened (3.4 and 4.6 times the NMOS instead of 3) | The first cell moved by about 1.5 ps and the second cell by the opposite amount, because a cell's rise follows the slope of the previous cell's fall. Dropped, so every cell is the same. |

## Best figure

With the core at 1.7/4 µm and equal legs in every cell, the worst skew in the running line at tt is 11.8 ps across the window (11.4 ps at 0.5 V, 11.1 ps at vcal, 11.8 ps at 1.2 V). The first cell of each section sits within 2 ps at vcal and 1.2 V, and the second and third cells sit near −10 ps. At ss every cell rises early, by 16 to 33 ps (worst 32.7 ps), and at ff every cell rises late, by up to 37.4 ps at 0.5 V and 14.2 ps at vcal.

With the ring output buffered and the cell bench reaching ff, the same cells gave 11.8 ps at tt, 33.2 ps at ss and 35.7 ps at ff (schematic, benches/cell.py). At ff every cell rises late. The worst is the first cell of section 0 at 0.5 V (+35.7 ps), the other first cells give +25 to +28 ps and the second and third cells +13 to +17 ps there. At vcal the first cells give about +13 ps and the others under 4 ps, and at 1.2 V the first cells give +8 to +10 ps. No further size ratio was tried, for the reason below.

## Analysis

A starved cell's rise waits on the previous cell's fall, and the two core devices conduct together over part of each input edge. How long they overlap depends on the core thresholds against the input slope, which move with temperature and process, so one ratio of sizes cannot hold 2 ps from ss at 105 °C to ff at −40 °C. The ratio also drifts with the starving current, because the slopes slow down faster than the thresholds move. A cell that meets 2 ps at every corner needs its rise and fall set by one device type, for example a differential cell with a replica load, or a per-corner trim of the ratio.

## On the rebuilt line bias

The rebuilt linebias feeds each rail from its own diode, and the PMOS trim units are 0.42/0.65 µm (Replica-feedback line bias, attempt 9). The cells are unchanged, with the core at 1.7/4 µm. All figures below are schematic runs of `benches/cell.py` (band 1, 500 MHz reference, trims at code 8). The candidates were private copies of the line's netlists passed with `--netlists`, and they ran with `--no-supply`, so the supply step was not simulated for them. Cells are counted from `lin` to `t12` as the bench counts them.

### Starting point

| Figure | tt | ss | ff |
|---|---|---|---|
| edge_skew_ps | 15.03 | 28.93 | 34.17 |
| power_mw (line and linebias) | 0.902 | 0.802 | 0.995 |
| ring_top_mhz | 1616.9 | 1211.5 | 2183.9 |
| pole_mhz | 82.6 | 72.8 | 75.5 |
| gain_end_ratio | 0.540 | 0.548 | 0.597 |
| trim_step_pct | 0.775 | 0.634 | 0.911 |

The tt column was run again in this worktree with the same result (228.8 CPU-s), and the ss and ff columns come from the last sign-off run. At tt the first cell of each section rises 12 to 15 ps late at 0.5 V while the second and third cells rise 8 to 11 ps early at vcal and 1.2 V. At ss every cell rises early (−13 to −29 ps) at every point of the window. At ff every cell rises late, by up to +34 ps at 0.5 V and +4 to +15 ps at vcal.

The rails' diode currents were read from an operating-point run of linebias alone at each corner and scaled to one band-1 cell's legs (NMOS 13.6 µm, PMOS 40.8 µm, both at 0.3 µm). The PMOS legs then carry the following share of the NMOS legs' current.

| vctrl | tt | ss | ff |
|---|---|---|---|
| 0.5 V | 1.046 | 1.137 | 0.975 |
| vcal | 0.972 | 0.997 | 0.967 |
| 1.2 V | 0.932 | 0.957 | 0.929 |

At vcal the two currents agree within 3.3 % at every corner, yet the skew there runs from −29 ps at ss to +15 ps at ff. The corner spread therefore does not come from the rails. It comes from the cells themselves, whose rise starts when the slow input falls one PMOS threshold below vdd and whose fall starts when it rises one NMOS threshold above vss, and these thresholds move apart between ss at 105 °C and ff at −40 °C.

### Attempts

| Attempt | Corner | edge_skew_ps | power_mw | ring_top_mhz | pole_mhz | gain_end_ratio | trim_step_pct | CPU-s |
|---|---|---|---|---|---|---|---|---|
| 6, complementary rows, couplers a quarter of the starved drive | tt | 12.78 | 1.858 | 1494.4 | 57.7 | 0.547 | 0.839 | 282.4 |
| | ss | 40.76 (read again, see below) | 1.615 | 1129.3 | 48.5 | 0.537 | 0.680 | 310.2 |
| | ff | 15.62 | 1.991 | 1992.1 | 60.9 | 0.621 | 1.024 | 306.1 |
| 7, core NMOS 1.6 µm against 4 µm | tt | 13.47 | 0.896 | 1601.3 | 82.6 | 0.539 | 0.766 | 178.7 |
| | ss | 32.45 | 0.796 | 1198.6 | 72.6 | 0.549 | 0.621 | 211.4 |
| | ff | 30.59 | 0.989 | 2163.9 | 75.5 | 0.595 | 0.896 | 175.8 |
| 8, PMOS legs fed from a copy of the NMOS legs | tt | 14.40 | 0.891 | 1614.4 | 44.7 | 0.546 | 0.770 | 192.7 |
| | ss | 31.58 | 0.788 | 1208.8 | 45.6 | 0.538 | 0.638 | 235.9 |
| | ff | 34.44 | 0.986 | 2181.8 | 53.5 | 0.614 | 0.931 | 253.6 |

### Attempt 6, two complementary rows

Every line cell, in the sections and in both end cells, got a complementary cell of the same sizes that runs in antiphase (`t1b` to `t12b`, with `linb` from an inverter of 1.0/2.2 µm on `lout`). The complementary core sits on the same starved nodes as the true core, so no leg was added for the row itself: on every edge one leg charges the rising row and the other discharges the falling row. Between each true and complementary tap two starved inverters couple the rows, each with a core of 0.42/1.0 µm and its own legs of 3.4/0.3 µm on vbn and 10.2/0.3 µm on vbp, a quarter of a cell's band-1 legs. The complementary cell's ring and hold switches are copies of the true cell's, with its held input pulled high. Every complementary tap carries gate dummies for the phase buffer, the PFD dummy and the ring NOR of a true tap (NMOS 0.97 µm, PMOS 2.73 µm) and 3 fF of wire. The section and the end cell got new ports for the complements, so the line netlist changed as well.

The coupling removed most of the change of skew from cell to cell. At vcal cells 2 to 12 now sit within 4 ps of each other at every corner (−10.1 to −8.0 ps at tt, −34.3 to −30.3 ps at ss, +2.8 to +6.7 ps at ff), and the first cell reads up to 8 ps beyond them. It did not remove the offset that all cells share, and that offset follows the corner as before, so ss became worse than the starting point and ff better.

The coupler legs add about half again to each rail's gate, and the pole fell below 72 MHz at every corner. The rings of band 3 at ss fell to 1129 MHz, under the 1200 MHz of ring_top. ring_spread rose to 3.8 to 4.5 % at the three corners. At ss the bench stopped before its figures because the line was too slow for its window (see Cell bench stops on the coupled rows at ss), and the ss row above was read again from that run's own output with the last cell's rising delay taken from its single edge.

The rows cost 0.956 mW at tt and 500 MHz (line and linebias 1.858 mW against 0.902 mW). The split between the second row's switching and the couplers, which fight the starved drive on every edge, was not measured. Active power was 3.99 mW against its 4 mW, so the rows would take it to about 4.95 mW. No block was found that could give that back. The phase buffers take 1.335 mW, but 0.97 mW of it charges the lane loads and does not depend on the line, and their first stages take only 0.22 mW. Couplers with shorter legs or a weaker ratio would save part of the couplers' share and would also give back part of the pole.

The figure that the rows are meant to improve is the time at which true and complement cross, and the cell bench reads each true tap alone at vdd/2. A private reading of the same candidate (a transient of the running line as the cell bench builds it, with every complementary tap saved) gave both figures for each cell. The inverter on `lout` was 3.0/6.6 µm in these runs, where the first runs had 1.0/2.2 µm.

| Corner and vctrl | Worst cell at vdd/2 on the true tap | Worst cell at the crossing | Cells 2 to 12 at the crossing |
|---|---|---|---|
| tt, 0.5 V | 10.12 ps | 5.26 ps | −5.3 to −0.1 ps |
| tt, vcal | 11.83 ps | 2.53 ps | −2.5 to −1.2 ps |
| tt, 1.2 V | 11.08 ps | 2.39 ps | −2.2 to −0.6 ps |
| ss, 0.5 V | 41.07 ps | 5.06 ps | −5.1 to −0.1 ps |
| ss, vcal | 37.21 ps | 2.66 ps | −2.7 to −1.4 ps |
| ss, 1.2 V | 33.59 ps | 2.13 ps | −2.1 to −1.2 ps |
| ff, 0.5 V | 15.17 ps | 4.36 ps | −4.4 to −0.4 ps |
| ff, vcal | 5.78 ps | 2.44 ps | −2.4 to −1.2 ps |
| ff, 1.2 V | 1.48 ps | 2.06 ps | −2.1 to −0.7 ps |

The reading at the crossing is a private script that builds the cell bench's deck, not a bench of the project, and each run took 45 to 62 CPU-s. The first cell depends on how `linb` is made. With the 1.0/2.2 µm inverter it read +5.6 to +8.3 ps at the crossing, and with 3.0/6.6 µm it read −0.8 to +3.5 ps. Cells 2 to 12 share an offset of about −2 ps at every corner, which comes from the complementary taps' dummy load. With that load raised to 1.39/2.73 µm and 6 fF the offset at tt turned to +1.7 to +3.9 ps at vcal and 1.2 V (51.8 CPU-s). With 1.15/2.73 µm and 4.3 fF, between the two, the same reading gave the following (65 to 85 CPU-s a corner).

| Corner and vctrl | Worst cell at vdd/2 on the true tap | Worst cell at the crossing | Cells 2 to 12 at the crossing |
|---|---|---|---|
| tt, 0.5 V | 10.70 ps | 5.24 ps | −5.2 to +0.2 ps |
| tt, vcal | 11.12 ps | 3.52 ps | −0.6 to +0.7 ps |
| tt, 1.2 V | 10.40 ps | 3.85 ps | −0.3 to +0.9 ps |
| ss, 0.5 V | 41.49 ps | 6.27 ps | −6.3 to −0.7 ps |
| ss, vcal | 37.47 ps | 2.57 ps | −2.4 to −0.5 ps |
| ss, 1.2 V | 33.70 ps | 2.66 ps | −1.8 to −0.6 ps |
| ff, 0.5 V | 16.46 ps | 4.62 ps | −4.6 to +0.4 ps |
| ff, vcal | 6.96 ps | 3.40 ps | −0.4 to +0.6 ps |
| ff, 1.2 V | 3.05 ps | 3.41 ps | +0.1 to +0.9 ps |

At vcal and 1.2 V the cells after the first now cross within 1 ps at tt and ff and within 2.4 ps at ss. The first cell reads +2.6 to +3.8 ps there, from the inverter that makes `linb`. At 0.5 V some cells still read −3.5 to −6.3 ps, the worst being cell 11 at all three corners, and these hardly followed the load.

Variant 6b put the couplers on the cells' own starved nodes instead of on legs of their own, with cores half the cell's core (0.85/2.0 µm). The rails then carry no extra gate, and at tt the pole stayed at 82.6 MHz. The fight between coupler and core slowed the line by 36 % (D 2307 ps at vcal against 1690 ps), the power rose to 2.010 mW and band 3's rings fell to 1315 MHz. edge_skew_ps read 18.36 ps at tt, and the bench stopped on the run at 0.5 V with too few edges, so that figure was read again in the same way as the ss run of attempt 6 (300.2 CPU-s). At the crossing the worst cell read 9.7, 8.5 and 11.1 ps at 0.5 V, vcal and 1.2 V (48.7 CPU-s). The variant was not run at ss or ff.

### Attempt 7, core ratio on the rebuilt bias

The core NMOS of every cell went from 1.7 µm to 1.6 µm against the PMOS's 4 µm, which moves every cell's rise earlier by about 3.5 ps at each corner. The worst cell improved at tt (13.47 ps) and ff (30.59 ps) and got worse at ss (32.45 ps). Band 3's rings at ss fell from 1211.5 MHz to 1198.6 MHz, just under the 1200 MHz of ring_top, so this step already breaks another row. Interpolated between the two ratios, the best is near 1.63 µm with about 31.5 ps at ss and ff (not run). The size ratio cannot pull ss and ff together because it moves both the same way.

### Attempt 8, PMOS legs carrying the NMOS legs' current

In a private copy of linebias, the feed of the vbp diode (Xvp over 2.4 kΩ from vctrl, and the 15 kΩ share from vbp) was replaced by one NMOS of 3.36/0.3 µm on vbn. It is a copy of one band-1 cell's NMOS legs scaled to the vbp diode, with its drain at vbp near the middle of the supply, so the PMOS legs carry the NMOS legs' current at every corner and every point of the window. The product's linebias was not edited for this.

The skew hardly moved at tt (14.40 ps) and ff (34.44 ps) and got worse at ss (31.58 ps), as the current table above predicts. vbp now follows vbn, so the two rails' poles stand in series again and the pole fell to 44.7 to 53.5 MHz.

### Analysis

The corner spread comes from the cells, not from the bias. With the leg currents equal within a few percent at every corner (starting point and attempt 8), a single-ended starved cell still rises about 30 ps early at ss and up to 34 ps late at ff, and the size ratio of attempt 7 moves both corners the same way. The rise and the fall of a starved output have different shapes, set by the core thresholds against the slow input, and a reading at vdd/2 sees that difference.

Two complementary rows remove it where the phase is taken at the crossing of true and complement. There both edges of a stage are made by one PMOS and one NMOS path, so their timing is the same whatever the corner does to each device type. With coupling at a quarter of the starved drive and the complementary taps' load balanced at tt, cells 2 to 12 read within 1 ps at the crossing at vcal and 1.2 V at tt and ff and within 2.4 ps at ss, against up to 37 ps at vdd/2 on the true tap alone at ss. At 0.5 V some cells still read −3.5 to −6.3 ps, and the first cell depends on how the complement of `lout` is made.

None of the three attempts meets 2 ps at every corner on the cell bench, and each breaks another row of the bench, so the product's netlists were left as they are. The complementary rows are the only route found that reaches a few ps at ss and ff. They need these changes outside the section and end cell:

- the line netlist with the complementary ports and a complementary `lout` from the reference buffer
- phase buffers whose first stage takes each phase at the crossing of a true and a complementary tap
- edge_skew read at that crossing in the cell bench, which must also save the complementary taps and read a line window long enough for the slower line
- couplers that cost less pole and power than a quarter-ratio starved pair with legs of its own, since attempt 6 left the pole at 48 to 61 MHz and added 0.96 mW
