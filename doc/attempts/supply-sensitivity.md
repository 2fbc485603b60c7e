# Supply sensitivity of the line

The normalised sensitivity (dD/D)/(dV/V) of the line must be at most 0.5 in magnitude. benches/cell.py steps vdd_line by 2 % with vctrl held on the loop filter, the line in band 1 and the reference at 400 MHz, at the vctrl where band 0 reaches 400 MHz. Before this work it read 1.09 at tt and 1.32 at ss, with D falling as vdd rises.

## Where the sensitivity comes from

The rails already hold the legs' gate voltages nearly constant. In the cell bench's step at tt, averaged over each reference cycle, vbn and vdd − vbp moved by less than 2 mV for a 36 mV step, in the old netlist and in the new one alike.

To separate the cells from the bias, linebias was replaced in a private copy of the cell bench's deck by behavioural sources that set the rails exactly, with the same 2 % step at tt and vctrl 0.771 V. These runs are a diagnosis only and are not a design.

| Rails | Sensitivity |
|---|---|
| vbn fixed, vdd − vbp fixed | −1.145 |
| vbn and vdd − vbp both fall by 0.064 of the supply step | −0.915 |
| vbn and vdd − vbp both fall by 0.3 of the supply step | +0.026 |

With its gate voltages held, the line is already over-compensated, because its cells draw more current at a higher supply (their legs at 0.3 µm and their 0.15 µm cores). The floor current's share of the supply is not the cause. To cancel the cells, linebias must lower both legs' gate drive by about 0.3 V for each volt of supply, which is about 11 mV, or roughly a 10 % current change in the replicas, for a 2 % step.

## Attempts

Each row is a schematic run of the cell bench's supply step. "Quick deck" is the cell bench's own testbench with only its AC and supply-step runs, at the vctrl where band 0 reaches 400 MHz (0.768 V at tt, 1.059 V at ss and 0.611 V at ff). Attempts 2 and 3 were made on the kept netlist.

| Attempt | Change | Run | Sensitivity | Quiet line and linebias supply current at vcal, tt |
|---|---|---|---|---|
| 1 | Floor current from an NMOS mirror (1:4) of (vdd − Vgs) over 265 µm of res_high_po_0p35, which follows the supply about 1.5 times as fast as the supply instead of about 3 times for vbp/32 kΩ | cell bench, tt | −1.150 (quick deck −1.053 against −1.070 for the old netlist) | 107.5 µA against 108.5 µA |
| 2 | Weak-inversion NMOS (4/1 µm) sinking from vbn with its gate on vbp, so vbn falls as vdd (and vbp) rises | quick deck, tt, ss, ff | −0.515 at tt, −1.285 at ss, +2.602 at ff | 108.7 µA |
| 3 | As attempt 2 with the NMOS at 16/1 µm | quick deck, tt | +5.851 (D 1879 to 2099 ps) | 108.9 µA |

The kept netlist (with the pole capacitors of line-bias-pole) gives:

| Corner | Sensitivity |
|---|---|
| tt | 1.255 (1.092 before) |
| ss | 1.366 (1.324 before) |
| ff | 0.785 (0.654 before), from the bench's supply-step data, because the bench stopped earlier on a ring check |

The pole capacitor Xcs alone moved the quick deck's figure at tt from −1.070 to −1.192, and its cause was not traced further.

## Analysis

Attempt 1 lowered the floor's supply share, as intended, and the figure did not move, which matches the behavioural runs. It also lowered the floor current by about 2 µA at tt, which put band 0 at 0.5 V at 3.72 ns with 104 ps of spread and raised the first cells' edge skew at 0.5 V from 11 to 20 ps, so it was dropped.

Attempt 2 works at one point only. Its current is exponential in vbp, and vbp moves by about 0.23 V across the control window and by the threshold difference between corners, so at ss the device barely conducts and at ff it overwhelms the NMOS replica. Attempt 3 shows how steep that is. Any fix of this kind needs a gate voltage that follows vdd and is independent of vctrl and of the corner.

A linear fix inside linebias, for example a resistor from vdd that subtracts from the replica current, needs a conductance of about 100 µA/V to take 10 % off the replicas for a 2 % step, and so about 100 µA of extra current at 1 V across the resistor. That is 0.18 mW in an IP already over its power budget.

