# Pump current switched with the band

The line's gain dD/dvctrl falls about elevenfold from band 0 to band 3, while the pump's current follows only vctrl through icp. The loop gain a cycle therefore spans the same range: 0.0132 (ss, 600 MHz, band 3) to 0.284 (ff, 500 MHz, band 0) in the model, against the design's own floor of 0.05. The candidate below was built and run on the kept netlists of the time. It is not in the product, and the pump stays at three times icp in every band.

## Design tried

The pump kept its base of three units and gained three band slices of 4, 12 and 5 units, on in bands 1 and 3, 2 and 3, and 3 alone. That gives 3, 7, 15 and 24 times icp in bands 0 to 3. Each slice had its own units, switch nodes, steering gates, dummies and gated drivers, so every band kept band 0's current density and switch drop, and an idle slice held its mirror gates at the rail and its lines on the dump side. The ratios came from the model's line gain at lock, so that ss at 500 and 600 MHz rose to band 0's lowest point at ss and 400 MHz. A second step gave each slice its own share of the amplifier's output units and output capacitor, switched with the slice. The failure notes on the band slices record each step.

## Figures

Model bench, kept band at each rate, gain a cycle and bandwidth, on the earlier line bias with the feed-forward MIM:

| Corner | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt | band 0, 0.166, 15.0 MHz | band 0, 0.109, 12.6 MHz | band 1, 0.155, 18.7 MHz |
| ss | band 0, 0.082, 7.8 MHz | band 1, 0.080, 9.7 MHz | band 3, 0.087, 12.1 MHz |
| ff | band 0, 0.193, 21.3 MHz | band 0, 0.212, 22.3 MHz | band 0, 0.171, 21.6 MHz |

On the diode-rail line bias without the feed-forward MIM, the model bench gave a widest bandwidth of 39.7 MHz at tt and 60.1 MHz at ff, both in band 1 at the bottom of the window (600 MHz at ff, 0.608 V), and a lowest kept gain of 0.088 a cycle at ss. The transistor loop at tt and 500 MHz locked with a gain of 0.126 a cycle and a bandwidth of 10.8 MHz, under the 12 to 18 MHz that the nominal row asks for, with active power 4.145 mW.

The cp bench held its rows in every band at every corner (mismatch 0.63 to 1.69 %, start step at most 47.6 mV). At ss and 600 MHz the transistor loop kept band 3, started at 0.455 V, and D − T stayed between +112 and +117 ps for 85 cycles, because band 3 delivered only 0.34 of its charge at the bottom of the window. The amplifier's output share per slice raised that to 0.86 to 1.09 in bands 1 to 3 at every corner.

## Why it is not in the product

- The bias bench's start-up rose to 72.0 ns at tt and 82.5 ns at ss against 66.7 ns, with the pump's vcp node the slowest trace (33.9 ns at tt without the slices).
- The pump's DC sweeps fall back to gmin stepping at nearly every point, so the cp bench took 413 to 779 CPU-s a corner against 72 to 89, and the model's pump fit 48 to 197 CPU-s against 6. Both run at every corner, in the loop bench's nine points and in the faults, which the CPU budget cannot hold.
- In band 3 the PFD, pump and bias draw about 2 mW, and the widest bandwidth at ff broke the 40 MHz row unless the MIM grew enough to push tt at 500 MHz under 12 MHz on transistors.

## Analysis

A slice a band evens the gain, but the slices' gates add about 0.2 pF on vctrl and their devices multiply the pump's simulation cost. The gain a cycle also moves about threefold within a band across the window and the corners, which switching by band cannot correct. A next attempt should scale icp itself with the band inside linebias, where the pump copy on vbp already sits, so that the pump's own devices stay as they are, and should pair it with an amplifier output stage that holds its node at the band's current.

## Second attempt: icp scaled in linebias

### Design tried

