Design review
=============

The plan was read against the specification before any circuit was drawn. Each row below is a fault found in that reading, with the case that shows it, its severity, the fix now in the architecture, and the test or run that covers it. Where nothing covers a fault yet, the row says so. Runs named here are schematic runs at the corner given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sleep stopped clk8 at once, so the logic never dropped its enables. Standby drew about 3.4 mW, and a sleep during calibration left a half-swept band.
     - serious
     - The logic drops its enables from a synchronised sleep and then raises ``stop``, which closes refbuf's input gate. A sleep during calibration waits for its end.
     - The logic's cocotb cases that raise sleep in every state, calibration included, at each of the eight reference phases of clk8, and the standby bench (115 µW at tt, over the limit and pending).
   * - R2
     - The FLD sampled the first ``lin`` edge into an empty line and read "too fast" at every start, so the loop restarted for ever.
     - serious
     - The FLD discards two ``lin`` edges after ``fld_en``, the logic ignores flags for one clk8 cycle and pulses ``fld_rst`` after each read.
     - The FLD bench at tt (no flag on the first two edges at 400 and 600 MHz) and the loop bench at tt and 500 MHz (``fl_fast`` stayed low), and the logic's cold-start, wake and restart cases against the model, whose FLD samples from the first edge.
   * - R3
     - Sampled on ``lin``, early could never be flagged, and late moved with the buffer delay, so a loop at 0.72T was declared locked.
     - serious
     - The FLD is clocked through an obuf replica, late is p11 still low and early is t13 already high, giving the window 12T/13 < D < 12T/11.
     - The FLD bench sweeping D from 0.7T to 1.3T at 400 and 600 MHz: at tt early changes at 0.926T and late at 1.088T, against 12/13 and 12/11. At ss and 600 MHz fl_fast first never rose; a second p9 flop two inverter delays late now serves fl_fast, and the FLD bench gives every flag right at tt, ss and ff (fld_flags and fld_outside rows). The model's false-lock sweep runs at every corner and counts 15, 18 and 9 railed ends, which are pending. The model's false-lock sweep is not built.
   * - R4
     - Cell 1 and the PFD saw refbuf's sharp edge, which left up to 19 ps at tap 1 and hid the last tap's shift from the static error.
     - serious
     - cell0 drives ``lin``, and the static error is taken between ``lin`` and t12 at the line's nodes.
     - The spacing bench's tap 1 line (−15.7 ps before trim at tt, 500 MHz, sample 1, within the even and odd alternation of the cells) and the loop bench's static error at the line's nodes (−1.4 ps at tt, 500 MHz).
   * - R5
     - With fixed starving currents the supply sensitivity was near 1, so ripple displaced the last tap by 52.6 ps against 50 ps.
     - serious
     - linebias raises the starving currents in proportion to vdd, for a sensitivity under 0.5.
     - The ripple bench at every corner and rate (supply_ripple, pending at 90 to 187 ps) and the cell bench's supply_sensitivity (1.09 at tt, 1.32 at ss, pending).
   * - R6
     - refbuf's retiming flop, clocked by the running reference, burnt 31 µW in standby.
     - serious
     - A static gate closed by ``stop`` stands ahead of every flop.
     - The standby bench with the 500 MHz reference applied through 100 ohm (power_standby, 115 µW at tt, pending because linebias leaves the line floating).
   * - R7
     - The bandwidth reached 41.5 MHz at ss with low passives, because the pump current followed the bias resistor.
     - serious
     - The pump current is a fixed share of linebias's replica current.
     - The model bench's widest bandwidth at tt, ss and ff (19.0, 10.2 and 28.1 MHz). The crossing itself is not run yet.
   * - R8
     - The transistor loop took 20 min for 120 cycles, and a spacing sample 35 min.
     - serious
     - The loop starts within 10 % of T of lock and runs at most 60 cycles. The spacing bench takes each count as 64 T over the simulated ring period.
     - The CPU time of the loop run at tt and 500 MHz (629 s for 60 cycles of the whole IP, 932 s with the band curves), recorded in the README.
   * - R9
     - A lost reference left the pump on and ``locked`` high.
     - minor
     - A missing-edge guard in the PFD ends long pulses and raises ``reflost``, which holds the pump off.
     - The PFD bench: ``reflost`` rises 6.7 ns after the last reference edge at tt. The guard now also watches the reference in calibration (3.1, 4.5 and 2.2 ns at tt, ss and ff), and the logic's cases stop the reference in lock and in both calibration searches against the model.
   * - R10
     - Even and odd phases crossed their buffers' thresholds on opposite ramps, which alternates adjacent output spacings.
     - minor
     - obuf and obufi share one first stage, and the spacing bench reports even-to-odd and odd-to-even output spacings apart.
     - The buffers bench's skew (0.54, −0.31 and 0.32 ps at tt, ss and ff) and the spacing bench's output spacings apart by parity.
   * - R11
     - Kit flip-flops cannot give a 100 to 200 ps reset pulse.
     - minor
     - The reset pulse budget is 0.15 to 0.5 ns, with pump mismatch held to 4 %.
     - The PFD bench's reset pulse (0.27, 0.37 and 0.20 ns at tt, ss and ff) and the pump bench's mismatch (1.9, 2.6 and 2.0 %).
   * - R12
     - A 4-bit trim cannot span ±8 % in 1 % steps.
     - minor
     - The trim step is 0.8 % and the range ±6 %.
     - The spacing bench's trim codes at tt. The trim is now built of unit legs and steps 0.92 and 0.77 % a code at tt and ss, monotonic (trim_monotonic row). The logic's out-of-range cases at 12 and 25 % still fail, because the trim reaches +9.4 to -5.7 % and wider in band 0.
   * - R13
     - Active power was tight against 4 mW.
     - minor
     - The buffers get 1.3 mW of a 3.7 mW budget.
     - The loop bench at tt and 500 MHz: 4.07 mW, over the limit (line 0.88, buffers 1.48, lane 0.40, PFD with pump and bias 0.67, digital 0.63 mW), pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A ringing section's t3 drove its own cell 1 and the next section's cell 1, so the ring ran slower than the line and calibration could keep a band that cannot lock.
     - serious
     - ``hold`` opens the next cell's input switch and holds its input low while a section rings.
     - The spacing bench compares each ring's half period with its section's delay in the line. The added load is gone, but the rings still run fast against the line (10.5 % at tt and 6.0 % at ss in the cell bench, ring_match row, pending).
   * - C2
     - The relock budget left out the start-up of bias, vcal and linebias, and the model had no start-up time.
     - serious
     - The start-up is measured, the model takes it, and the logic's settling count is set from the slowest.
     - The bias bench's start-up (8.7, 11.6 and 6.4 ns at tt, ss and ff, against 66.7 ns for 40 T at 600 MHz). The bias bench now times bias_en to a settled pump, linebias and vcal (44, 60 and 34 ns), and the model's relock at 400, 500 and 600 MHz uses the fitted start-ups (166, 160 and 163 T).
   * - C3
     - A band kept near its end could run out of range as the die warmed, with ``locked`` still high.
     - serious
     - Bands are sized so that a band kept at one temperature extreme still reaches T at the other.
     - bands.py --temperature is built and has not been run (band_temperature, pending).
   * - C4
     - Every eighth interpolator step moved a select whose tap still had weight, which can add a clock edge.
     - serious
     - Even and odd selects with eight thermometer weight lines, and a select changes only while its tap is idle.
     - The interp bench steps across two intervals at tt, ss and ff with one output edge a cycle, including the even-select change, and the logic's lane case, which checks that a select never changes while its tap has weight.
   * - C5
     - Opening the reference gate at wake could pass a cut pulse into div8 and glitch clk8.
     - serious
     - div8 is held in reset while ``stop`` is high and released through two flip-flops on the reference. ``stop`` rises on a falling edge of clk8.
     - A refbuf and div8 deck at tt woke at eight reference phases with clk8 clean. That deck is not kept as a bench. The logic raises ``stop`` on a falling clk8 edge, checked by its sleep cases.

