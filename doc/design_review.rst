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
     - Nothing yet. The logic and the standby bench are not built.
   * - R2
     - The FLD sampled the first ``lin`` edge into an empty line and read "too fast" at every start, so the loop restarted for ever.
     - serious
     - The FLD discards two ``lin`` edges after ``fld_en``, the logic ignores flags for one clk8 cycle and pulses ``fld_rst`` after each read.
     - The FLD bench at tt (no flag on the first two edges at 400 and 600 MHz) and the loop bench at tt and 500 MHz (``fl_fast`` stayed low). The logic's side is not built.
   * - R3
     - Sampled on ``lin``, early could never be flagged, and late moved with the buffer delay, so a loop at 0.72T was declared locked.
     - serious
     - The FLD is clocked through an obuf replica, late is p11 still low and early is t13 already high, giving the window 12T/13 < D < 12T/11.
     - The FLD bench sweeping D from 0.7T to 1.3T at 400 and 600 MHz: at tt early changes at 0.926T and late at 1.088T, against 12/13 and 12/11. At ss and 600 MHz fl_fast never rises, which is open. The model's false-lock sweep is not built.
   * - R4
     - Cell 1 and the PFD saw refbuf's sharp edge, which left up to 19 ps at tap 1 and hid the last tap's shift from the static error.
     - serious
     - cell0 drives ``lin``, and the static error is taken between ``lin`` and t12 at the line's nodes.
     - The spacing bench's tap 1 line (−15.7 ps before trim at tt, 500 MHz, sample 1, within the even and odd alternation of the cells) and the loop bench's static error at the line's nodes (−1.4 ps at tt, 500 MHz).
   * - R5
     - With fixed starving currents the supply sensitivity was near 1, so ripple displaced the last tap by 52.6 ps against 50 ps.
     - serious
     - linebias raises the starving currents in proportion to vdd, for a sensitivity under 0.5.
     - Nothing yet. The ripple bench is not built.
   * - R6
     - refbuf's retiming flop, clocked by the running reference, burnt 31 µW in standby.
     - serious
     - A static gate closed by ``stop`` stands ahead of every flop.
     - Nothing yet. The standby bench is not built.
   * - R7
     - The bandwidth reached 41.5 MHz at ss with low passives, because the pump current followed the bias resistor.
     - serious
     - The pump current is a fixed share of linebias's replica current.
     - Nothing yet at that crossing. The loop bench gives the bandwidth at tt.
   * - R8
     - The transistor loop took 20 min for 120 cycles, and a spacing sample 35 min.
     - serious
     - The loop starts within 10 % of T of lock and runs at most 60 cycles. The spacing bench takes each count as 64 T over the simulated ring period.
     - The CPU time of the loop run at tt and 500 MHz (629 s for 60 cycles of the whole IP, 932 s with the band curves), recorded in the README.
   * - R9
     - A lost reference left the pump on and ``locked`` high.
     - minor
     - A missing-edge guard in the PFD ends long pulses and raises ``reflost``, which holds the pump off.
     - The PFD bench: ``reflost`` rises 6.7 ns after the last reference edge at tt. The model and loop runs with a stopped reference are not built.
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
     - The spacing bench's trim codes at tt. The trim as built steps 2 to 3 % and is not monotonic at mid code, which is open. The logic case with a section out of range is not built.
   * - R13
     - Active power was tight against 4 mW.
     - minor
     - The buffers get 1.3 mW of a 3.7 mW budget.
     - The loop bench at tt and 500 MHz: 4.09 mW, over the limit (line 0.89, buffers 1.34, lane 0.40, PFD with pump and bias 0.88, digital 0.59 mW). Open.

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
     - The spacing bench compares each ring's half period with its section's delay in the line. The added load is gone, but at tt the rings still ran 4 to 7 % fast against the line through the bias nodes, which is open.
   * - C2
     - The relock budget left out the start-up of bias, vcal and linebias, and the model had no start-up time.
     - serious
     - The start-up is measured, the model takes it, and the logic's settling count is set from the slowest.
     - The bias bench's start-up (8.7, 11.6 and 6.4 ns at tt, ss and ff, against 66.7 ns for 40 T at 600 MHz). The linebias start-up, the model, the logic and relock at 600 MHz are not built.
   * - C3
     - A band kept near its end could run out of range as the die warmed, with ``locked`` still high.
     - serious
     - Bands are sized so that a band kept at one temperature extreme still reaches T at the other.
     - Nothing yet. The bands bench runs at one temperature a corner.
   * - C4
     - Every eighth interpolator step moved a select whose tap still had weight, which can add a clock edge.
     - serious
     - Even and odd selects with eight thermometer weight lines, and a select changes only while its tap is idle.
     - The interp bench steps across two intervals at tt, ss and ff with one output edge a cycle, including the even-select change. The logic's rule is not built.
   * - C5
     - Opening the reference gate at wake could pass a cut pulse into div8 and glitch clk8.
     - serious
     - div8 is held in reset while ``stop`` is high and released through two flip-flops on the reference. ``stop`` rises on a falling edge of clk8.
     - A refbuf and div8 deck at tt woke at eight reference phases with clk8 clean. That deck is not kept as a bench. The logic's side is not built.
