# Band 3 pump losing its charge below the window at ss

The loop bench at ss and 600 MHz keeps band 3, where the model refitted to the running line gives a gain of 0.072 a cycle with the band-switched pump. To start 8 % of T slow it presets vctrl to 0.455 V, below the control window, because band 3's line moves little with vctrl. On transistors the loop then hardly moved: after cp_en vctrl rose by 19 mV in the first cycle and then by about 0.4 to 1 mV a cycle, with up pulses of 500 ps against down pulses of 333 to 367 ps, and D − T stayed near +112 to +117 ps for 85 cycles. The step fit was refused (response under 1 ps), so the bench gave no gain or bandwidth, locked = 0 and a static error of +116 ps.

The static currents are right there. At ss the cp bench's sweep extended down to 0.35 V gives 229 µA up and 227 µA down at 0.45 V in band 3, with the idle switch nodes 36 mV above vctrl. The charge deck at vctrl 0.46 V, however, gives 0.079 fC a cycle for each picosecond that up leads down in band 3, against the 0.229 fC that its current would carry, while band 0 gives 0.026 against 0.0285 fC. At vctrl 1.1 V band 3 keeps 0.60 of its expected 0.64 fC/ps. During the pulses at 0.46 V the sink switch nodes fall to 0.32 to 0.34 V, where only the nmos halves of the steering gates conduct.

Cause: while up leads down, down's idle current still leaves the amplifier's output node, which can supply only a few microamperes, so that node falls by about I·Δt over its capacitance (22 mV over a cycle with a 40 ps lead in band 3 at 0.46 V, against the 15 mV that 229 µA over 40 ps on about 0.6 pF gives). The idle sink nodes follow it down, and when down switches to vctrl they take that charge back from vctrl. The droop grows with the band's current and the charge taken with the slices' node capacitance, so the loss grows about as the square of the band's current: the charge deck at 0.46 V and ss keeps 0.80 of the expected 0.067 fC/ps in band 1, 0.61 of 0.143 fC/ps in band 2 and 0.34 of 0.229 fC/ps in band 3. Doubling the slices' gating gates (NAND nmos and NOR pmos) changed band 3 from 0.079 to 0.075 fC/ps, so the slices' 130 to 320 ps lag behind band 0's lines is not the cause.

Three trials on copies of the pump, run in the same charge deck in band 3 at 0.46 V and ss, back this. With the amplifier's four output mirrors at 16 units instead of 2 the slope rose to 0.139 fC/ps (offset -2.2 fC a cycle with equal pulses), with the output capacitor at four times its area to 0.139 fC/ps (offset +6.5 fC), and with both to 0.182 fC/ps, 0.80 of the expected figure (offset -0.4 fC).

A capacitor behind a switch only helps if the switch is wide: three capacitor units behind 4 and 8 µm gates added little at tt and ff, while the same units behind 24 and 48 µm gates did. More output units alone helped less than more capacitor, and a capacitor share without output units left an offset of +3 to +4 fC a cycle with equal pulses in band 3.

Fix: the amplifier's output stage has a share in each band slice, switched with the slice as its pump units are. Each share has its own output units on the four output mirrors (3 in the band0 and band3 shares, 8 in the band1 share, against the 2 of band 0) with their gates switched between the amplifier's mirror nodes and the rail, and its own units of the output capacitor (3, 8 and 3 units of the band-0 capacitor) behind a transmission gate of 8 and 16 µm a unit, with the plate held at vss when the share is idle. Band 3 then has 16 output units a mirror and 15 capacitor units, about as much capacitor a unit of pump current as band 0. The band3 share is enabled by a NAND of band0 and band1.

Results, schematic, charge deck of the cp bench at 500 MHz with vctrl held at 0.5 V, slope of the charge a cycle between up leading and down leading by 40 ps, against the static current at 0.5 V of the same corner's cp bench run:

| Corner | Band 1 | Band 2 | Band 3 |
|---|---|---|---|
| tt | 0.95 | 0.95 | 0.95 |
| ss | 0.96 | 1.09 | 1.05 |
| ff | 0.94 | 0.86 | 0.87 |

Band 0 has no share and is unchanged (0.91 at ss and 0.46 V before). In the cp bench at tt the amplifier's idle offset in band 3 is -10.3 mV against -41.7 mV, the error of band 3's charge at vctrl 1.1 V 20.1 % against 34.8 % (it now errs on the down side, -33.7 fC against -28.1 fC with down leading), and the pump supply when idle in band 3 639.7 µA against 575.5 µA. Band 0 keeps its power (0.625 mW at tt), its start step (-8.44 mV against -8.51 mV) and its mismatch (0.63 %). The off switches and output units add junction capacitance on dump in band 0, so the preset at tt settles in 106.0 ns against 92.4 ns. At ss the start step in band 3 rose from 9.16 mV (earlier line bias) to 35.6 mV. The likely cause is the larger output capacitor still settling when cp_en rises in the bench's start run, which was not checked. At ff the largest start step is band 0's, -47.65 mV against -43.09 mV in the last run before this change (on the earlier line bias). Both stay under the start row's 60 mV, but the margin at ff is small.

| Corner | mismatch_pct | start_step_mv | power_mw | preset_miss_mv |
|---|---|---|---|---|
| tt | 0.634 | 8.44 | 0.625 | -4.85 |
| ss | 1.48 | 35.6 | 0.543 | +27.4 |
| ff | 0.625 | 47.6 | 0.720 | -2.71 |

The cp bench figures above are from one run at each corner on this branch. The ss and ff runs before this change were made on the earlier line bias, so only tt has a direct comparison.

The shares add devices to every deck that holds the pump. The cp bench took 554 CPU-s at tt, 477 at ss and 779 at ff (static run 209, 126 and 397 s), against 361 at tt with the same static fix and without the shares, with other runs sharing the machine. The model bench at tt, whose start-up and ac deck holds the pump in band 2 (band0 low, band1 high), now finds 0.676 pF on the whole of vctrl against 0.690 pF and a preset from 0 V of 43.1 ns against 38.6 ns. Its kept bands give a gain a cycle of 0.217, 0.130 and 0.198 at 400, 500 and 600 MHz against 0.213, 0.128 and 0.194, and bandwidths of 22.29, 14.53 and 31.36 MHz against 21.70, 14.15 and 30.65 MHz. The loop bench at ss and 600 MHz was not rerun with this pump.
