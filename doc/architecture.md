# PROPEL architecture

PROPEL is a twelve-phase delay-locked loop for a SerDes receiver in SKY130, built on the 1.8 V devices (nfet_01v8, pfet_01v8). The reference (400 to 600 MHz, 500 MHz nominal) runs through a line of twelve current-starved inverters whose total delay the loop holds at one period T. The twelve taps are buffered into phases T/12 apart, and each of up to four lanes places its sampling clock between two adjacent phases with its own 3-bit interpolator, in steps of T/96 (20.8 ps at 500 MHz).

The line is built as four sections of three cells. In calibration each section closes on itself as a three-stage ring, which runs at exactly 2/T when the section's delay is T/4. One shared 9-bit counter counts each ring for 64 reference cycles against a target of 128, and the logic picks the coarse band and equalises the sections' trims from those counts. Between bursts the IP sleeps with its codes kept and relocks on wake.

## Block diagram

```
ref ─ refbuf ─┬─ cell0 ─ lin ─┬─ sec0 ─ sec1 ─ sec2 ─ sec3 ─ t12 ─ cell13 ─ t13
              │               │   taps t1..t13, odd taps inverted        │
              │               │     └─ obuf, obufi ×12 ─ p0..p11 (50 fF) ─ interp ×4 ─ lane clocks
              │               │                      └─ fld ─ logic       │
              │               │   rout0..3 ─ ringclk ─ counter ─ logic    │
              │               └──────────────── pfd ──────────────────────┘
              │                                  │ up, dn
              │        linebias ─ icp ─ cp (unity-gain amplifier) ─ vctrl ─ lf, vwin ─ logic
              │          │  └─ vbn, vbp ─ cell0, sections, cell13     │
              │          └──────────────────────────────────────────── vctrl
              │        bias (res_high_po) ─ amplifier current, vcal, start-up
              └─ div8 ─ clk8 ─ logic (sequencer, calibration, lock detection, recovery, standby, registers)
```

## Conventions

cell0 is a replica of the line's cells, so `lin` and every tap carry the same starved edge, and cell13 is a dummy that gives t12 the load of every other tap. The rising edge of `lin` is time zero. The edge that follows it reaches tap k at t_k, falling on odd taps and rising on even ones. Phase p_k is the rising output of its buffer, with an inverting buffer on odd taps and p0 taken from t12, so every phase is timed from one edge of the reference and its duty cycle does not enter.

| Figure | Definition |
|---|---|
| line delay D | t_12 − t_0, between 50 % crossings at the line's own nodes |
| spacing error of tap k | (t_k − t_(k−1)) − D/12, for k = 1 to 12 |
| static phase error | mean of D − T over the hold window |
| phase step response | D − T, cycle by cycle, after the loop is released from a preset control voltage |

## Blocks

Each block is one SPICE subcircuit in its own file under spice/. The line (cell0, four sections, cell13 and linebias) and the top level are files of their own that instantiate the blocks and are included by the decks, so signoff lists only the blocks below.