linebias gained band0 and band1 ports and three slices of pump reference copies beside Xcp, each a set of 1.2/0.3 µm PMOS units on vbp behind its own PMOS source switch. One unit is on with band0, four with band1 and five with band 3 alone (a NAND of band0 and band1), so icp is 1, 1.5, 3 and 6 times the base copy's current in bands 0 to 3. The switches sit at the sources, so an idle slice is off and loads vbp with its overlap alone. The enable switches from the copies to icp were widened from 2 to 4 µm. The pump's devices stayed as they were, apart from its cascode resistor (XRcas), cut from about 10 kΩ to about 3 kΩ. At 10 kΩ band 3's icp stopped at 49 µA at vcal at ss (2.8 times band 0), because icp's node rises by icp times that resistor above the mirror gates and the copies ran out of drain voltage. The line passed its band pins to linebias, every other testbench tied them low, and the model's pump fit swept the pump in every band, so that the model's gain followed each band's own current. The ratios came from the model's gain a cycle at the kept bands of the sign-off run, so that ss at 500 and 600 MHz would reach 0.05 while band 1 at ff and 600 MHz stayed under 40 MHz. The MIM was left at 17.7 µm a side, because the widest bandwidth is band 0's at ff and 500 MHz, which the band ratios do not touch.

### Figures

Schematic, cp bench at 500 MHz, each corner run once on the candidate (tt and ff with the 3 kΩ resistor, ss with it and once before with 10 kΩ):

| Corner | icp at vcal, bands 0 to 3 | Worst mismatch, bands 0 to 3 | start_step_mv, band 0 and 3 | Preset in band 3 | Charge error, band 0 and 3 | CPU |
|---|---|---|---|---|---|---|
| tt | 21.5, 31.3, 60.4, 101.5 µA | 1.25, 2.13, 16.4, 29.7 % | 8.8, 46.7 mV | ends 47.0 mV under vcal | 25.0, 290 % | 142 s |
| ss | 17.9, 26.1, 49.8, 78.8 µA | 2.08, 4.85, 22.2, 33.0 % | 9.1, 17.2 mV | settles in 39.4 ns | 57.8, 252 % | 183 s |
| ss, 10 kΩ | 17.6, 25.5, 42.2, 49.1 µA | 1.26, 3.24, 7.18, 9.60 % | 5.7 mV (band 0 only) | not run | not comparable | 89 s |
| ff | 26.3, 38.6, 74.7, 130.9 µA | 1.21, 1.11, 11.4, 27.4 % | 46.6, 95.1 mV | ends 51.6 mV under vcal | 14.0, 309 % | 165 s |

In band 0 the 3 kΩ resistor alone raised the charge error at vctrl 1.1 V from 17.6, 43.5 and 9.6 % (sign-off run) to 25.0, 57.8 and 14.0 % at tt, ss and ff, and the pump's idle supply at tt from 139.1 to 144.6 µA. The PFD, pump and bias drew 0.615 mW at tt in band 0 against 0.605 mW, about the whole margin of the 4 mW active power row, and 1.141 mW in band 3.

Schematic, bias bench, band 0 as the bench runs it and band 3 from a copy of the bench with its band set to 3:

| Corner | startup_ns, band 0 | startup_ns, band 3 | icp, band 0 and 3 | Supplies with bias_en low, band 3 |
|---|---|---|---|---|
| tt | 34.95 | 46.83 (vbn slowest) | 21.8, 102.0 µA | loop 2.49 nA, line 17.99 nA |
| ss | 19.93 | 40.57 (vbn slowest) | 19.1, 80.1 µA | loop 21.3 nA, line 144.8 nA |
| ff | 15.43 | 22.41 (vbn slowest) | 25.7, 129.8 µA | loop 0.50 nA, line 3.36 nA |

Model bench, fitted to the candidate at each corner, kept band at each rate (mid trims, except ss at 600 MHz, which calibrates to trim 12 and is reported at mid trims by the bandwidth sweep), gain a cycle and bandwidth:

| Corner | 400 MHz | 500 MHz | 600 MHz | Widest | pole_ratio |
|---|---|---|---|---|---|
| tt | band 0, 0.206, 20.69 MHz | band 0, 0.124, 13.61 MHz | band 1, 0.117, 15.92 MHz | 22.67 MHz (band 1 at 500 MHz) | 2.33 |
| ss | band 0, 0.090, 7.24 MHz | band 1, 0.051, 6.34 MHz | band 3, 0.040, 11.63 MHz | 12.79 MHz (band 1 at 400 MHz) | 3.68 |
| ff | band 0, 0.312, 34.79 MHz | band 0, 0.284, 39.80 MHz | band 0, 0.198, 30.54 MHz | 39.80 MHz (band 0 at 500 MHz) | 1.54 |

