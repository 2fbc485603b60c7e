# Tap spacing after section trim

Every adjacent-tap spacing of the running line must lie within 10 ps of D/12 after the section trims are applied, over ten mismatch samples at tt for each of 400, 500 and 600 MHz. benches/spacing.py calibrates one sample by the logic's rule on ring periods, sets vctrl so that D = T, and takes the spacing errors of one rising lin edge from lin to t12, before and after trim (`untrimmed_ps`, `trimmed_ps`).

Every figure below is a schematic run of benches/spacing.py at tt and 500 MHz, one thread, with the netlists of the project unless an attempt names a change. "Nominal" is the same bench without a seed, so no device carries mismatch. "Residual" is a seeded run's twelve spacing errors less those of the nominal run of the same netlist, which is the part that mismatch adds.

## Baseline

| Run | Untrimmed | Trimmed | Trim codes | CPU |
|---|---|---|---|---|
| nominal | 9.24 ps | 9.72 ps | 8 8 8 8 | 108 s |
| seed 1 | 12.53 ps | 13.96 ps | 8 9 8 8 | 115 s |
| seed 2 | 12.67 ps | 13.27 ps | 8 8 8 8 | 117 s |
| seed 3 | 12.39 ps | 11.99 ps | 8 8 8 8 | 100 s |

Band 0 was kept in every run. The trimmed spacing errors of the nominal run, tap 1 to tap 12, were:

| Section | First cell | Second cell | Third cell |
|---|---|---|---|
| 0 (fall, rise, fall) | −6.05 ps | −6.24 ps | +6.63 ps |
| 1 (rise, fall, rise) | −2.24 ps | +9.72 ps | −5.27 ps |
| 2 (fall, rise, fall) | −1.02 ps | −5.71 ps | +5.80 ps |
| 3 (rise, fall, rise) | −0.85 ps | +9.30 ps | −4.06 ps |

The words in brackets give the output edge of each cell for a rising lin edge.

## Where the error comes from

### Rise and fall of the second and third cells

Most of the error is there without any mismatch. The nominal line already gives 9.72 ps against the 10 ps limit, so a sample has about 0.3 ps of room for its own mismatch. The pattern follows the cells' output edges. A second cell's falling step is 9.3 to 9.7 ps long and its rising step 5.7 to 6.2 ps short, and a third cell's falling step is 5.8 to 6.6 ps long and its rising step 4.1 to 5.3 ps short. So the second and third cells fall about 15 ps and 11 ps slower than they rise. This is the edge skew of the line cell, which benches/cell.py gives as −10.7 to −11.4 ps for the second cells and −8.8 to −10.1 ps for the third cells at vcal in band 1 (run without a seed in the same tree, 101 s). The first cells sit within 2.3 ps there, and in the spacing run they give −0.85 to −2.24 ps, except the first cell of section 0, which is driven by lin (−6.05 ps). Unlike t1 to t12, lin drives no phase buffer (attempt 4).

The measured edge is one rising lin edge, so each tap step is a single rise or a single fall. A section trim moves the three cells of a section together and cannot touch a difference between rise and fall or between the cells of one section.

### Mismatch inside a section

Mismatch adds a residual of 2.2 to 3.0 ps rms before trim and 2.6 to 3.6 ps rms after it (worst single tap 4.4 to 7.3 ps after trim). Split into a mean for each section and a remainder inside the section, the section means of the untrimmed residual stay within ±2.2 ps a tap and the remainder inside the sections is 1.7 to 2.6 ps rms. The section means are the only part a trim can move.

### Trim resolution

In band 0 at tt one trim code moves a ring's count by 3 to 4 of 118 to 129 counts, which is 2.4 to 3.3 % of a section, and one count is 0.8 %. At 500 MHz a section is 500 ps, so one code moves it by 12 to 16 ps, or 4 to 5 ps on each of its three taps. The best code can leave up to half a code, about ±2 to ±2.7 ps a tap, while the section means that mismatch leaves before trim are already within ±2.2 ps a tap. The trim therefore has nothing to correct at tt, and where it moves a code it can overshoot. In seed 1 the ring of section 1 counted 120 against a target of 121.75, so its code went from 8 to 9 (123 counts). In the line that section's taps had been 1.45 ps long on average, and after the trim they were 1.21 ps short, while section 3, left at code 8, went from 2.89 to 4.46 ps long and set the worst tap (13.96 ps against 12.53 ps before trim).

