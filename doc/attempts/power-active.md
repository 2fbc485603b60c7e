# Active power

Active power must stay at or under 4 mW at tt and 500 MHz with one interpolator. The loop bench measures it on the whole transistor deck, one supply branch at a time. Its last run gave 4.07 mW: line 0.88, phase buffers 1.48, lane 0.40, PFD with pump and bias 0.67 and digital blocks (refbuf, div8, FLD, counter) 0.63 mW. linebias may need up to about 0.15 mW more for its poles, so the blocks outside the line must give up at least 0.3 mW.

## Where the power goes

Each block was run alone at tt and 500 MHz on its own supply, with the loads its bench gives it (schematic). The PFD, pump and bias ran with ref and fb in phase and vctrl held at 0.85 V. The FLD ran on its bench's testbench with D = T for ten cycles. refbuf ran into 20 fF on `lout`, with div8 on `rout` and 30 fF on clk8.

| Block | Before (mW) | After (mW) | Notes |
|---|---|---|---|
| obuf and obufi, twelve with one lane | 1.335 | 1.335 | buffers bench, 50 fF alone takes 0.97 |
| FLD | 0.437 | 0.298 | sampling-clock replica 0.149 and t13 buffer 0.113 of the 0.437 |
| refbuf | 0.117 | 0.117 | |
| div8 | 0.071 | 0.071 | |
| PFD | 0.261 | 0.261 | missing-edge guard 0.029 of it |
| cp | 0.324 | 0.324 | 0.227 with the switches idle |
| bias | 0.032 | 0.032 | |

The cp bench gives 0.613 mW for the PFD, pump and bias together, which agrees with the sum of the three rows, and the pfd bench gives 0.260 mW for the PFD alone at zero offset. The fld bench, run at tt and 500 MHz over its own sweep of D, gives 0.458 mW before and 0.323 mW after. Its sweep sets the flags at most points, so it reads higher than the run at D = T. In that bench only p3, p6, p9 and p11 switch, so the FLD's dummy inputs on the other phases (1.1 µW each) are not counted.

## Attempts

| Attempt | Change | Run and figure | Result |
|---|---|---|---|
| 1 | FLD: the obuf that makes the sampling clock and the obufi on t13 are built in fld.sp with their first stages as they are, and each driver scaled to its load (0.4 of obuf's driver into the twelve clock pins and a 2.2 µm MIM, 0.34 of obufi's driver into the flop and a 2.75 µm MIM). MOS gates on the inner nodes stand for the rest of the original drivers, so the first stages see the same load. | FLD alone at tt, 500 MHz: 0.437 to 0.298 mW. fld bench, tt, finer grid at 600 MHz: the early and late edges moved down by 0.006 T each, so the sampling clock came about 10 ps early. | The clock trim was too small. |
| 2 | As 1, with the sampling clock's MIM at 2.5 µm. | Finer grid at tt, 600 MHz: early edge between 0.9231 and 0.9261 (0.9231 to 0.9261 before), late edge between 1.0939 and 1.0969 (1.0909 to 1.0939 before). fld bench at ss: early set at D = 1.3 T and 600 MHz, where t13 aliases. | The t13 copy's fall was too slow at ss. |
| 3 | As 2, with the t13 copy's nmos driver at 0.55 µm (0.44 of obufi's) and its gate-only nmos cut to match. | fld bench at tt, ss and ff: see the table below. FLD alone at tt, 500 MHz: 0.298 mW. | Kept. Saves 0.139 mW. |
| 4 | bias: iamp from two mirror units in series, so the pump's amplifier runs on half its current. | cp bench at ff: PFD, pump and bias 0.707 to 0.663 mW, start step 46.3 to 37.9 mV, preset from a rail 46 to 115 ns, preset miss -2.3 to -6.0 mV. | Not kept. The logic gives preset three clk8 cycles on wake, and a preset 2.5 times slower would no longer bring vctrl to vcal within them. |
| 5 | obuf and obufi drivers at 0.75 of their widths. | buffers bench: 1.335 to 1.278 mW at tt, skew -1.0 to -9.8 ps at tt and -8.2 to -17.3 ps at ss. | Not kept. obufi's lighter node b made it 16 ps faster at ss. |

fld bench on the final netlist (400 and 600 MHz, schematic):