The other bands that lock at mid trims gave 0.141 a cycle and 12.79 MHz (ss, band 1 at 400 MHz), 0.088 and 9.15 MHz (ss, band 2 at 500 MHz), 0.181 and 22.67 MHz (tt, band 1 at 500 MHz) and 0.231 and 39.22 MHz (ff, band 1 at 600 MHz). The same bench on the product before the candidate gave at tt 0.200, 0.120 and 0.078 a cycle at the kept bands, a widest of 19.98 MHz and a pole ratio of 2.65. The sign-off run (MIM of 17.08 µm) gave 0.037 at ss and 500 MHz and 0.012 at ss and 600 MHz. At ss the false-lock sweep ended 20 of 108 start codes at 600 MHz at D − T of 22.5 to 87.8 ps, against none before. The model bench took 244, 329 and 349 CPU-s at tt, ss and ff, with the pump fit at 13.5, 11.0 and 101.7 CPU-s against 5.5 s at tt before.

Schematic, loop bench at ss and 600 MHz on the candidate (band 3, trims 12): gain_per_cycle 0.0275 (0.0076 in the sign-off run), bandwidth_mhz 2.76 (0.74), locked 0, static_error_ps +23.5 with up pulses of 400 ps against 367 ps, power_mw 4.484, with the PFD, pump and bias supply at 0.985 mW against 0.555 mW. The run took 679 CPU-s, of which 424 s the closed run of 100 cycles, and ran 86 cycles with the pump on against five time constants of 36.4 cycles.

### Why it is not in the product

- The pump cannot carry band 2's and band 3's current across the window. The mismatch reaches 11 to 33 % at vctrl 1.2 V, the start step at ff in band 3 is 95.1 mV against 60 mV, and the preset in band 3 misses vcal by about 50 mV at tt and ff.
- The same mismatch makes false locks in the model at ss (failure note on the band-scaled icp).
- The lower cascode resistor costs band 0 about 10 µW and raises its charge error at every corner.
- The narrowest kept gain is still 0.040 a cycle in the model and 0.0275 on transistors (ss, 600 MHz, band 3), and the widest bandwidth is unchanged at ff, so neither of the loop's two limits is met.

The candidate stays in the project's history, in the commit before its removal. linebias, the pump, the line and the testbenches' instances were put back as they were, and the model's pump fit is back to one sweep. The model keeps a pump table of one row, or of one row a band, and its loop, engine and jitter read the row of the band in use, so a pump that follows the band needs only its fit. The cp bench keeps each band's own current for its charge row and runs its start, preset and charge runs again in the band of the largest icp, which is band 0 alone while linebias has no band ports.

### Analysis

Scaling icp moves the whole of the band's current through the pump's devices, and the pump carries three times icp. Its amplifier's output stage must then supply the idle side's current while one switch is on, its steering gates must pass it, and its mirrors must keep their headroom at both ends of the window. A copy of the pump with every mirror four times as wide still gave 9.7 % in band 2 and 29 % in band 3 at ss and 1.2 V, with the amplifier's output node pulled to 19 mV and the up steering gate dropping 0.37 V. The pump as it stands carries about 1.5 times band 0's current within its mismatch row (3.24 % at ss with the 10 kΩ resistor) and not 2.4 times (7.18 %), which would lift the gain at ss and 500 MHz to about 0.05 in the model but leave ss at 600 MHz near 0.017.

The gain a cycle also spreads within band 0 by 3.5 times from ss at 400 MHz to ff at 400 MHz, and band 0 is kept at every rate at ff, so no band ratio can bring the widest bandwidth near 15 MHz while the narrowest stays above 0.05 a cycle. That needs a loop gain that tracks the corner within a band, for example a pump current that follows the line's K_D rather than the band.

## Third attempt: the loop filter's capacitance switched with the band

### Design tried

