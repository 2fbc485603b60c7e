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