Review of the first loop
------------------------

The landed first loop was read block by block, its measurements were fed signals with known answers, and short decks were run at tt. The rows below give each fault with its failing case, the fix now in the design or the benches, and the row, test or run that covers it. Figures for each covering run are in the README's results and the datasheet, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The pump parked its mirror gates at the rails while ``pumpon`` was low, so on every cp_en the sink mirror charged alone and vctrl fell from 0.85 to 0.29 V in 200 ns with ref and fb in phase.
     - serious
     - The mirrors run whenever bias_en is high and ``pumpon`` steers both currents to a dump node held at vctrl by the amplifier.
     - The cp bench's start step (vctrl movement over 40 cycles after cp_en, ref and fb in phase) as the pump_start row, and the bias bench's start-up from bias_en to a settled pump, linebias and vcal as the bias_startup row, at tt, ss and ff. The loop bench starts with the logic's sequence.
   * - R15
     - About 3 pF of starving gates on vbn and vbp hung on diodes of a few kilohms, a pole at 14 to 15 MHz, in the loop's band.
     - serious
     - Not reached. Ten attempts are recorded with the line's bias-pole attempts. A MIM across linebias's degeneration cancelled the pole (243.7 MHz at tt) but moved the loop's static error to +18 ps at tt and 500 MHz and broke the typical lock, so it was removed and the pole stays near 16 MHz at tt.
     - The cell bench's pole_mhz as the line_pole row at tt, ss and ff, and the model bench's pole_ratio.
   * - R16
     - One exponential was fitted to a transient that moved the wrong way and overshot, and the hold window began while D still moved, so the bandwidth and the sign of the static error were wrong.
     - serious
     - The bandwidth comes from a fit of the DLL with one pole in its control path to reference phase steps both ways, refused above 5 % rms of the step, below 1 ps of response, or when two fits disagree by more than 20 %. The static error is taken only after a settling test passes.
     - The loop model's DLL fit and measure.static_error with their known-answer tests, used by the loop bench, and measure.step_fit's tests of a first-order response and a refused overshooting one.
   * - R17
     - The spacing bench took each tap's first crossing after the ``lin`` edge, so at D = 1.03 T it paired t12 with the previous cycle.
     - serious
     - Each tap is found after the previous tap's crossing.
     - measure.tap_times with tests at D = 0.97 T and 1.03 T, used by the spacing bench.
   * - R18
     - The rings ran 4.3 to 7.0 % fast against their own sections, differently from section to section, and rang all four at once, so equal counts left sections 2.9 % apart and no count found 400 MHz.
     - serious
     - Rings are counted one section at a time with the previous section held, as the logic counts them. The rails are not stiffer (R15), and the rings still run about 10 % fast at tt because a starved cell's edge does not reach the rail within a three-stage ring's period.
     - The cell bench's ring_match_pct and ring_spread_pct as the ring_match and ring_spread rows, and the spacing bench's ring_match_pct.
   * - R19
     - The band nearest 128 at one temperature could sit at its end, and a colder die ran out of range with ``locked`` high.
     - serious
     - Bands are sized with margin for temperature drift and ring error, and the loop bench takes its band and trims from ring counts by the logic's rule.
     - ``make band-temperature`` (bands.py --temperature, band_temperature_misses), a run of its own outside CI: 5 of 18 cases miss, so the row stays pending with three attempts recorded. The loop bench's calibration through the model, and the logic's cold-start cases that compare its codes with the model's (the logic_cold_start row).
   * - R20
     - A cell's rise and fall delays differed by 37 ps because the PMOS and NMOS legs carried 3 to 2.
     - serious
     - The core devices were rebalanced, which took the skew from 37 to 11.8 ps at tt. At ss and ff the skew changes sign (33 and 36 ps), and the attempts recorded for the edge skew show that one size ratio cannot hold 2 ps across the corners.
     - The cell bench's edge_skew_ps as the edge_skew row at tt, ss and ff.
   * - R21
     - linebias moved its current 9.6 % for a 5 % supply step, a delay sensitivity near -0.9 against 0.5.
     - serious
     - Not fixed. With linebias's rail voltages held ideal the cells alone still give a sensitivity of −1.15, so a floor current that follows the supply less does not reach 0.5. Three attempts are recorded with the supply-sensitivity attempts.
     - The cell bench's supply_sensitivity and the ripple bench's displacement_pp_ps (supply_ripple row) at every corner and rate.
   * - R22
     - The loop gain was a third of the target and moved 8.6 times over the bands.
     - serious
     - The pump current follows the band and the capacitor is sized for 15 MHz at tt and 500 MHz.
     - The loop bench's bandwidth_mhz (bandwidth and bandwidth_nominal rows) and the model bench's bandwidth_max_mhz over every band and rate.
   * - R23
     - The bottom of the control window had almost no gain, and the bands bench counted it in the band ends.
     - serious
     - The control stage has gain across the window, and band ends count only where the gain is at least a third of its value at vcal.
     - The cell bench's gain_end_ratio as the gain_ends row, and tuning.band_range with its tests.
   * - R24
     - A bias trace already settled before its enable passed the start-up check.
     - serious
     - The start-up measurement requires the off state before the enable.
     - startup.settle_time with a known-answer test on a flat trace that must be refused.
   * - R25
     - A NaN in a supply column gave power_mw = nan, and a lost t12 edge gave a static error of +1240 ps.
     - serious
     - wrdata refuses non-finite values, bench.figure refuses to print one, and line_delays refuses a jump of more than T/2.
     - Tests on garbled inputs in tests/cases (NaN, ragged and text files, a lost edge at 0.97 T).
   * - R26
     - CI took 122 minutes on 8 cores, 834 CPU-minutes of benches, and the loop at ff and 500 MHz ended with no figure and no message.
     - serious
     - Every bench prints its CPU time, the README tables them, and the loop uses the specification's two-run form away from tt and 500 MHz. A bench that stops says why and exits non-zero.
     - The CPU time that each bench prints in every sign-off run, faults included, tabled in the README against the 240 CPU-minute budget. bench.run's stop path has no test of its own yet.
   * - R27
     - Trim code 7 had the width of code 8.
     - minor
     - Trim legs are whole numbers of one unit leg.
     - The spacing bench's trim codes and the logic's out-of-range case.
   * - R28
     - The relock budget left out the wake path, about 38 T.
     - minor
     - The model counts the div8 release, the first clk8 edge, the synchroniser, bias_en and preset in every relock.
     - The model bench's relock_cycles (relock row).
   * - R29
     - A reference lost during calibration was not flagged, because the PFD's guard was held in reset with pfd_en low.
     - minor
     - The guard watches the reference whenever the bias is on, and the logic restarts calibration when the reference returns.
     - The PFD bench's guard check in calibration, and the logic's cases with the reference lost in the band and trim searches.
   * - R30
     - The bands bench fixed vcal at 0.85 V where the bias block gives 0.831 to 0.874 V.
     - minor
     - Benches take vcal from the bias block at their corner.
     - The bands and model benches at each corner.
   * - R31
     - The PFD and pump benches fed icp from an ideal source, the buffers bench drove both taps through one RC, the lane bench had ideal edges and the counter bench accepted an extra count.
     - minor
     - Block benches feed and load blocks as the IP does, and the counter must give the exact count.
     - The cp bench over the icp range from linebias, the buffers bench from a cell's edges, the lane bench from the buffers, and counter_count held at 0.
   * - R32
     - The loop and bands benches wrote doc/plots into the checkout during sign-off.
     - minor
     - Plots go under build/, and ``make plots`` copies them to doc/plots.
     - The benches' plot options and the plots target.
   * - R33
     - Only the line taps carried a wire estimate.
     - minor
     - Wire estimates from a floor plan of the section cover the taps, vbn, vbp, vctrl, ringclk, the ring outputs and p0 to p11.
     - doc/floorplan.md, the estimates in the line and top-level netlists, until the drawn section replaces them.