The pump was left as it is, and the loop filter's capacitance was made to follow the line's gain instead. lf gained band0, band1 and vdd ports, and its single MIM plate of 17.7 µm was split into three plates of 10.8, 11.8 and 5.4 µm. A static decode of the band puts all three on vctrl in band 0, the second and third in band 1, the third in band 2 and none in band 3, so band 3 keeps only the gates on vctrl and the switches' junctions. The ratios were taken from the model's loop gain on the fits of the CI run of commit eb0cec5, scaled band by band. Band 0 keeps the single plate's capacitance, because its bandwidth at ff and 500 MHz (38.1 MHz) is already near the 40 MHz row. Band 1 is bound at both ends. At ss and 500 MHz it is the kept band with a gain of 0.0345 a cycle, and at ff and 600 MHz it locks at mid trims near the bottom of the window with a gain of 0.149, which the widest bandwidth counts although band 0 is kept there. About 0.65 of band 0's capacitance puts both inside their rows by a few percent. Bands 2 and 3 are set lower (about 0.25 and 0.15), band 3 as low as the gates allow.

Each plate sits between vss and its own node and is switched onto vctrl by a transmission gate (6 µm devices for the two large plates, 2 µm for the small one), because vctrl spans 0.5 to 1.2 V. An idle plate floats and keeps the charge it had when its band was left. Calibration steps through the bands with the preset holding vctrl at vcal, so a plate that comes back is already at vcal. A first version held an idle plate's lower side at vctrl, so that no node floated, and it pulled vctrl down by up to 0.4 V when the plates came back (failure note on the loop filter plates sharing charge).

The model's fit reads vctrl's capacitance in every band from the same ac run, and the parameters hold one capacitance a band (a single value is still accepted). The engine, the loop gain and the kT/C term of the jitter estimate read the value of the band in use. The cp bench runs its start and preset runs in band 3 as well as in band 0, because band 3 holds the least charge. The top level, the model's start-up deck and the bias and cell testbenches pass the band to lf, and the window monitor's bench holds it in band 0.

### Figures

Filter alone at vctrl 0.85 V (schematic, scratch ac and operating-point runs of lf, commit cbf075f):

| Corner | Filter, bands 0 to 3 | Series resistance at 100 MHz, bands 0 to 2 | Leakage onto vctrl, 0.5 to 1.2 V |
|---|---|---|---|
| tt | 0.643, 0.386, 0.084, 0.016 pF | 310, 533, 1710 Ω | 5 pA at most |
| ss (105 °C) | 0.727, 0.437, 0.095, 0.018 pF | 737, 1270, 4112 Ω | 24 pA at most |
| ff | 0.563, 0.338, 0.073, 0.015 pF | 118, 202, 671 Ω | 6 pA at most |

The series resistance puts the plates' zero near 290 MHz at ss and above 770 MHz at tt and ff, against a widest loop bandwidth of 38.3 MHz. The pump's own idle leakage is 10 to 30 pA (cp bench). With the pump's preset high and the band stepped from 0 to 3 and back, and from 0 to 1 and back, vctrl moved by at most 31.8 mV and was within 1 % of its end value within 0.4 ns at every corner.

Model bench, kept band at each rate, gain a cycle and bandwidth (commit cbf075f):

| Corner | vctrl, bands 0 to 3 | 400 MHz | 500 MHz | 600 MHz | Widest | pole_ratio |
|---|---|---|---|---|---|---|
| tt | 0.739, 0.482, 0.180, 0.112 pF | band 0, 0.199, 19.76 MHz | band 0, 0.119, 12.90 MHz | band 1, 0.119, 16.33 MHz | 22.59 MHz (band 1 at 500 MHz) | 2.34 |
| ss | 0.826, 0.536, 0.194, 0.117 pF | band 0, 0.086, 6.74 MHz | band 1, 0.053, 5.28 MHz | band 3, 0.082, 10.44 MHz | 14.50 MHz (band 2 at 500 MHz) | 3.30 |
| ff | 0.656, 0.431, 0.165, 0.107 pF | band 0, 0.304, 33.87 MHz | band 0, 0.274, 37.91 MHz | band 0, 0.190, 29.06 MHz | 38.29 MHz (band 1 at 600 MHz) | 1.60 |

