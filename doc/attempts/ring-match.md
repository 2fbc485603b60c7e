# Ring against the line

A section's ring half period must stay within 3 % of that section's delay in the running line, at every point of the control window and at tt, ss and ff. benches/cell.py measures both in band 1 with trims at code 8: the line with a 500 MHz reference, and each ring alone from the operating point of a quiet line with the section after it held. The figure is the worst |ratio − 1| over the four sections at the two ends of the window (0.5 V and 1.2 V).

## Figures

All figures are schematic runs of benches/cell.py with the netlists as delivered (ring output buffered, ring gate split).

| Corner | Ratio at 0.5 V | Ratio at 1.2 V | ring_match |
|---|---|---|---|
| tt | 0.897 to 0.909 | 0.982 to 0.987 | 10.3 % |
| ss | 0.944 to 0.947 | 0.985 to 0.991 | 5.6 % |
| ff | 0.820 to 0.838 | 0.973 to 0.979 | 18.0 % |

At vcal, where calibration counts the rings, the ratio was 0.965 to 0.969 at tt when the bench still measured the rings there.

## Analysis

The ring runs fast because a starved cell's output does not reach the rail before its next edge. In a three-stage ring every node switches again three cell delays after it crossed, and the last part of a starved edge is slow, because the starving leg leaves saturation as its node approaches the rail. In a schematic probe at tt, band 1, vctrl = 0.5 V (section 1), a rising tap took 109 ps from mid-rail to 1.4 V, 284 ps to 1.6 V and 429 ps to 1.7 V, which is 2.5 cell delays. In the ring the taps swung only from 0.04 V to 1.64 V, and the falling delay, which starts from the high level, was 146 ps against 168 to 177 ps in the line. The rising delay was 165 ps against 170 to 176 ps. At 1.2 V the same edge reached 1.7 V within 1.6 cell delays, the ring's taps reached 1.77 V and the ratio was 0.98.

The line has the same dependence on edge spacing, only weaker. With the reference period moved from 1.6 ns to 2.0 ns and 2.5 ns, the mean section delay at tt, 0.5 V went from 507.6 ps to 519.6 ps and 525.7 ps. The ring spaces a node's edges by about 0.47 ns at that point, which the line never does, so its period stands for a line that does not exist. The error therefore grows as the starving current falls, and it reaches 18 % at ff, 0.5 V.

A fixed load switched onto the ring's feedback only in ring mode would slow every ring by the same share. The ratios above span 9.0 % (tt) and 4.7 % (ss) across the window, so no single share brings both ends within 3 % at tt. A ring that matches the line across the window needs cells whose edges settle within about two cell delays at the bottom of the window, which is a lower saturation voltage of the starving legs (wider legs and replicas at the same current, against the bias pole), or a cell whose swing does not depend on its current, such as a differential cell with a replica-biased load.

The line's delay follows the bias current only weakly. At tt the bias current is about 23 µA at 0.5 V, 53 µA at vcal and 94 µA at 1.2 V (floor and control parts from the operating point), while the section delay goes from 519 ps to 407 ps and 367 ps, roughly as the current to the power −0.25. The ring's half period goes as about the −0.18 power. The cell delay is set as much by the legs' resistance as by their current, so attempt 4 (wider legs at the same current) made the line 19 % faster at 0.5 V. A ring-mode change of current therefore has to be large, a cut of about 45 % at tt, 0.5 V, to slow the ring by the 11 % it runs fast.

The floor current of linebias (the 32 kΩ resistor on vbp) is 93 % of the bias current at 0.5 V, 35 % at vcal and 17 % at 1.2 V at tt, from the node voltages of the operating point. A cut of a fixed share of the floor while the line calibrates therefore slows the rings by a share that falls across the window much as their error does, and attempt 3 brought tt within the row. It does not follow the corners. The floor's share at 0.5 V is 86 % at ss and 97 % at ff (17 % at 1.2 V at every corner), so the cut of half the floor slowed the rings at 0.5 V by nearly the same share at every corner (9.9 % at ss, 10.4 % at tt, 10.2 % at ff), while the error they carry is 5.5 %, 10 % and 18 %. A larger cut moves the error from ff to ss and tt, and no single share of the floor brings all three corners within 3 %. A correction that meets the row at every corner must grow with the error itself, which is set by how far a ring's taps fall short of the rails, and not with the bias current.