The row is judged out of reach inside linebias without a new port or more power. The lever with the largest effect is the cell itself: the sensitivity with fixed gate voltages (−1.15) is a property of the section's legs and cores, and a cell whose current depends less on its supply (longer starving legs, or a lower share of the core devices in the delay) would need less or no correction from the bias. A supply-tracking reference from the bias block on a new port, which linebias could subtract from its vctrl path, is the other option.

## Supply ripple

The ripple bench (ripple.displacement_pp_ps, 30 mV at 25 MHz on every supply, vctrl held) follows from the same cause, and no change to linebias was tried for it on its own. With the kept netlist at tt and 400 MHz the bench stopped without a figure, because the displacement drifted by 54.7 ps over its window beside the tone (limit 5 ps). Its 25 MHz part was 211.3 ps peak-to-peak. The old netlist stopped the same way in the last full run (drift 49.5 ps, 25 MHz part 193.4 ps). In the window vbn carried 27.2 mV peak-to-peak against 21.3 mV before, and vctrl 9.4 mV against 10.3 mV.

The ripple bench now measures one ripple period from the operating point and fits the rails' transient beside the tone (see the note on the ripple bench over its CPU budget). With the netlists of this tree it gave 160.8 ps at tt and 400 MHz, 165.1 ps at ss and 400 MHz, 106.3 ps at ff and 600 MHz and 132.4 ps at ss and 600 MHz (schematic), against the 50 ps limit. The line was held within 8 ps of a settled D = T in each run. No circuit change for the row was made with it.

## On the rebuilt bias

The rebuilt linebias feeds vbp from the degenerated transconductor Xvp into the PMOS diode Xdp, and vbn from the half-scale control stage Xvi through Xpd and Xmp into the NMOS diode Xdn, with floor currents through Xrfn and Xrsup. The last sign-off run of this netlist gave a static sensitivity of 1.25 at tt, 1.63 at ss and 0.71 at ff, with D falling as vdd rises, and 108 to 168 ps of ripple displacement.

Every figure in this section is from the schematic, in runs on commit 7ae9add with the attempts' changes applied. Three kinds of run were used.

| Run | Contents |
|---|---|
| Cell bench | benches/cell.py as it stands, whole sequence, band 1 for the line runs and band 0 for the supply step at 400 MHz |
| Quick deck | a private copy of the cell bench with only its AC run, slow sweep and supply step, which gives the same supply_sensitivity (1.255 at tt on this tree against 1.25 in sign-off). A reference rate of 500 MHz puts the step at the ripple bench's operating point. |
| Ripple bench | benches/ripple.py at tt and 500 MHz, or a private copy that also fits the 25 MHz part of D (lin to t12) alone, with the same figures |

Power is the cell bench's power_mw (line and linebias at 500 MHz and vcal). Where that bench stopped, the quiet supply current of linebias alone in a DC run at vcal (icp held at vdd/2) is given instead.

### This tree as it stands

| Run | Corner and rate | Figure |
|---|---|---|
| Quick deck | tt, 400 MHz (vctrl 0.821 V) | supply_sensitivity 1.255, D 2509.4 to 2447.9 ps, pole_mhz 82.6 |
| Quick deck | tt, 500 MHz (vctrl 1.111 V) | 1.579, and 1.540 with vdd_buf stepped as well |
| Ripple bench, private copy | tt, 500 MHz | displacement_pp_ps 129.7, sensitivity_25mhz 1.958, 25 MHz part of D alone 110.7 ps peak-to-peak |
| DC, linebias alone | tt, vctrl 0.73 V | vbn 0.868 V and vdd − vbp 1.154 V, both rising by 0.096 and 0.113 V for each volt of supply |
| DC, linebias alone | vcal | quiet current 167.6 µA at tt, 145.7 µA at ss, 194.0 µA at ff |

The rails raise the legs' gate drive as the supply rises (slopes of +0.09 to +0.11 V/V at every corner), so the bias adds to the cells' own sensitivity. The floors account for most of this. Xrfn passes about 25 µA more into Xdn for each volt, and Xrsup draws about 59 µA more through Xdp, against node resistances of 3.0 mV/µA on vbn and 1.64 mV/µA on vbp.