The gains are at mid trims, and ss at 600 MHz calibrates to trims 12. In the CI run of commit eb0cec5 (one plate) the same bench gave a widest of 19.98, 7.48 and 38.10 MHz and a pole ratio of 2.65, 6.40 and 1.60, with kept gains of 0.078 at tt and 600 MHz, 0.0345 at ss and 500 MHz and 0.0117 at ss and 600 MHz. Jitter, relock and false locks did not move (2.10, 1.25 and 2.87 ps, 144, 173 and 141 cycles, no false lock). The bench took 103, 108 and 121 CPU-s. The planted MIM fault on the new plates raised the widest bandwidth to 62.6, 43.4 and 90.1 MHz at tt, ss and ff (model bench on a copy of commit cbf075f with the patch applied).

cp bench, each corner run once on commit cbf075f (start and preset in band 0 and band 3, charge in band 0):

| Corner | Mismatch | start_step_mv, band 0 and 3 | Preset, band 0 and 3 | Charge error | CPU |
|---|---|---|---|---|---|
| tt | 0.63 % | 13.7, 25.6 mV | 67.4, 41.6 ns | 17.6 % | 50 s |
| ss | 1.20 % | 4.2, 54.8 mV | 94.8, 44.6 ns | 43.5 % | 47 s |
| ff | 0.48 % | 47.5, 36.2 mV | 48.8, 33.1 ns | 9.6 % | 63 s |

The CI run of commit eb0cec5 gave 9.2, 6.2 and 44.1 mV of start step in band 0 alone. In band 3 the preset's release steps vctrl by 6 to 19 mV against 1 to 3 mV in band 0.

Loop bench on transistors (commit cbf075f, against the CI run of commit eb0cec5 on one plate):