Review of the window monitor
----------------------------

The plan as changed for the window monitor on vctrl, linebias's standby levels, the buffered ring outputs and the FLD's replica buffers was read against the specification by a reviewer who had no part in those changes and who saw only the specification and the architecture. Each finding is a hand calculation from the plan's numbers. The fix column says what the design or the benches now do, or why nothing was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - At ss the pump's up current may be low just above 1.2 V, so a band that reaches T only there rests with more than 40 ps of phase error below the high threshold, inside the FLD's window, and is declared locked.
     - serious
     - None yet. The threshold stays 60 mV above the control window at ss, and the pump already moves vctrl inwards there with ref and fb in phase.
     - The vwin bench's blind_error_ps (window_railed row, 43.7 ps at ss against 40 ps, pending).
   * - R35
     - T beyond band 3 or below band 0 made the logic recalibrate for ever without setting cal_fail, and T between two bands could move the band back and forth for ever.
     - serious
     - A move back to the band just left, or a second recalibration started by the logic without a lock in between, sets cal_fail and a status bit and stops recovery.
     - The logic's cases window_beyond_fastest_band, window_below_slowest_band and window_move_back.
   * - R36
     - reflost clears only when bias_en falls, so a restart from preset after a reference dropout would never relock.
     - serious
     - Held by the logic as built: reflost takes the sequencer back to its bias step, which drops bias_en.
     - The logic's reference-loss cases in lock and in calibration.
   * - R37
     - The 200 T relock budget leaves out the logic's own clk8 steps on wake, about 46 T.
     - serious
     - The model's relock runs the logic's own sequence from wake, with every clk8 step.
     - The model bench's relock_cycles at tt, ss and ff (relock row).
   * - R38
     - A capacitor from vctrl to vbn adds to the loop capacitance, and the new standby level of vbn would move the floating vctrl at sleep.
     - serious
     - The model fit measures the whole capacitance of vctrl. linebias switches the capacitor's lower plate to vss in standby, so a sleep and a wake return vctrl to its held value.
     - The loop's bandwidth at tt and 500 MHz (bandwidth_nominal), and a sleep-and-wake deck at tt recorded with the standby attempts.
   * - R39
     - The ring output gate would load t3, t6, t9 and t12 alone and slow the third cell of each section.
     - serious
     - Every tap carries the same gate input, and only the one on t3 is used.
     - The spacing bench's per-tap report over the mismatch samples.
   * - R40
     - vwin's outputs could float with en low, and a stale flag at wake could move a good band.
     - minor
     - The outputs are gated by en and read 0 while it is low, and flags count only after cp_en.
     - The vwin bench's off-state current, and the standby bench.
   * - R41
     - A sleep during the eight-cycle flag count lost the band move, and trims found in one band are carried into the next.
     - minor
     - A sleep waits until the move is committed. Trims are carried as they are, and no bench measures spacing after a band move.
     - The logic's sleep_during_flag_count case. Spacing after a band move is not covered.
   * - R42
     - The FLD's late flop may have little setup margin at 600 MHz at ss with 40 ps of static error.
     - minor
     - None. The FLD bench checks the flags at the window's edges and outside them, not at D = T ± 40 ps.
     - Not covered yet.