| Corner | wrong_flags | outside_errors | discard_errors | FLD power in the sweep at 400 / 600 MHz (mW) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.259 / 0.385 | 101.6 |
| ss | 0 | 0 | 0 | 0.238 / 0.354 | 86.0 |
| ff | 0 | 0 | 0 | 0.279 / 0.422 | 119.2 |

The same bench took 102.8 s of CPU at tt before the change.

## Analysis

The FLD change gives 0.14 mW of the 0.3 mW needed, so power_active is expected near 3.93 mW on the last loop run's other branches. This is an estimate from block runs, not a loop run.

Sampling the FLD on one `lin` edge in eight would save about 0.25 mW more, because the replica, the t13 buffer and the thirteen flops would all run at an eighth of the rate. It was not built. A gate on the replica's enable may only rise while `lin` is low, so it needs a divider and a latch clocked from `lin` itself, and every extra input on `lin` makes it slower than the taps and moves tap 1's spacing. A divider clocked from a phase does not meet the `lin` low half over the bench's range of D (0.58 T to 1.42 T) at ss and 600 MHz. The fld bench would also need eight `lin` edges for each point, which makes it about four times as long as it is now.

The pump's 3·icp flows from the source through the dump node to the sink whenever the loop runs, because the mirrors must stay biased between pulses, so it cannot be saved without the cold start that the steering replaced. The amplifier's current was halved in attempt 4 and slowed preset too much. The phase buffers' first stages take 15.3 µW in obuf and 20.8 µW in obufi (buffers testbench at tt, supplies split), 0.22 mW for the twelve, and nearly all of it charges the drivers' gates. Attempt 5 shows that a smaller driver moves obufi at ss far more than at tt, so this saving needs the skew balanced again with it. The lane's summing node carries a 90 fF MIM, about 0.15 mW at 500 MHz by its charge alone, which was sized for the interpolator's linearity at ff and was not changed.

## With the diode-rail line bias

The diode rails of the line bias (Replica-feedback line bias, attempt 10) draw about 250 µA in linebias alone where the loop locks at tt and 500 MHz (band 0, vctrl 1.08 V), and the loop bench read 4.125 mW on that branch. The rails' current at the lock point is set by the legs' current density and the rails' poles, so the saving was sought in blocks that switch at the reference rate without need.

### Changes kept