### Ring against line

Calibration equalises the rings, and a section's line delay follows only as far as its ring follows it. At vcal the ring half period was 7.6 to 9.4 % shorter than the section's delay in the line in every run (ring_match_pct 9.1 to 9.4). The spread of that ratio over the four sections was 1.50 % in the nominal run, most of it section 3 (−9.09 % against −7.59 to −7.98 %), and 1.67, 1.61 and 1.03 % for seeds 1 to 3. A spread of 1 % is 5 ps on a section, or 1.7 ps a tap, which is as large as the section errors the trim is meant to remove.

### Which devices carry the mismatch

A seed draws the same sequence of mismatch values whatever the device sizes, as long as the netlist keeps its devices in the same order. With the starving and band legs four times larger (attempt 1 below), the untrimmed residuals of seeds 1, 2 and 3 correlated with the baseline's by 0.94, 0.98 and 0.97, with rms values of 2.70, 2.33 and 2.50 ps against 2.22, 2.36 and 2.98 ps. The starving and band legs therefore carry little of the mismatch that reaches the taps. The devices left at minimum length are the core inverter pair (1.7/0.15 µm and 4/0.15 µm, σ(Vth) of about 6.6 and 7.6 mV from the kit's mismatch model), the input switches and the band-leg series switches.

## Attempts

Every attempt was made on private copies of the netlists. All runs are schematic, tt, 500 MHz.

| Attempt | Change | Nominal, trimmed | Seeds 1, 2, 3, trimmed (untrimmed) |
|---|---|---|---|
| 0 | project netlists | 9.72 ps | 13.96, 13.27, 11.99 ps (12.53, 12.67, 12.39 ps) |
| 1 | starving and band legs, W and L doubled | 15.64 ps | 21.01, 20.03, 12.70 ps (20.99, 19.60, 12.68 ps) |
| diagnostic | band-gate switches 4 µm instead of 1 µm | 9.69 ps | not run |
| 2 | core pair, W and L doubled | fails, D/T 1.206 at vdd | not run |
| 3 | core NMOS 2.2 µm in second cells, 2.1 µm in third cells | 6.11 ps | 10.09, 9.01, 6.51 ps (10.18, 8.84, 4.96 ps) |
| diagnostic | as 3, with two cells in each end cell | 6.32 ps | not run |
| 4 | as 3, with a phase buffer load on each end cell's output | 2.04 ps | 8.39, 6.76, 8.15 ps (8.27, 7.39, 9.82 ps) |

### Attempt 1: larger starving and band legs

Every starving leg and band leg of the three cells of each section and of both end cells, and the replicas and the pump reference in linebias, had W and L doubled (0.3 µm legs to 0.6 µm, 4 µm NMOS to 8 µm, 12 µm PMOS to 24 µm, band legs in proportion), so each carries about the same current with four times the area and half the threshold mismatch. The trim legs and all switches were left as they were. The larger drains were entered with their larger diffusion.

The worst tap grew to 20 to 21 ps in two of three seeds and stayed at 12.7 ps in the third, and the nominal line alone gave 15.6 ps. The mismatch residual did not fall (2.44 to 2.74 ps rms against 2.57 to 3.64 ps), and it kept the baseline's shape tap by tap (see the correlations above). The first tap of section 0 went from −6.1 to −15.6 ps in the nominal run, and the pattern turned from the second and third cells to whole sections (sections 0 and 2 short, 1 and 3 long). The rise and fall balance had been set for the 0.3 µm legs with their drain capacitance, and the larger legs moved it.

benches/cell.py at tt without the supply step (schematic, 98 s) gave a bias pole of 8.6 MHz on vbn and 13.0 MHz on vbp against 16.3 and 28.2 MHz in the same bench on the project netlists (101 s), so the pole row figure fell from 16.3 to 8.6 MHz. The gain ratio of the window's ends stayed at 0.546 (0.547), but the line's tuning over the window fell from 41.1 % to 27.0 % and its gain at 0.5 V from 1.24 to 0.78 ns/V, because the longer legs conduct more at the bottom of the window (D at 0.5 V 1772 ps against 2073 ps). That range loss would move the bands, which were not run. The edge skew row went from 11.9 to 20.9 ps, and the trim step in band 1 fell from 0.88 % to 0.61 %.

