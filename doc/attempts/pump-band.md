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