| Point | Band | locked | gain_per_cycle | bandwidth_mhz | static_error_ps | model_error_pct | CPU | One plate |
|---|---|---|---|---|---|---|---|---|
| ss 600 MHz | 3 | 0 | 0.057 (0.039 with the answer's share) | 6.20 | none | 4.3 | 389 s | not locked, fits 1.93 and 1.14 MHz apart |
| ss 500 MHz | 1 | 0 | none (fits 6.86 and 9.33 MHz) | none | 19.97 | none | 390 s | not locked, 0.053 (0.037 with the share) |
| tt 600 MHz | 1 | 1 | 0.093 | 10.23 | 0.98 | 2.7 | 330 s | locked, 0.065 |
| tt 500 MHz | 0 | 1 | 0.120 | 10.23 | 8.93 | 4.5 | 334 s | locked, 0.126, 10.99 MHz |
| ff 500 MHz | 0 | 1 | 0.403 (0.279 with the share) | 47.07 | 13.31 | 9.2 | 363 s | locked, 0.419, 48.1 MHz |
| ff 600 MHz | 0 | 1 | 0.296 (0.195 with the share) | 40.68 | 8.84 | 7.3 | 337 s | locked, 0.314, 44.0 MHz |
| ff 400 MHz | 0 | 0 | none (fits 50.63 and 41.58 MHz) | none | 11.86 | none | 384 s | locked, fits 51.62 and 44.31 MHz |
| tt 400 MHz | 0 | 0 | none (fits 20.85 and 26.58 MHz) | none | 18.96 | none | 282 s | not locked, fits 21.07 and 26.32 MHz |
| ss 400 MHz | 0 | 0 | none (fits 9.50 and 15.51 MHz) | none | 14.19 | none | 366 s | not locked, fits 9.43 and 15.42 MHz |

At ss and 600 MHz D − T came within 20 ps at cycle 53 and stayed there to the end of the run (+1.8 ps at cycle 98). The point is not counted as locked because the reference step at cycle 60 left only five held cycles ahead of it, against 16, and because the 92 cycles with the pump on are under five time constants of the gain times the answer's share (25.6 cycles). The bench plans the step and the run on 0.7 of the model's gain (0.079 from the running line), about twice the share-weighted gain on which the lock is judged. At ss and 500 MHz D − T was within 20 ps from cycle 50 to the step and from cycle 66 to the end, creeping down to +14.5 ps with up pulses about 12 ps longer than down pulses, but the two fits of the step's answer disagree by more than 20 %, so no gain is measured and the point is not counted. The answer arrived at 0.44 to 0.50 of g times the step there, next to the pump's 43.5 % charge error at ss and 1.1 V. The first version (commit 300f29e) gave the same gains within 0.01 at the same points. In band 0 the figures follow those of one plate within the fits' scatter, but at ff and 400 MHz the two fits now lie 21.8 % apart against the bench's 20 %, where they lay 16 % apart, so that point is no longer counted as locked.

In the bias bench, whose vctrl is held on the filter, bias_en moved vctrl by 58.5 to 62.6 mV in band 3 against 9.5 to 10.6 mV with one plate, because band 3 keeps only the gates' own capacitance. bias startup_ns was 34.97, 38.29 and 23.22 ns at tt, ss and ff (commit cbf075f) against 46.77, 40.54 and 22.41 ns in the CI run of commit eb0cec5, where band 3 set each figure. Band 3's rails now settle to a vctrl that has moved, so the two are not comparable. The preset that follows bias_en in the logic takes vctrl back to vcal.

The cell bench at tt gave a rail pole of 81.70 MHz against 82.57 and a supply sensitivity of 1.258 against 1.255 (commit 38dec68, with the filter on its own supply, failure note on the cell bench stepping the loop filter's supply), and every other figure of that bench unchanged. The window monitor's bench at tt, whose filter is held in band 0, gave the same figures as the CI run of commit eb0cec5 (117.06 mV inside the window, 26.54 ps railed, 3.20 µA). model/typical.json was regenerated with `make model-params` and now holds one capacitance a band, and the logic's bench on it gave the same three failing cases of 32 and no failed cold start. The ripple bench, which runs the top level, and the bias, cp, cell and window benches at the other corners than those named were not run.

### Why it is kept

- The model's narrowest kept gain rises from 0.0117 to 0.053 a cycle, over the 0.05 floor, and the widest bandwidth stays under 40 MHz (38.29 MHz).
- On transistors the gain at ss and 600 MHz rises to 0.057 a cycle (0.012 and 0.018 in the two fits on one plate, which disagreed), and D − T settles within 20 ps at ss at both 500 and 600 MHz, although neither point is counted as locked. tt at 600 MHz keeps its lock with 0.093 a cycle against 0.065. Band 0 is unchanged, with tt at 500 MHz at 10.2 MHz.
- The filter draws no current, the cp bench takes about 25 CPU-s more for its band 3 runs, the model and loop benches show no measurable cost, and a band change moves vctrl by tens of millivolts for under a nanosecond.

The margins are thin. The narrowest gain is 6 % over its floor and the widest bandwidth 4 % under its row, both in band 1. The start step at ss in band 3 is 54.8 mV against 60 mV. The pole ratio at ss falls from 6.40 to 3.30 under its row of 4, because band 2 at 500 MHz, which locks at mid trims but is not kept, became the widest at ss. The lock at ff and 400 MHz is lost to the fits' agreement test, in band 0, which the filter leaves nearly as it was. The nominal bandwidth at tt and 500 MHz is still under 12 MHz on transistors, and no band ratio can raise it without breaking the 40 MHz row at ff, since both are band 0.

An idle plate floats, and at ss and 105 °C its operating point lies at 0.10 to 0.27 V rather than near vcal, so a calibration that starts after a long lock in a higher band can still find vctrl pulled down in its first band 0 window (failure note on the loop filter plates sharing charge).

### Analysis

Switching the capacitance evens the gain between the bands at the same vctrl, but the widest bandwidth and the narrowest gain are both set inside one band by where it locks. Band 1 locks at 0.61 V at ff and 600 MHz and at 1.13 V at ss and 500 MHz, and the loop gain at the second point is 4.3 times smaller. A capacitance that grows at the bottom of the window, for example a MOS capacitor beside the plates, would narrow that spread within every band, which a switch by band cannot do. The transistor loop at ss still does not lock within its run, for two reasons that lie in the pump and the bench rather than in the filter: the pump's charge error at the top of the window at ss halves the answer to a large step and holds D − T 14 to 20 ps slow at 500 MHz, and the run's length and step are planned on the model's gain, which at ss and 600 MHz is about twice the share-weighted gain on which the lock is judged.