Cost: the legs' active area grows from about 75 to 202 µm² a cell, or about 1800 µm² over the fourteen cells, against 2900 µm² for the whole line row today, so the cell pitch would grow from 12 µm to well over 20 µm and the tap wires with it (not in the schematic). The gates on vbn grow by 99 µm² in band 0 and 171 µm² in band 1, and those on vbp by 298 and 514 µm², which is about 0.5 to 1.0 pF more on vbn and 1.6 to 2.8 pF more on vbp at roughly 5.5 fF/µm² of saturated gate.

Not kept. The starving legs are not where the tap errors come from.

### Diagnostic: wider band-gate switches

Each section passes vbn and vbp to its band legs' gates through one 1 µm switch (bg0n, bg0p and so on), and a cell's edge couples into that node, which could reach the next cells of the same section and explain why the second and third cells differ from the first. With the six switches at 4 µm the nominal line gave 9.69 ps against 9.72 ps, with every tap within 0.7 ps of the baseline (105 s). The switches are not the cause, and no seeded runs were made.

### Attempt 2: larger core inverter pair

Attempt 1 showed that the mismatch reaching the taps sits outside the starving legs, so the core pair of every cell (sections and end cells) was doubled in W and L (1.7/0.15 µm NMOS to 3.4/0.3 µm, 4/0.15 µm PMOS to 8/0.3 µm), with the legs as in the project. Each core gate then loads the previous tap with four times the area.

The nominal run failed (321 s). All four bands were too slow: the rings of band 3 counted 102 where calibration looks for a mean of 128, so it kept band 3 and trimmed to codes 11, 11, 11 and 10, and at vctrl = 1.8 V the untrimmed line still gave D/T = 1.206 at 500 MHz, so the bench stopped with "the untrimmed line sits at D/T 1.2061, not near T". The untrimmed taps there were −21 to +17 ps apart from D/12, alternating with each cell's edge. No seeded run was made, because each would fail the same way. A larger core needs stronger legs and a new band plan to reach 600 MHz, which is a new line design rather than a trim of this one.

### Attempt 3: stronger core NMOS in the second and third cells

The nominal pattern points at the second and third cells, whose falls are slow against their rises at the operating point of the spacing run (band 0, vctrl near 0.97 V, tt). Their core NMOS was widened in every section, the first cell and the end cells keeping 1.7 µm. A first step to 1.9 µm in both cells gave 6.53 ps in the nominal run (second-cell falls +6.4 and +6.5 ps, third-cell falls +2.6 and +3.3 ps, 98 s), so the skew moved by about 3 ps for each 0.1 µm of the second cell and 2.9 ps for the third. From that slope the second cell went to 2.2 µm and the third to 2.1 µm.

With 2.2 µm and 2.1 µm every tap of the nominal run except the first lies within 2.6 ps of D/12 (trimmed errors −6.11, +1.56, +0.22, −1.88, +2.55, −0.71, −0.28, +1.97, −0.03, −0.52, +2.20 and +1.02 ps, 96 s). The first tap, the first cell of section 0 driven by lin, keeps its −6.1 ps, which the diagnostic and attempt 4 below trace to the load on lin.