| Block | Change | Why it saves |
|---|---|---|
| FLD | The four flag flops are pairs of set-only latches, the first open while sclk is low and the second while sclk is high | a flag moves on the same sclk edge as before, and nothing in it switches while it holds |
| FLD | The valid chain (three flops) runs on sclk gated by the inverse of valid | its clock stops on the third lin edge after fld_en |
| FLD | The sampling clock's driver is 0.24 of obuf's instead of 0.4, with the rest of the driver kept as gate load on ra and the MIM on sclk cut from 2.5 to 1.4 µm | sclk now carries six sample clock pins instead of thirteen, so less charge gives the same delay |
| FLD | The dummy inputs on the phases are MOS gate capacitors (nfet 0.42 µm, pfet 0.54 µm) with the input charge of an inverter (1.11 fF against 1.08 fF for the flop's D pin) | no dummy output switches |
| div8 | The release synchroniser's two flops run on ref gated by the inverse of run | their clock stops once run is high |
| line | The PFD input dummies on t1 to t11 are MOS gate capacitors (nfet 0.55 µm, pfet 0.84 µm) with the input charge of the inverters they replace (1.61 fF) | no dummy output switches on the taps' slow edges |

The sampling clock's delay from lin was held to the old FLD's by the MIM. In a testbench of the FLD alone (all twelve phases and t13 from sources with D = T, lin at 500 MHz, 100 Ω source impedance, schematic) the rise of sclk came 284.2, 396.1 and 220.8 ps after lin at tt, ss and ff before the change and 283.4, 398.2 and 217.9 ps with the latches and the 2.75 µm MIM of the intermediate step. With the smaller driver and the 1.4 µm MIM it came 283.5, 395.7 and 216.7 ps after lin.

### Block figures

Each figure is a schematic simulation at 500 MHz unless marked.

| Block and run | Corner | Before | After |
|---|---|---|---|
| FLD alone, testbench above | tt | 313.0 µW | 242.8 µW with latches, gated valid chain and gate-capacitor dummies, then 220.6 µW with the smaller sampling-clock driver |
| FLD alone, testbench above | ss | 286.2 µW | 222.5 µW, then 200.1 µW |
| FLD alone, testbench above | ff | 332.6 µW | 254.6 µW, then 234.6 µW |
| div8 alone, ref from 100 Ω, 30 fF on clk8, en toggled | tt | 70.4 µW | 53.5 µW |
| div8 alone | ss | 62.9 µW | 47.8 µW |
| div8 alone | ff | 78.5 µW | 59.7 µW |
| cell bench, line and linebias power | tt, ss, ff | 0.919, 0.820, 1.014 mW (attempt 10's runs) | 0.902, 0.802, 0.995 mW |

The clk8 edges of div8 moved by less than 0.5 ps at every corner, and run rises on the second ref edge after en as before.

### Block benches on the final netlists

| Bench and row | Limit | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|---|
| fld: wrong_flags, outside_errors, discard_errors | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| fld: power in the sweep at 400 / 600 MHz | | 0.209 / 0.310 mW | 0.192 / 0.284 mW | 0.225 / 0.338 mW | 0.259 / 0.385 mW at tt |
| cell: line_pole | 72 MHz | 83.3 MHz | 73.7 MHz | 75.6 MHz | 83.3, 73.7, 75.6 MHz |
| cell: edge_skew | 2 ps | 15.0 ps | 28.9 ps | 34.2 ps | 15.3, 28.9, 34.5 ps |
| cell: ring_match | 3 % | 9.80 % | 5.03 % | 18.7 % | 9.68, 4.91, 18.6 % |
| cell: ring_spread | 0.4 % | 1.51 % | 0.71 % | 2.92 % | 1.40, 0.59, 2.84 % |
| cell: ring_top | 1200 MHz | 1617 MHz | 1212 MHz | 2184 MHz | 1618, 1212, 2185 MHz |
| cell: gain_ends | 0.333 | 0.540 | 0.548 | 0.597 | 0.539, 0.548, 0.597 |
| cell: trim step, monotonic | | 0.77 %, yes | 0.63 %, yes | 0.91 %, yes | 0.77, 0.63, 0.91 %, yes |
| cell: supply_sensitivity | 0.5 | 1.27 | 1.65 | 0.73 | 1.26, 1.65, 0.73 |
| bands: lock_low | 400 MHz | 271.8 MHz | 235.5 MHz | 332.6 MHz | 271.7, 235.4, 332.5 MHz |
| bands: lock_high | 600 MHz | 805.8 MHz | 603.8 MHz | 1087.3 MHz | 807.1, 604.2, 1087.6 MHz |
| bands: band_overlap | 10 % | 29.0 % | 19.2 % | 37.5 % | 27.5, 19.3, 35.9 % |
| bias: bias_startup | 66.7 ns | 72.0 ns | 82.5 ns | 62.2 ns | 72.0, 82.5, 62.2 ns |
| standby: power_standby | 30 µW | 0.069 µW | | | 0.067 µW |

The "before" figures of the cell and bands benches are attempt 10's runs, and those of the bias bench come from the same bench on an unchanged copy of the netlists before this work. The bias bench misses bias_startup at tt and ss there as well, with the same figures to the picosecond, and its slowest trace is the pump's vcp node in both. The fld bench at ss and ff for the final FLD ran on a copy of the tree whose fld.sp differs from the committed one only in a comment.

CPU time of the block benches: fld 76.0, 75.3 and 74.3 s (intermediate step) and 73.2, 72.4 and 59.1 s (final) at tt, ss and ff, cell 213.7, 265.9 and 270.2 s, bands 159.3, 176.7 and 275.2 s, bias 31.0, 24.3 and 36.5 s, standby 103.7 s. The FLD-alone testbench took 49 to 89 s a run and the div8 testbench 50 to 70 s.

### Tried and dropped

| Change | Run and figure | Result |
|---|---|---|
| FLD flags as single latches open while sclk is low | fld bench at tt, ss and ff stopped, a flag mid-rail three quarters of a period after a lin edge | Dropped for the latch pairs (failure note on the flag latches). |
| bias: vcal from a half-width mirror into sixteen resistor units | bias bench at tt: vcal 0.875 V against 0.8495 V, loop supply 2.7 µA lower | Dropped (failure note on the half-width vcal mirror). |
| linebias: reference branch at a third of its first size (mirror ratio 3.6) | not built | The quarter-size stage bent the vbn curve (failure note on the narrow reference), and the branch gives about 9 µA at the lock point. |

### Loop at tt and 500 MHz

`python3 benches/loop.py --corner tt --fref-mhz 500` (schematic) ran three times. The final netlists took 1182.7 CPU-s, an unchanged copy of the netlists before this work 1181.7 CPU-s, and an intermediate run on every change but the smaller sampling-clock driver 1199.6 CPU-s. In each the model put the lock at 1.08 V in band 0.

| Figure | Limit | Final | Before | Intermediate |
|---|---|---|---|---|
| power_mw | 4 mW | 4.011 mW | 4.145 mW | 4.035 mW |
| vdd_line | | 1.055 mW | 1.075 mW | 1.055 mW |
| vdd_buf | | 1.480 mW | 1.480 mW | 1.480 mW |
| vdd_lane | | 0.404 mW | 0.404 mW | 0.404 mW |
| vdd_loop | | 0.695 mW | 0.696 mW | 0.695 mW |
| vdd_dig | | 0.376 mW | 0.490 mW | 0.400 mW |
| locked | 1 | 1 | 1 | 0 |
| static_error_ps | 40 ps | 9.79 ps | 7.86 ps | 9.80 ps |
| open_error_ps | 20 ps | 1.99 ps | 2.20 ps | 2.00 ps |
| gain_per_cycle | 0.05 | 0.114 | 0.125 | no figure |
| bandwidth_mhz | 12 to 18 MHz | 9.68 MHz | 10.60 MHz | no figure |
| model_error_pct | 20 % | 7.68 % | 7.57 % | no figure |

The changes save 0.134 mW, 0.114 mW of it on the digital supply and 0.020 mW on the line's. The netlists before this work read 4.145 mW in this bench, 0.020 mW more than attempt 10's 4.125 mW, nearly all of it in vdd_loop (0.696 against 0.677 mW), where the pump is now switched with the band. In the intermediate run neither one-pole fit of the step response pinned the gain (standard errors above 20 %), so locked, gain_per_cycle, bandwidth_mhz and model_error_pct had no figure there, while the transistors held D − T between +10.04 and +10.20 ps from cycle 44 to cycle 58. The bandwidth is under its 12 MHz before and after the changes, and the final run's gain has a standard error of 0.022, close to the fit's 20 % limit.

### Analysis

The FLD now spends its clock power on the six sample flops and the two replicas alone, and div8 on its Johnson counter alone. Together with the dummies, the changes save 0.134 mW in the loop bench at tt and 500 MHz. That is less than the 0.15 mW sought, and power_active stays 11 µW over its 4 mW.

What remains of the rebuilt bias's cost sits at the lock point. A DC sweep of linebias with the line as its load (tt, icp into 0.7 V, schematic) gives 250 µA at 1.08 V: 26 µA in the reference branch, 72 µA into the vbn diode, 122 µA into the vbp diode and 31 µA in the pump copy. The diodes' share is fixed by the legs' current density at lock and the rails' poles, and the pump's 3·icp follows the pump copy. The loop locks so high because 500 MHz at tt falls nearly midway between bands 0 and 1 at vcal. From the bands bench's delays at tt, the rings at vcal would count about 107 in band 0 and 151 in band 1 against the target of 128, so the nearest count picks band 0 by two counts. In band 1 the line meets 500 MHz near 0.64 V, where linebias draws about 102 µA and icp is about 16 µA. The pump carries 7·icp in band 1 against 3·icp in band 0, so linebias and the pump together would draw about 130 µA (0.23 mW) less, before any change in the line's own power. The band choice belongs to the calibration and the band plan, which this work did not change.

Smaller savings that were not taken: the t13 copy's driver and MIM could be scaled like the sampling clock's (about 6 µW, its nmos is already near the minimum width), and refbuf's rout driver could be halved (about 6 µW). The reference branch of linebias at a third of its first size would save about 16 µW at lock, at the risk shown by the quarter-size stage.