In the ripple run at tt the rails follow the 25 MHz tone as they follow a static step. vbn moves by 3.05 mV peak and vdd − vbp by 3.29 mV peak, both in phase with the supply, and the held vctrl by 1.80 mV. The line itself gives about 85 % of the displacement, and the buffers ahead of lin the rest. The ripple bench holds band 0 at vctrl = 1.091 V for D = 2 ns, close to the quick deck's 500 MHz point, where the static figure is 1.58 rather than the 1.25 of the 400 MHz point. The two rows therefore differ mainly by their operating points.

### Attempts

Each attempt was an uncommitted change to the netlists in the worktree, restored before this record was committed.

| Attempt | Change |
|---|---|
| 1 | Supply-proportional currents out of both diodes' feeds. A resistor of about 23 kΩ from vdd into two stacked 1/1 µm NMOS diodes, mirrored 7:1 out of vbn, and a 2/1 µm PMOS diode into about 64 kΩ to ground, mirrored 17:1 into vbp. Xmp was scaled by 3.8 and Xvp, Xrvp and Xvpe by 9, so that both rails kept their voltage at vctrl = 0.73 V. |
| 2 | Every starving leg of the section and the end cells at 0.5 µm instead of 0.3 µm, with widths scaled by 5/3 for the same current, and Xdn, Xdp and Xcp of linebias scaled the same way |
| 3 | As attempt 2 for the PMOS legs, Xdp and Xcp only, with the NMOS legs and Xdn at 0.3 µm |

| Attempt | Corner | Run | supply_sensitivity | D across the step (ps) | pole_mhz (vbn) | Power | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | tt | cell bench | stopped at vctrl = 0.5 V | | | linebias 376.9 µA | 158 |
| 1 | tt | quick deck, lowest sweep point 0.72 V | 0.872 | 2394.9 to 2354.0 | 83.5 (130.9) | | 41 |
| 1 | ss | quick deck | stopped in the slow sweep | | | linebias 337.6 µA | 18 |
| 1 | ff | quick deck | stopped in the slow sweep | | | linebias 418.8 µA | 37 |
| 2 | tt | cell bench | 0.664 | 2472.4 to 2440.2 | 42.3 (42.5) | 0.885 mW | 225 |
| 2 | ss | cell bench | 1.490 | 2433.7 to 2362.9 | 35.3 (44.0) | 0.802 mW | 239 |
| 2 | ff | cell bench | 0.092 | 2528.3 to 2532.9 | 50.8 (54.3) | 0.991 mW | 253 |
| 3 | tt | cell bench | 0.845 | 2474.4 to 2433.3 | 42.3 (82.6) | 0.887 mW | 186 |
| 3 | tt | quick deck at 500 MHz | 1.412 | 1945.7 to 1892.0 | | | 33 |
| 3 | ss | cell bench | 1.539 | 2429.4 to 2356.5 | 35.3 (92.7) | 0.801 mW | 232 |
| 3 | ff | cell bench | 0.134 | 2622.6 to 2615.7 | 50.8 (75.5) | 0.987 mW | 221 |

| Attempt | Ripple bench, tt and 500 MHz | displacement_pp_ps | sensitivity_25mhz | CPU (s) |
|---|---|---|---|---|
| 1 | band 0, vctrl held at 0.858 V | 124.4 | 1.871 | 114 |
| 2 | band 0, vctrl held at 0.944 V | 134.2 | 2.016 | 132 |
| 3 | band 0, vctrl held at 0.967 V, private copy (25 MHz part of D alone 113.4 ps) | 131.6 | 1.966 | 111 |

The ripple bench was not run at ss or ff for any attempt.

In attempt 1 the DC run gave rail slopes of −0.176 (vbn) and −0.135 (vdd − vbp) V/V at 0.73 V and −0.089 to −0.118 (vbn) and −0.075 to −0.086 (vdd − vbp) V/V at vcal across the three corners. The cell bench stopped at tt because the line stopped switching at vctrl = 0.5 V (see the note on the supply subtraction starving the line). The quick decks at ss and ff stopped in the slow sweep, where band 0 lost its edges at 1.2 V (ss) and 0.5 V (ff). The held vctrl moved by 4.4 mV across the step instead of about 1 mV, because Xvp's gate, nine times wider, loads vctrl. The quiet linebias current at vcal rose by 209 µA at tt, or about 0.38 mW.

