# Counter clock gate left open in standby

The ring counter's first stage is a TSPC divider behind a clock gate. With the gate open and ringclk resting high, gclk stays high, the first stage's nodes tx and ty are driven by nothing, and the keeper holds x0b only weakly. At tt they leak to mid-rail within about 20 µs (x0b 0.33 V, tx 0.26 V, ty 0.81 V), where the keeper and the TSPC stack conduct from rail to rail and draw about 35.5 µA from vdd_dig.

The logic left the gate open on two paths. Its reference-loss branch in calibration dropped ring and cnt_en on the same clk8 edge, so the last falling ringclk edge still found cnt_en high, and cnt_rst was high only in the cycle before a window. A sleep in Bias or Preset before the next calibration then entered standby with the gate open. cnt_rst also came out of reset low, so a sleep before the first calibration kept the counter's power-up state, in which the gate can be open.

The standby bench did not see it. Its whole-IP deck had put the gate flop at its metastable point in the operating point (63.7 µW), and a 2 ns pulse of cnt_rst at the start was added on the view that a chip's flop resolves on its own. That pulse closed the gate, and the bench averaged over 32 ns, far shorter than the leak. A flop that resolves open still leaves the first stage dynamic.

The logic now holds cnt_rst high whenever no count window is open: from reset, between counts and in standby. The standby bench takes the counter's pins from an Icarus run of the RTL (tb/standby_tb.sv), and its row power_standby_count_cut takes a counter through a count that a reference loss cuts, with an odd count and the gate open at the cut, and holds it in standby for 20 µs. The logic bench's case counter_held_clear checks cnt_rst through a sleep from reset and through a sleep after such a cut.

| Logic | power_standby | power_standby_count_cut |
|---|---|---|
| cnt_rst high only before each window | 0.1436 µW | 64.86 µW |
| cnt_rst high outside count windows | 0.0716 µW | 0.0794 µW |

Both rows are from the standby bench run alone at tt through `signoff sim` (schematic), the second on commit 8a77630. The bench now reads each supply's power from a charge meter that the simulator integrates, because a sum over the written points of the current left a residue of the reference's displacement spikes on vdd_dig (about 90 µA for 40 ps at each edge) of −36 to +14 nA a cycle, larger than that supply's leakage of about 9 nA.