| Block | Ports | Function and first-cut budget |
|---|---|---|
| refbuf | in stop en rout lout vdd vss | A static gate at the input, closed by `stop`, ahead of everything else, so nothing toggles in standby. `rout` feeds div8. `lout` is `rout` gated by `en` through a flop on the falling edge, so the line starts and stops without a runt pulse. |
| endcell | in out hold band0 band1 vbn vbp vdd vss | One line cell at mid trim, for cell0 and cell13. Its sizes come from the same parameters as the section's cells. `hold` opens its input switch and holds its input low (cell13 while section 3 rings, tied low on cell0). |
| section | in t1 t2 t3 ring hold rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd vss | Three cells. Each cell's NMOS and PMOS starving devices are split into a leg driven from vbn and vbp, band legs (two bits, four bands) and binary-weighted trim legs (four bits, whose step and range fall as the band rises, because the trim legs add a fixed current while the band legs widen: 2.15 % a step in band 0 and 0.77 % in band 1 at vcal at tt, and less in bands 2 and 3). Band and trim legs are width fractions of the driven leg, so their effect in percent holds as vctrl moves. `ring` switches cell 1's input from `in` to t3, and cells 2 and 3 see an always-on copy of that switch, so every cell has the same input load. `rout` is t3 gated by `ring`. `hold` is the previous section's `ring`: it opens cell 1's switch from `in` and holds cell 1's input low, so a ringing section's t3 drives one cell input, as it does in the line. The estimated wire capacitance of every tap stays in the schematic until the drawn section replaces it in the benches. |
| linebias | vctrl en vbn vbp icp vdd vss | Turns vctrl into the starving gate voltages with each rail fed straight into its own diode, so neither rail's pole stands behind the other's. A degenerated transconductor (42/0.15 µm over 2.4 kΩ) drives the PMOS diode on vbp, and a half-scale copy of it feeds a light PMOS reference whose copy drives the NMOS diode on vbn. The diodes keep the legs' current density, so each carries a fixed multiple of the legs' current, chosen so that the weaker rail's pole holds 72 MHz at vcal at every corner. Floor currents come from 40 kΩ into vbn and 15 kΩ from vbp. `icp` is a fixed copy on vbp, so the pump tracks the line. With `en` low every branch is opened and vbn is driven to vdd and vbp to vss, so every cell is a plain inverter and the quiet line rests at the rails. |
| pfd | ref fb clk en guard up upb dn dnb reflost vdd vss | Tri-state PFD of kit flip-flops with a matched delay in its reset path (reset pulse 0.15 to 0.5 ns at every corner). `ref` is `lin` and `fb` is t12. Held reset while `en` is low, it discards the first `lin` edge after `en` rises (see Start). A missing-edge guard watches `clk` (refbuf's `rout`) with two RC timers, one for a clock stuck low and one for a clock stuck high, and raises `reflost` about 1.5T after the last edge. Its flop is reset by `guard` (bias_en), so it works during calibration as well as in lock. `reflost` holds the pump off without the logic, because the logic's clock stops with the reference, and stays set until bias_en falls. |
| cp | up upb dn dnb en reflost preset vcal icp iamp vctrl vdd vss | Current-steering charge pump of wide-swing cascode mirrors, three times icp, whose unity-gain amplifier holds the idle switch nodes at vctrl. Up and down currents match within 4 % across the control window (0.5 to 1.2 V, confirmed by its bench at every corner with icp from linebias). The mirrors and the amplifier run whenever bias_en is high. With `en` low, or `reflost` or `preset` high, both currents are steered into the amplifier's output node and none reaches vctrl, which floats on the MIM, so a start from `en` finds the mirrors already biased. `preset` drives vctrl to vcal. |
| lf | vctrl band0 band1 vdd vss | Three sky130_fd_pr__cap_mim_m3_1 plates of 10.8, 11.8 and 5.4 µm (about 0.24, 0.29 and 0.06 pF at tt), each between vss and its own node and switched onto vctrl by a transmission gate. A decode of the band puts all three on in band 0, the second and third in band 1, the third in band 2 and none in band 3. With the gates and switches on vctrl the loop sees about 0.74, 0.48, 0.18 and 0.11 pF in bands 0 to 3 at tt, so the loop gain a cycle follows the line's gain, which falls with the band. An idle plate floats and keeps the charge it had when its band was left, at vcal while the preset runs in calibration, so a band change moves vctrl by at most about 32 mV. The loop is first order, so there is no resistor. |
| bias | en iamp vcal vdd vss | Self-biased mirror with a sky130_fd_pr__res_high_po resistor and a start-up circuit. It biases the pump's amplifier and gives vcal, the centre of the control window. Every current is zero with `en` low. |
| obuf, obufi | in en out vdd vss | Non-inverting and inverting phase buffers with one first-stage design, delays equal within 2 ps at every corner. Each drives 50 fF. |
| fld | lin p0 ... p11 t13 en rst fl_fast fl_slow early late vdd vss | Kit flip-flops and latches clocked by `lin` through an obuf replica, so the buffer delay cancels. Each flag is a pair of set-only latches, open on opposite phases of the sampling clock, so it changes on the sampling edge as a flop would, at less clock power, and the valid chain's clock stops once valid is high. Phases that the FLD does not sample carry a gate capacitor of a flop input's charge. The replica on `lin` and the obufi on t13 are copies inside fld.sp with the first stage of obuf and obufi and drivers scaled to their flop loads, so `lin` and t13 carry the load of every other tap at less power. p3, p6 and p9 give the window 2T/3 < D < 4T/3, and outside it fl_fast or fl_slow. Late is p11 still low, and early is t13 (through obufi) already high, so the lock window is 12T/13 < D < 12T/11. It discards the first two `lin` edges after `en`, and its outputs hold until `rst`. |
| vwin | vctrl en low high vdd vss | Window monitor on vctrl. `high` is set while vctrl stands above the control window and `low` while it stands below it, with thresholds between the window's ends and the pump's compliance limits, so a lock inside the window never sets a flag and a railed vctrl always does. It loads vctrl with gates only and draws no current while `en` (bias_en) is low. |
| counter | clk en rst q0 ... q8 ovf vdd vss | Asynchronous 9-bit counter of custom transistors with a TSPC first stage. It counts `ringclk` while `en` is high, and `ovf` sets and stays set above 511. It counts without a miss up to 1.6 GHz at the slow corner. Its first stage floats when the gate is left open with `clk` resting high, so the logic holds `rst` high outside count windows. |
| div8 | ref en clk8 vdd vss | Divide-by-eight of kit flip-flops, fed from refbuf's `rout`. It is held in reset while `en` is low, and `en` is released through two flip-flops clocked by `ref`, so a cut reference pulse at wake never reaches the divider. Their clock is gated off once the divider runs. |
| interp | p0 ... p11 sele0 sele1 sele2 selo0 selo1 selo2 w0 ... w7 en out vdd vss | One lane. A binary even select (p0, p2 ... p10) and odd select (p1, p3 ... p11) feed a two-tap interpolator of eight unit tri-state inverters. Eight thermometer weight lines steer the units, a high line to the odd tap, so the odd weight runs from 0 to 8 and either tap can be idle at the ends of a step. A select changes only while its tap has zero weight, so a step never glitches. An output buffer drives 50 fF. |

## Tap loads

Every line node carries the same load, so the spacing is set by the cells alone. Each of `lin` and t1 to t12 drives one cell input through its switch, one switch that is open, one phase-buffer input (obuf or obufi on the taps, the FLD's obuf replica on `lin`) and one input the size of the PFD's (the PFD itself on `lin` and t12, a gate capacitor of the same charge on the other taps). Each phase p0 to p11 drives 50 fF, the FLD's input on that phase (a dummy where the FLD does not sample it) and every lane's interpolator.

## Logic

The logic is SystemVerilog under rtl/, clocked by clk8 (at most 75 MHz) and reset by rst_n. Its inputs are the counter (q, ovf), the FLD (fl_fast, fl_slow, early, late), reflost, the window flags (vlow, vhigh), the sleep pin and a register bus (addr, wdata, we, rdata). Its outputs are band, four trims, ring selects, cnt_en and cnt_rst, fld_en and fld_rst, line_en, pfd_en, cp_en, preset, bias_en, obuf_en, stop, four lane codes (sel, w) and the status bits locked, cal_done, cal_fail and sect_fail.

| Step | Action |
|---|---|
| Start | bias_en and obuf_en, then a settling count of clk8 cycles, set from the slowest measured start-up of bias, vcal and linebias, then preset, so vctrl sits at vcal. |
| Calibration | The pump and PFD are off and vctrl is held at vcal, with `lin` quiet. From the slowest band upward each section rings in turn for 8 clk8 cycles (64 T) with the section before it held, and the band whose mean count is nearest 128 is kept, the slower on a tie. A count with ovf set is taken as too fast. The four counts at mid code (8) in the kept band sum to the target S. Each section's trim is then found by successive approximation from bit 3 down, keeping a bit while 4·count ≤ S, and code + 1 is counted once more so that the code with the smaller |4·count − S| is kept, the lower on a tie. A section more than two counts off (|4·count − S| > 8) sets its sect_fail bit and cal_fail. A reference lost during calibration raises `reflost`, and calibration starts again when the reference returns. |
| Lanes | A lane's code is a position from 0 to 95. The logic moves a lane one position a clk8 cycle, and changes a select only in a cycle in which that select's tap already has zero weight and keeps it. |
| Lock | line_en, pfd_en and fld_en rise together and preset falls, and cp_en follows. FLD flags are ignored for the first clk8 cycle, and fld_rst pulses after each read. Locked is declared after 32 clk8 cycles with none of early, late, vlow and vhigh, and lost after 4 with early or late. |
| Recovery | fl_fast, fl_slow, reflost, or no lock within a time-out restarts from preset without a new calibration. After three such restarts calibration runs again. A window flag (vlow or vhigh from vwin, synchronised) that stays set for 8 clk8 cycles after cp_en moves the band one step (vhigh to the next faster band, vlow to the next slower one), keeps the trims and restarts from preset, and at the last band in that direction calibration runs again. A band move is not counted as a restart. A move back to the band just left, or a second recalibration started by the logic without a lock in between, sets cal_fail and stops recovery, so the loop holds its band with the pump on and `locked` low; a lock, a wake or a calibration started by reset or the register block clears it. |
| Standby | A synchronised sleep drops pfd_en, cp_en, line_en and obuf_en, then bias_en one clk8 cycle later, and then raises `stop` on a falling edge of clk8, so the divider's reset never cuts a clk8 pulse. `stop` closes refbuf's input gate and so stops clk8, and holds div8 in reset. `stop` is cleared asynchronously when sleep falls, and div8 leaves reset two reference edges later. A sleep that comes during calibration is served when calibration ends, and one that comes while a window flag is being counted is served once the band move is committed. Band, trims, lane codes and vctrl (on the MIM) are kept. Wake repeats Start and Lock. |

## Start

The loop starts with the line quiet. line_en and pfd_en rise together, retimed to the reference, and the PFD discards the first `lin` edge. Its first comparison then pairs the line's first output edge with the next `lin` edge, which is the right pairing for any line delay below 2T. With vctrl preset to vcal the line delay starts within the band's quantisation of T, well inside that range, and the FLD covers a disturbed loop.

## Budgets

Budgets hold at every corner and rate unless the row says otherwise, and each is measured by the bench named in the last column.

| Quantity | Budget | Bench |
|---|---|---|
| Loop bandwidth | f_BW = Icp · K_D · F_ref / (2π C), where K_D is dD/dvctrl of the whole line. With Icp a fixed fraction of the line's current, f_BW follows the starving devices' gm over C rather than the bias resistor. 15 MHz at 500 MHz and typical, under 40 MHz everywhere. The gain a cycle, 2π f_BW / F_ref, stays under 0.5, so settling is monotone. | loop, model |
| Lock range | The line reaches D = 2.5 ns and D = 1.667 ns within the control window, trims at mid code, and adjacent bands overlap by at least 10 % of the narrower band. A band kept at one end of the temperature range still reaches T at the other within the window, so a die that warms or cools after calibration stays locked. | bands |
| Static phase error | 40 ps (specification), 25 ps design target: pump mismatch 4 % over a 0.5 ns reset pulse gives 20 ps, and the PFD's input paths match within 5 ps. | loop |
| Spacing after trim | 10 ps: mismatch of one cell's delay at most 2.5 ps sigma (starving devices near 15 µm² and at least twice the minimum length), rise and fall skew 2 ps, count and trim quantisation 1.5 ps. | spacing |
| Supply ripple | 50 ps peak-to-peak. The normalised sensitivity (dD/D)/(dV/V) stays under 0.5 at 1.71 V and 400 MHz, which gives 44 ps and leaves 6 ps for refbuf and cell0. | ripple |
| Random jitter | 4 ps rms: line cells 2.5 ps, control path (pump, amplifier, bias, kT/C of the MIM) 2 ps, PFD and buffers 1 ps, 3.4 ps in root sum square. | model |
| Relock | 200 T: bias start 40 T (the measured start-up of bias, vcal and linebias, which the model takes from its bench), start pairing 2 T, settling from any held vctrl 100 T, margin 58 T. | model |
| Active power | 4 mW at 500 MHz with one interpolator: line 0.6, twelve phase buffers into 50 fF 1.3, interpolator 0.4, PFD and pump 0.4, bias and linebias 0.3, FLD, div8 and refbuf 0.4, logic 0.3 (from the flow's power report), 3.7 mW in all. | loop |
| Standby power | 30 µW: leakage only, with the reference applied and stopped at refbuf's input gate. | standby |
| Simulation time | At every corner and rate the transistor loop starts 5 to 8 % of T off lock and runs up to 100 reference cycles, planned on the model's gain so that five time constants fit, beside three or four pump-off runs of 20 cycles that refit the model's line. At 4.5 to 5.5 CPU-s a cycle a point takes 15 to 23 CPU-minutes, so the nine points are over the CI budget until the loop gain rises above 0.05 a cycle everywhere. | loop |

## Verification

The benches are named by the locked limits file, signoff/propel.limits.toml, and are run by `signoff run` at tt, ss and ff (ss and ff with the passives' high and low corners).

| Bench | Kind | Figures |
|---|---|---|
| bands | command | Tuning curves of the line in each band across the control window: f_low_mhz, f_high_mhz, overlap_pct. |
| spacing | command, 10 mismatch samples at tt, each rate | Calibrates as the logic does, with each count taken as 64 T over the mean of two ring periods from the first edge at least 4 ns after the ring's kick, once two periods agree (a shorter window than the counter's, the same for every section), with the reference held low, finds vctrl for lock and measures untrimmed_ps, trimmed_ps and outputs_ps (even-to-odd and odd-to-even reported apart). |
| ripple | command | The line at D = T at the rate with vctrl left on its capacitor, 30 mV peak at 25 MHz on vdd rising from the supply's mean: displacement_pp_ps over one ripple period, with the rails' switch-on decay fitted beside the tone and taken out, so that the window can open at once and a run stays near 2 CPU-minutes. |
| model | command, every block in cell | Runs each block's bench at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the edge model, then jitter_rms_ps, relock_cycles, false_locks and bandwidth_max_mhz. |
| loop | command, same script | Calibration by the model, the model's line refitted from pump-off runs of the loop deck, the pump-off D − T at the refitted lock vctrl, then the whole transistor deck released off lock with a 175 ps step after the hold: locked (on transistors only), static_error_ps, bandwidth_mhz, gain_per_cycle, open_error_ps, power_mw, and the model on the same start: model_error_pct. |
| standby | deck or command | The whole IP asleep at tt, with the reference applied: power_uw, and with a counter added that a reference loss left with an odd count and its gate open, held 20 µs: count_cut_power_uw. The counter's pins come from an Icarus run of the RTL. |
| interp | command | INL of one lane over its 96 positions: inl_ps (stretch). |
| logic | command, no corners | cocotb on Icarus against the model, and the Icarus reset test: failures, cases. |
| flow | command, no corners | The kit's stock OpenROAD flow on sky130hd at 13.33 ns, timed at the slow and fast corners with a 5 % derate: setup_slack_ns, hold_slack_ns, violations. |

The counter has its own bench, which counts a ring for 64 T at every corner. Each block's shortest bench also runs outside CI at the crossings the ranges allow (ss at −40 °C, ff at 105 °C and 1.71 V, and each process with the opposite passives), as a make target whose results are recorded.

One section is drawn by a klayout.db script. It gets a layout key in the models configuration, so every bench simulates its extracted netlist four times, and a configuration of kind analog with one row on the section alone.

The edge model propagates every edge through every cell, with each cell's delay fitted against vctrl, band, trim and supply at the corner, the pump's currents against vctrl, the PFD's reset pulse and the FLD's window. It gives calibration, cold start, relock and false-lock sweeps, and jitter from each cell's .noise-derived delay noise through the loop's transfer.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, line.sp and propel.sp |
| benches/ | benches and their decks |
| model/ | the edge model and its fitting |
| rtl/, tb/ | logic and its cocotb bench |
| flow/ | ORFS configuration and its one script |
| layout/ | the section's klayout.db script |
| signoff/ | propel.limits.toml (locked copy), propel.toml, pending |
| doc/ | datasheet, design_review.rst, failure notes, attempts, plots |
| tests/ | measurement tests, cases/ and fixtures/ |

## Changes since the reviewed plan

| Change | Reason |
|---|---|
| section and endcell gain a `hold` input, driven by the previous section's `ring` (ring3 for cell13). | A ringing section's t3 drove its own cell 1 and the next section's cell 1, so the ring ran slower than the line and calibration could keep a band that cannot lock. With `hold`, t3 drives one cell input in both modes. |
| Every line node carries one phase-buffer input and one PFD-sized input (Tap loads). | t12 and `lin` carry the PFD's inputs, which would otherwise make the last cell slower than the rest. |
| cp gains an `iamp` input. | The bias block's amplifier current needs a port on the pump. |
| interp takes even and odd selects and eight thermometer weight lines in place of four select bits and three weight bits. | With 96 binary codes for 96 positions, every eighth step moved a select whose tap still had weight, which can add a clock edge. Nine weight levels let a select change while its tap is idle. |
| div8 is held in reset while `en` is low and released through two flip-flops on the reference, and `stop` rises on a falling edge of clk8. | Opening refbuf's gate asynchronously at wake could pass a cut pulse into the divider and glitch clk8. |
| The settling count in Start and the relock budget use the measured start-up of bias, vcal and linebias. | A fixed 40 T did not hold the slow corner's start-up, and the model had no start-up time. |
| The lock-range budget holds across temperature. | A band kept near its end at one temperature could run out of range as the die moved, with `locked` still high. |
| The IP has separate supply pins for the line, the phase buffers, the lanes, the loop (PFD, pump and bias) and the digital blocks. | Each branch's share of the power is measured apart, and the line's supply is kept away from the digital blocks' noise. |
| linebias is enabled by bias_en, not line_en. | The rings need vbn and vbp during calibration while line_en holds `lin` quiet, and vbn and vbp take tens of nanoseconds to settle, which would otherwise eat the first cycles of every lock. |
| The pump's mirrors and amplifier run whenever bias_en is high, and a low `pumpon` steers both currents to a dump node. | Parked mirrors started cold on every cp_en, so the first reset pulses only sank and vctrl collapsed from 0.85 to 0.29 V. |
| The PFD's missing-edge guard watches refbuf's `rout` and is reset by bias_en, and the PFD gains `clk` and `guard` ports. | With the guard held in reset by pfd_en, a reference lost during calibration went unflagged and the count overflowed. |
| The loop filter's MIM is split into three plates that are switched off as the band rises, about 0.6 pF in band 0. | The line's gain at vcal falls about 13-fold from band 0 to band 3 while the pump current ignores the band, so with one plate the model's kept loop gain fell to 0.0117 a cycle at ss and 600 MHz (band 3). The switched plates give 0.053 to 0.304 over every corner and rate, and the widest bandwidth stays at 38.3 MHz (band 1 at ff and 600 MHz). Band 0 keeps the single plate's capacitance, because its bandwidth at ff and 500 MHz is at the 40 MHz row. The figures are in the third attempt of the record of the pump current switched with the band. |
| Trims are found by successive approximation against the sum of the four mid-code counts. | A search over all sixteen codes took sixteen windows a section, and the sum avoids a division in the logic. |
| A window monitor (vwin) flags a railed vctrl, and the logic moves the band on it. | A band that cannot reach T at the rate railed vctrl with D inside the FLD's lock window of one cell, so the logic declared lock. The model's false-lock sweep found 9 to 18 such start codes of 108 at each corner. |
| linebias feeds each rail straight into its own diode, the PMOS trim units are 0.42/0.65 µm, and the feed-forward MIM from vctrl to vbn is gone. | With the vbn diode fed from a copy of the vbp diode, the rails' first pole sat at 16 to 20 MHz, near the loop bandwidth. An amplifier driving vbp from a replica reached 90 to 104 MHz but put ten times the noise on vbp. Direct diodes reach 73 to 83 MHz at every corner for about 110 µA more bias current at the lock point at tt and 500 MHz, which the FLD's flag latches, its smaller sampling driver, div8's stopped synchroniser clock and gate capacitors as tap dummies pay back. The short trim units take about a third of vbp's gate load off. |
| The pump current does not follow the band. The loop filter's capacitance does instead. | A pump of band slices (3, 7, 15 and 24 times icp) lost charge at the bottom of the window in band 3, slowed the bias start-up past its limit and made the pump's benches five to eight times dearer, and an icp scaled in linebias left the pump short of headroom in bands 2 and 3. Both are recorded with the pump band attempts. Switching the loop filter's plates leaves the pump as it is. |
| linebias drives vbn to vdd and vbp to vss in standby. | With every starving device off, the line's taps floated near mid-rail and every gate on them conducted, 115 µW in standby. |
| Each section's rout is buffered by two inverters, and ringclk comes from two NOR2 gates into a NAND2 and an inverter. | The four-input NOR of four series PMOS could not follow a ring at 1.8 GHz at ff. |
| The logic holds cnt_rst high outside count windows, from reset and in standby. | A count cut by a reference loss left the counter's clock gate open with ringclk high, and its TSPC first stage leaked to 64.9 µW in standby at tt. |
| bias_en falls one clk8 cycle after line_en, cp_en and obuf_en when the IP sleeps. | The line then stops while its rails are still held, which is the clean order. |
| The direction for linebias (review of the corners) proposes a share of the replica current rising with vdd. It is not built. | A static run of the line with vctrl from a source gives a normalised supply sensitivity of −1.6 to −1.9 with the kept bias and with a rebuilt one, so the line speeds up with the supply even at a constant bias current, and a share rising with vdd makes it worse. The correction must lower the legs' current as vdd rises. |