In attempt 2 the cell bench's other figures moved as well: edge_skew_ps 14.8, 25.0 and 31.3 and ring_match_pct 9.5, 6.1 and 14.5 at tt, ss and ff. At ff band 0 reached 400 MHz only at vctrl = 0.507 V, at the edge of the window. Attempt 3 gave edge_skew_ps 22.2, 27.0 and 37.9.

### Rails set by sources

To find what supply slope of the rails the row needs, linebias was replaced in the quick deck by two behavioural sources. vbn and vdd − vbp follow the DC sweep of the real linebias against vctrl at the corner's supply, plus kn and kp volts for each volt of supply change. This is a diagnosis and not a design. A negative slope lowers the legs' gate drive as the supply rises, and a positive sensitivity means D rises with the supply.

| kn, kp (V/V) | tt, 400 MHz (vctrl 0.831 V) | tt, 500 MHz (1.124 V) | ss, 400 MHz (1.140 V) | ff, 400 MHz (0.686 V) |
|---|---|---|---|---|
| 0, 0 | −0.874 | −1.299 | −1.377 | −0.540 |
| −0.3, 0 | +0.327 | −0.783 | −1.078 | not run |
| 0, −0.3 | +0.309 | −0.511 | −0.809 | not run |
| −0.15, −0.15 | +0.293 | not run | −0.951 | +1.443 |
| −0.3, −0.3 | +1.420 | not run | −0.506 | not run |

At ss band 0 does not reach 500 MHz (2.40 to 3.00 ns across its window). Each quick deck took 32 to 55 s of CPU.

### Analysis

With equal slopes on both rails, interpolation in the table gives the range of slope that meets the row at each corner. At tt it is −0.18 to −0.05 V/V, at ff −0.08 to 0.00 V/V, and at ss it is −0.30 V/V or lower. No single supply slope of the rails meets all three corners. The cause is where the 400 MHz point falls in the window. At ss band 0 reaches 400 MHz at vctrl = 1.14 V, near the top of the window, where the legs are barely starved, the cells behave like plain inverters and a change of gate drive moves D about a third as much as at tt. At ff the point sits at 0.69 V, where the legs are deeply starved and D responds to the gate drive about 1.7 times as strongly as at tt.

The sources have no output impedance, and the table overstates the real rails' leverage. With the real bias at +0.1 V/V the table predicts about 1.65 at tt, where the quick deck gives 1.255, and attempt 1 moved the figure less than the table predicts for its slopes. The ranges above are therefore indicative. Their ratio between corners is the robust result, and it is borne out by attempts 2 and 3, which moved ss far less than tt. A change confined to linebias is not expected to meet the row at every corner with band 0 at 400 MHz.

Attempt 1 confirms the direction of the lever at tt (1.255 to 0.872, with both rails' slopes moved by about −0.2 V/V) and shows its price. A supply-proportional current needs a standing current of about a volt times its slope, and to keep the rails' operating point the feeds must make it up. Scaling the vctrl stages for this multiplies the rails' vctrl gain, loads vctrl and starves the line at the bottom of the window, and it costs about 0.38 mW at tt against an active power already at its limit. Compensation that depends on neither vctrl nor the supply needs a reference current that linebias does not have.

Attempts 2 and 3 show that the cells' own sensitivity falls with longer legs, by about half at tt and by 5 to 9 % at ss against the sign-off's 1.63, and that about 70 % of the effect at tt comes from the PMOS legs. Each breaks line_pole, because the legs' gate capacitance grows with the square of the length at the same current. The pole grows only with the square root of the diodes' current, so restoring 72 MHz on vbp at ss (from 35.3 MHz) would need about four times its current. Neither attempt changed the ripple figure, because the ripple bench runs band 0 high in the window (0.94 to 0.97 V at tt and 500 MHz with the longer legs), where the legs' length matters little. In attempt 3 the static figure at 500 MHz moved only from 1.58 to 1.41.

The two rows are judged out of reach with this line and bias. Both need the line's supply sensitivity to vary less across the control window. The table suggests that the cells' own figure grows as vctrl rises (−0.54 at 0.69 V, −0.87 at 0.83 V, −1.30 to −1.38 near 1.13 V). That points to a band plan that keeps each row's point in the starved part of the window, together with a bias slope of about −0.1 V/V drawn from a reference current, rather than to further changes of linebias alone. The remaining ripple budget after the line is small, because the blocks ahead of lin give about 15 % of the 25 MHz displacement on their own.