## Attempts

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | A ring-mode load on cell 1's input: a 0.42 µm transmission gate, closed by `ring`, onto an inverter-sized gate load (1 µm and 2 µm), with open copies of the gate on cells 2 and 3 so that the line-mode loads stay equal (private netlist) | cell bench, tt, without the supply step | Ratios 0.955 to 0.967 at 0.5 V and 1.033 to 1.039 at 1.2 V, so ring_match 4.5 % against 10.3 %, as the fixed share predicts. The open gates slowed the line by 2.7 % (D 2135.7 ps against 2076.6 ps at 0.5 V), which would take band 3 at ss from 606 MHz to an estimated 590 MHz, below the 600 MHz it must reach, and the spread rose to 1.33 %. Not kept. |
| 2 | A load on every tap of the section that only the ringing section sees: a 0.42 µm pmos from each tap to an nmos gate of 1 µm by 1 µm, the pmos gates held at vdd in line mode and taken to vbn while ringing, so the load engages near the top of the swing from vbn + \|Vtp\| upwards, lower at the bottom of the window where vbn is 0.82 V than at the top where it is 1.00 V (private netlist) | cell bench, tt, without the supply step, schematic | Ratios 0.896 to 0.906 at 0.5 V and 0.981 to 0.987 at 1.2 V, ring_match 10.4 % and ring_spread 1.18 % against 10.2 % and 1.23 % in the same run without the change. The line slowed by 1.0 % at 0.5 V (D 2094.1 ps against 2073.0 ps) and 0.8 % at 1.2 V (1483.0 ps against 1471.7 ps), while the rings slowed by 0.8 %. The switch conducts only above about 1.4 V, and the taps of a ring at 0.5 V peak at 1.64 V, so the load holds little charge. The open switches' diffusion alone costs the line as much as the load gains the ring. Not kept. |
| 3 | Half of the bias's floor current (11 % and 60 % in other runs) is opened while the line calibrates. The 32 kΩ floor resistor of linebias became two of about 64 kΩ, one of them in series with an nmos switch gated by a new input `lineon`, which is low while the line calibrates (private netlist). The floor is 93 % of the bias current at tt, 0.5 V, 35 % at vcal and 17 % at 1.2 V, so the cut slows the rings most where they run fastest, and the running line keeps its 32 kΩ. | cell bench, tt, ss and ff, without the supply step, schematic, in a private copy of the bench that sets `lineon` low before the operating point of each ring run and starts the ring window 1.7 ns after the start instead of 0.9 ns | See the table below. ring_match 1.28 % at tt, 3.64 % at ss and 9.69 % at ff. The line moved by at most 0.45 % (ss, 0.5 V). Meets the row at tt only. |
| 4 | Every starving leg twice as wide at the same current: each driven, band and trim leg of the sections and end cells repeated, with the replica diodes, the nmos replica's mirror and the pump copy in linebias repeated too (private netlist) | cell bench, tt, without the supply step, schematic | ring_match 9.16 % (ratios 0.908 to 0.916 at 0.5 V, 0.981 to 0.988 at 1.2 V), ring_spread 0.87 %. The line's power stayed at 0.82 mW, but its delay fell by 18.7 % at 0.5 V (D 1685.3 ps against 2073.0 ps) and 8.7 % at 1.2 V (1343.7 ps against 1471.7 ps), and the bias pole fell from 16.3 MHz to 12.4 MHz. Not kept. |

## Runs of attempt 3

Private copies of linebias and line and a private copy of benches/cell.py, schematic, without the supply step. The rings of the 11 % run were measured from 0.9 ns after their start, the others from 1.7 ns. "Cut" is the share of the floor current opened while the line calibrates. The line's delay D is compared with a run of the delivered netlists in the same round (tt 2073.0 ps and 1471.7 ps, ss 2490.7 ps and 1942.6 ps, ff 1674.2 ps and 1094.5 ps at 0.5 V and 1.2 V).

| Corner | Cut | Ratio at 0.5 V | Ratio at 1.2 V | ring_match | ring_spread | D at 0.5 V | D at 1.2 V | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | none | 0.898 to 0.909 | 0.982 to 0.987 | 10.24 % | 1.23 % | 2073.0 ps | 1471.7 ps | 94 s |
| ss | none | 0.944 to 0.947 | 0.985 to 0.992 | 5.56 % | 0.66 % | 2490.7 ps | 1942.6 ps | 97 s |
| ff | none | 0.821 to 0.839 | 0.974 to 0.980 | 17.90 % | 2.11 % | 1674.2 ps | 1094.5 ps | 123 s |
| tt | 11 % | 0.899 to 0.910 | 0.982 to 0.987 | 10.14 % | 1.21 % | 2068.9 ps | 1471.4 ps | 101 s |
| tt | 50 % | 0.987 to 1.000 | 0.993 to 0.999 | 1.28 % | 1.30 % | 2079.7 ps (+0.32 %) | 1472.1 ps (+0.03 %) | 112 s |
| ss | 50 % | 1.033 to 1.036 | 0.995 to 1.002 | 3.64 % | 0.66 % | 2501.8 ps (+0.45 %) | 1943.5 ps (+0.05 %) | 114 s |
| ff | 50 % | 0.903 to 0.923 | 0.987 to 0.993 | 9.69 % | 2.13 % | 1677.2 ps (+0.18 %) | 1094.6 ps (+0.01 %) | 150 s |
| tt | 60 % | 1.013 to 1.026 | 0.996 to 1.001 | 2.57 % | 1.30 % | 2087.8 ps (+0.71 %) | 1472.6 ps (+0.06 %) | 108 s |
| ss | 60 % | 1.052 to 1.056 | 0.997 to 1.004 | 5.55 % | 0.66 % | 2511.5 ps (+0.84 %) | 1944.2 ps (+0.08 %) | 114 s |
| ff | 60 % | no figure | | | | 1683.7 ps (+0.57 %) | 1095.0 ps (+0.05 %) | 140 s |

The line moves by up to 0.8 % at 0.5 V, although the two resistors that replace the 32 kΩ one have the parallel length of the old one. The resistors' end terms were not checked, and lengths trimmed to the old parallel value should remove the shift. The ff run with a 60 % cut stopped because its ring at 0.5 V had not settled 1.7 ns after the start (period estimates 0.36 % apart against the bench's 0.3 %). The ring spread across sections is not changed by the cut, because the sections differ in the line and not in the ring (section 2 at 0.5 V is 1 % faster than the others in the line at tt).

Attempt 3 needs a signal that is low for the whole calibration (for example from the logic, low from preset until line_en), and not the ring inputs themselves, because vbn and vbp take tens of nanoseconds to settle after the cut, which would enter the first counts of every ring.