Review of the corners
---------------------

The logs of a fresh-clone run of commit 63aec73 at every corner and rate were read against the specification, with the netlists of linebias, section, line and the top level and the loop, bands and ripple benches behind them. The rows continue the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - lock_all stood as met at ss 500, ss 600 and tt 600 MHz, where two 40 ps steps moved D − T by 0.01 to 0.11 ps on transistors. ``locked`` came from the model's settling run and the sign of the pump's move, not from a change of D on transistors.
     - serious
     - The loop bench releases the loop at least 5 % of T off lock at every point, and sets ``locked`` only when the transistors bring D − T within 20 ps and hold it for 16 cycles, in a run of at least five time constants of the measured loop gain, with the line's measured gain at lock at least a third of its gain at vcal. The model's settling run no longer sets it.
     - lock_typical and lock_all from the loop bench at every corner and rate, and the lock test's known-answer cases (a run that holds 15 cycles, a run under five time constants, a gain ratio under a third, a start under 5 %). In the sign-off run of commit 2d5929b the transistors locked at tt and ff at 400, 500 and 600 MHz. The three ss points stand pending: at 400 and 500 MHz the step fits with the rails' pole fitted and held disagree, and at 600 MHz the run of 100 cycles is under five time constants.
   * - R44
     - With the pump off at the model's lock vctrl the transistor line sat −170 ps (ff 400), −77 ps (tt 400) and +21 ps (ss 600) from T, because the model's line came from block runs of separate cells.
     - serious
     - The model's line delay is refitted from pump-off runs of the loop deck in the kept band, and the bench prints the pump-off D − T at the model's lock vctrl as ``open_error_ps``.
     - open_error at every corner and rate (0.3 to 4.0 ps over the nine points in the sign-off run of commit 2d5929b), and the running-line refit's tests. The pump-off runs use a line deck, which gave the loop deck's D − T within 0.5 to 1.6 ps at tt 500, ss 600 and ff 500 MHz.
   * - R45
     - The rails' first pole sits at 16 to 20 MHz, because the vbp diode faces a 1:73 mirror and about 1.5 pF of gates, and the vbn pole follows it in cascade.
     - serious
     - linebias feeds each rail straight into its own diode, vbp from a degenerated transconductor and vbn from a half-scale copy through a light PMOS reference, and the PMOS trim units are 0.42/0.65 µm, which takes about a third of vbp's gate load off. The pole is paid in bias current, about 110 µA more at the lock point at tt and 500 MHz, which the FLD's latches, div8's gated synchroniser and gate capacitors as tap dummies paid back (3.99 mW). An amplifier on vbp reached 90 to 104 MHz but put ten times the noise on vbp. Both are recorded with the line bias attempts.
     - line_pole at every corner (83.8, 74.6 and 75.6 MHz at tt, ss and ff, read against vctrl by the cell bench of the commit after the sign-off run of commit 2d5929b), and pole_ratio (2.34, 3.30 and 1.60 in that sign-off run, pending with three attempts in the pole ratio attempts, because the model's widest bandwidth reaches 38.3 MHz at ff).
   * - R46
     - The supply cancellation is static and gone at 25 MHz (160.8 ps at tt and 400 MHz).
     - serious
     - Not fixed. A static run of the line with vctrl from a source gives −1.6 to −1.9 for both the kept bias and the rebuilt one, so the delay falls as the supply rises even at a constant bias current. A current share rising with vdd, as proposed, makes it worse. Three attempts on the rebuilt bias (a supply-proportional subtraction in linebias, longer legs, longer PMOS legs) and runs with the rails set by sources show that no single supply slope of the rails meets tt, ss and ff (supply sensitivity attempts).
     - supply_ripple, supply_sensitivity and the new supply_sensitivity_25mhz (the ripple bench's displacement as a sensitivity), all pending.
   * - R47
     - Rise and fall of a single-ended cell cannot be held within 2 ps across corners (±6 ps at tt, ±16 at ss, ±18 at ff), and no trim corrects it.
     - serious
     - Not fixed. The replica of the rebuilt bias left the skew at band 1 where it was. Three attempts on the rebuilt bias are recorded with the edge skew attempts: complementary cross-coupled rows bring cells 2 to 12 within about 2.4 ps at the crossing of true and complement, but cost about 0.96 mW, the rail pole and ring_top; the core ratio moves ss and ff the same way; and PMOS legs fed from a copy of the NMOS legs leave the skew where it was.
     - edge_skew, and the new spacing_nominal (tap spacing on nominal devices at tt, ss and ff), both pending.
   * - R48
     - The feed-forward MIM from vctrl to vbn kicks vctrl by about 0.25 V at each sleep, wake and bias restart.
     - minor
     - The feed-forward MIM is gone with the rebuilt bias.
     - No test of its own. The model's relock and the logic's sleep cases run on the netlist without it.
   * - R49
     - A 28-cycle run cannot show settling, the deck costs about 5 CPU-s a cycle, and at ss the loop gain falls elevenfold from band 0 to band 3 because the pump current does not follow the band.
     - minor
     - The loop bench runs five time constants where its budget allows (up to 100 cycles), prints ``gain_per_cycle``, and reads the running line from a line deck. Two pumps switched with the band were built as candidates and are not in the product (pump band attempts). The loop filter's MIM is split into three plates switched off as the band rises, which lifted the model's narrowest kept gain from 0.0117 to 0.053 a cycle.
     - loop_gain at every corner and rate (0.052 to 0.312 a cycle where a gain was fitted in the sign-off run of commit 2d5929b, no fit at ss 400 and ss 500 MHz, pending), and the CPU table of the README (the whole run took 172.9 CPU-minutes, the loop bench 84.2 of them).
   * - R50
     - Active power is 4.43 mW at tt and 600 MHz, and the replica amplifier needs a share of it.
     - minor
     - The loop bench prints ``power_mw`` at every rate. The rebuilt bias's current was paid back outside the phase buffers, whose skew moves with every cut: the FLD's flags became set-only latch pairs with a smaller sampling driver, div8's release synchroniser stops its clock, and the tap dummies became gate capacitors.
     - power_active at tt and 500 MHz (3.98 mW in the sign-off run of commit 2d5929b), and the loop bench's log at 400 and 600 MHz (4.42 mW at tt and 600 MHz).
   * - R51
     - bias_en fell on the same clk8 edge as line_en, cp_en and obuf_en when the IP slept.
     - minor
     - bias_en now falls one clk8 cycle after the line, pump and buffers, and ``stop`` follows as before.
     - The logic bench's sleep_order case and the harness's check of the order after every edge that takes a sleep (both fail on the old logic).
   * - R52
     - calibration.choose_band kept a band when one of its counts was not a number.
     - minor
     - choose_band refuses a count that is not finite, naming its band and section.
     - The calibration tests with NaN and ±inf in every band position, in both band orders.
   * - R53
     - A count cut by a reference loss left the counter's clock gate open, 64.9 µW in standby at tt.
     - serious
     - The logic holds cnt_rst high outside count windows.
     - power_standby_count_cut and the logic's counter_held_clear case.
