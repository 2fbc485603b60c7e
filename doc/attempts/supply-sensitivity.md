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