The three seeds gave 10.09, 9.01 and 6.51 ps after trim (10.18, 8.84 and 4.96 ps before, 115, 107 and 101 s), against 13.96, 13.27 and 11.99 ps on the project netlists. The mismatch residual is unchanged (2.40, 2.47 ps rms for seeds 1 and 2, correlation 0.98 to 0.99 with the baseline's), so the gain is all in the systematic pattern. The worst tap of seeds 1 and 2 is the first tap (−10.09 and −9.01 ps), where the −6.1 ps of the nominal line meets 3 to 4 ps of mismatch.

benches/cell.py at tt without the supply step (schematic, 90 s) gave the same bias pole as the project netlists (16.3 MHz on vbn, 28.2 MHz on vbp), a gain ratio of 0.550 (0.547), line tuning of 42.9 % (41.1 %), a trim step of 0.92 % (0.88 %) and 0.825 mW (0.810 mW). The worst rise and fall difference at vcal fell from 11.4 to 2.2 ps and at 1.2 V from 11.8 to 4.1 ps, but at 0.5 V the second and third cells now rise 8.5 to 11.8 ps late where they had risen 1.4 to 6.0 ps early, so the edge skew figure over the window stays at 11.8 ps (11.9 ps). Ring against line at tt moved from 10.2 % to 11.2 %, a row already missed. The change costs 0.5 µm and 0.4 µm of NMOS width a section, about 1 fF more on each of t1, t2, t4 and so on, and no load on vbn or vbp.

The bands bench, the cell bench at ss and ff, the loop and the 400 and 600 MHz spacing points were not run on this netlist. The larger second and third cells rise later at the bottom of the window, and the band 0 pulse loss seen when every core NMOS was 1.9 µm must be checked there before the change can be kept. The sizes are set for tt at the spacing run's operating point, and the edge skew of these cells moves with corner, as the edge skew attempts record.

### Diagnostic: a line-like edge on lin

To test whether the first tap is short because lin is driven by a cell that sees the reference buffer's sharp edge, the end cell was made two cells in series on the netlist of attempt 3, so the cell that drives lin is itself driven by a starved cell. The nominal run gave −6.32 ps on the first tap (6.32 ps worst, 97 s), as before. The input edge of the replica cell is not the cause, and no seeded runs were made. Unlike t1 to t12, lin carries no phase buffer, so its edge is lighter than every other tap's, and that is what attempt 4 tests.

### Attempt 4: a phase buffer load on lin, with attempt 3

On the netlist of attempt 3, each end cell's output was given the input of a phase buffer (an obuf instance driving 70 fF), as every tap from t1 to t12 has. In the line this loads lin, and on the end cell behind the line it loads only t13. The 70 fF stands in for the phase wire and lane switches that a tap's buffer drives (60 fF in the spacing bench).

The nominal run gave 2.04 ps after trim and 2.85 ps before it (101 s). The first tap went from −6.1 to −0.7 ps, and every tap lies within 2.1 ps of D/12 (trimmed errors −0.70, +0.84, −1.80, −1.82, +1.41, −0.23, −0.20, +1.42, +1.35, −2.04, +1.78 and −0.01 ps).

The three seeds gave 8.39, 6.76 and 8.15 ps after trim (8.27, 7.39 and 9.82 ps before, 98, 97 and 93 s). The buffer instances added to the end cell shift the seed's sequence of draws for every device after them, so these are three other mismatch samples than the baseline's, and they are compared by their spread, not tap by tap. Their mismatch residual is 2.9 to 4.4 ps rms after trim, and its worst tap is 6.8 to 10.2 ps. With the systematic pattern near 2 ps, the figure is now set by mismatch, and the trim still did not move a code (8 8 8 8 in every run of attempts 3 and 4).

benches/cell.py at tt without the supply step (schematic, 89 s) gave the same bias pole (16.3 MHz) and gain ratio (0.549), but section 0 of its line came out 2 to 6 ps slower than the others (529.1 ps against 518.3 to 523.9 ps at 0.5 V), so ring spread rose from 1.18 % to 2.07 % and ring against line from 11.2 % to 11.9 %, both rows already missed. The line and bias power rose from 0.825 to 1.114 mW, because the two added buffers each drive 70 fF. lin is loaded differently in the two benches, so the load that evens the first tap depends on what drives and loads lin in the top level (the PFD input and its wire). A final version would load lin with a copy of a tap's load as the top level sees it, with a buffer input and no driven output, and the benches would load lin alike.

## Outcome

The best figures are those of attempt 4: 2.04 ps in the nominal line and 8.39, 6.76 and 8.15 ps for seeds 1 to 3 at tt and 500 MHz (schematic). The three seeds meet 10 ps, but the row asks for ten samples at each of 400, 500 and 600 MHz, which were not run, and with a residual of 3 to 4 ps rms and a worst tap of up to 10.2 ps from mismatch alone, some of thirty samples can be expected to exceed 10 ps. The change is therefore not shown to meet the row.

What limits the spacing is the rise and fall difference of single cells, which a section trim cannot reach, and after that the mismatch of devices other than the starving legs (attempt 1 showed those carry little of it). Calibration by section adds error where it changes a code, because a code is 2.4 to 3.3 % of a section and the ring differs from the line by up to 1.7 % from section to section, both larger than the section errors the trim is meant to remove. The next step would be to find the devices that carry the remaining mismatch by the same correlation method, starting with the input switches and the band-leg series switches at minimum length, and to run attempt 4 at 400 and 600 MHz and on ten samples.
