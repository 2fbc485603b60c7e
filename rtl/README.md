# PROPEL logic

The logic starts the loop, calibrates the line, watches lock, recovers from a false start, puts the IP to sleep and moves the four lanes. It is one synchronous design clocked by clk8 (the reference divided by eight, at most 75 MHz), with the asynchronous clear of `stop` as its only exception. The top module is `propel_logic` in propel_logic.sv, with the calibration engine in propel_cal.sv and one lane mover per lane in propel_lane.sv.

rst_n is asserted asynchronously and released through two flip-flops on clk8, so register writes are taken from the third rising edge after rst_n rises. The sleep pin and the window flags vlow and vhigh are taken through two flip-flops each. Every output is a flip-flop output except `rdata`, which is decoded from `addr`.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk8 | in | 1 | clock from div8 |
| rst_n | in | 1 | reset, low active |
| sleep | in | 1 | standby request, asynchronous |
| q | in | 9 | ring counter value |
| ovf | in | 1 | counter overflow, set above 511 |
| fl_fast, fl_slow | in | 1 | FLD false-lock flags |
| early, late | in | 1 | FLD lock-window flags |
| reflost | in | 1 | PFD missing-reference guard |
| vlow, vhigh | in | 1 | vctrl window monitor, vctrl below or above the control window, asynchronous |
| addr | in | 4 | register address |
| wdata | in | 16 | register write data |
| we | in | 1 | register write, taken on the rising edge of clk8 |
| rdata | out | 16 | register read data |
| band | out | 2 | coarse band of every section |
| trim0 ... trim3 | out | 4 | trim code of each section |
| ring | out | 4 | ring select of each section, one at a time |
| cnt_en, cnt_rst | out | 1 | counter window, and clear (high outside count windows) |
| bias_en, obuf_en | out | 1 | bias (with linebias) and phase buffers |
| preset | out | 1 | drives vctrl to vcal |
| line_en, pfd_en, fld_en | out | 1 | line, PFD and FLD enables, always equal |
| fld_rst | out | 1 | FLD flag clear |
| cp_en | out | 1 | charge pump enable |
| stop | out | 1 | closes refbuf's input gate and holds div8 in reset |
| laneN_sele, laneN_selo | out | 3 | even and odd phase select of lane N (0 to 3) |
| laneN_w | out | 8 | thermometer weight of lane N, a high line steers a unit to the odd tap |
| locked, cal_done, cal_fail | out | 1 | status, cal_fail also set when recovery has stopped |
| sect_fail | out | 4 | sections left outside the trim range |

## Sequence

After reset, and after every wake, bias_en and obuf_en rise and are held for the settling count (9 clk8 cycles after reset, 120 ns at 600 MHz, which covers the start-up of linebias, 65 ns at tt and 74 ns at ss in the model). Preset then rises for the preset count (3 cycles, 40 ns at 600 MHz). The model's vctrl takes 58 ns to settle from a rail, so a start from a rail leaves vctrl about 25 mV from vcal at 600 MHz, while a wake starts from the vctrl held at lock and settles within the count. If no calibration has run, or one is due, calibration follows with preset held. Otherwise line_en, pfd_en and fld_en rise together as preset falls, and cp_en follows one cycle later.

### Calibration

Each count takes 10 clk8 cycles with the ringing section's `ring` high throughout: one cycle with cnt_rst high, 8 cycles (64 T) with cnt_en high and one quiet cycle, at whose end q and ovf are read. cnt_rst is low only in those last nine cycles. It is high from reset, in every cycle between counts and in standby, because the counter's TSPC first stage floats when its clock gate is left open with ringclk resting high, and then draws about 35 µA from vdd_dig within 20 µs. Every section is counted in bands 0 to 3 with all trims at 8. The band with the sum of its four counts nearest 512 is kept, the slower band on a tie, and a band with any overflowed count is not taken. The sum of the kept band's counts is the target.

Each section is then trimmed by successive approximation from bit 3 to bit 0, keeping a bit when four times the count is at or below the target. The code found and the code above it (below 15) are compared, and the one whose four times count is nearer the target is kept, the lower on a tie. The code is counted again where no bit was kept. A section still more than 8 from the target (two counts) sets its bit in sect_fail, and any such bit sets cal_fail. Calibration takes about 400 clk8 cycles. If no band is free of overflow, band 0 is kept with mid trims and cal_fail is set.

### Lock

The FLD flags of the first cycle after line_en are never read. From then on fld_rst is high in every second cycle and the flags are read at the end of each cycle between, so every read covers a full cycle after a clear. A read without early or late adds two clean cycles, and `locked` rises when 32 clean cycles follow one another. A read with either adds two bad cycles, and a locked loop is lost after 4 bad cycles in a row.

A read also counts as not clean when the synchronised vlow or vhigh was high in either of its two cycles, but such a read never adds bad cycles, so a window flag holds off a lock and does not lose one.

The loop restarts from preset, with the codes kept, on fl_fast or fl_slow at a read, or when `locked` has not risen within the time-out (128 cycles after line_en or after a loss of lock). On reflost it restarts from the bias instead (see Reference loss). The fourth failure in a row runs calibration again instead. A lock clears the count of failures.

A calibration run by the logic itself (after the fourth failure, or for a window flag at the last band) is allowed once without a lock in between. Where a second one would follow, recovery stops instead (see Stopped recovery).

### Band moves

A band that cannot reach T at the rate drives vctrl to a rail while D can stay inside the FLD's lock window, and the window monitor then raises vlow or vhigh. Once cp_en is high, a synchronised flag that stays high for 8 clk8 cycles in a row moves the band one step toward vcal (vhigh to band + 1, the faster band, and vlow to band - 1) with the trims kept, and the loop restarts from preset. A flag in band 3 (vhigh) or band 0 (vlow) runs calibration again instead. A band move is not counted as a failure. The run of a flag is cleared by any cycle without it and on leaving Lock, so a flag shorter than 8 cycles does nothing beyond holding off the lock count. From the input, a move takes the two synchroniser cycles and the 8 counted cycles, and the band changes on the edge that raises preset.

The logic remembers whether a band has been moved and which band was left. A flag that would move the band back to the band just left stops recovery instead, because T then lies between the two bands and the moves would cycle. A flag at the last band runs calibration once, and a second such calibration without a lock in between also stops recovery, because calibration keeps the same band.

### Stopped recovery

When recovery stops, cal_fail and STATUS bit 3 are set and the loop stays in Lock in its last band with the pump running. Window flags are no longer counted, and fl_fast, fl_slow and the time-out no longer restart the loop, so `locked` stays low while vctrl sits at its rail. A reference loss restarts the bias with the stop kept, and a write to CTRL or a sleep and wake let recovery start again.

The memory of moves and logic calibrations, and the stop itself, are cleared when `locked` rises, when a calibration starts after reset, a CTRL write or a reference loss in calibration, and on wake. A loop whose flag clears can therefore still lock, and a wake tries the moves again.

### Standby

A sleep is taken through two flip-flops. The logic then drops obuf_en, preset, line_en, pfd_en, fld_en and cp_en on one clk8 edge and bias_en on the next, so the bias and linebias stay up until the line, the pump and the buffers are off. `stop` rises on the falling edge of clk8 that follows, half a cycle after bias_en falls. `stop` closes refbuf's gate, so clk8 stops low. When sleep falls, `stop` clears at once without a clock, and the logic wakes through the sequence above when clk8 returns. A sleep that arrives during calibration is taken when calibration ends. A sleep that arrives while a window flag is being counted waits until the flag drops or its move is committed (band changed or calibration requested, with preset raised), so the move is never lost and the wake continues from it. Band, trims, sect_fail, cal_done and the lane codes are kept.

### Reference loss

A lost reference stops clk8, so the logic acts on it when the reference returns. The PFD's missing-edge guard then holds reflost high until bias_en falls. On reflost in lock or in calibration the logic drops bias_en and obuf_en for one cycle, which clears reflost, and starts again from the settling count. A loss in lock counts as a failure and keeps the codes, and a loss in calibration runs calibration again from band 0. Where the guard does not watch the reference during calibration, the count in progress runs on without its window closing, so it overflows. An overflow in the trim search, or a band in which an overflowed count stands beside a count below 256, restarts calibration from band 0. A loss shorter than about 200 T during a count leaves that count high without an overflow and is not seen.

## Lanes

A lane's position p (0 to 95) lies between phases k = p / 8 and k + 1 (p11 to p0 wraps), at p mod 8 eighths of the way. On an even k the selects are sele = selo = k / 2 and the odd weight is p mod 8. On an odd k, selo = (k - 1) / 2, sele = (k + 1) / 2 mod 6 and the odd weight is 8 - p mod 8. A lane moves by one weight line a clk8 cycle the shorter way round to its requested position. A select changes only in a cycle in which its tap has zero weight before and after the edge, so a step across a phase spends one extra cycle at that phase.

## Registers

Addresses not listed read 0. Writes to read-only registers are ignored.

| Addr | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CTRL | W | 0 | 0 | write 1 to run a new calibration, taken at the next preset |
| 0x1 | TIMING | RW | 4:0 | 9 | settling count after bias_en, in clk8 cycles |
| | | | 7:5 | 3 | preset cycles (0 acts as 1) |
| | | | 15:8 | 128 | lock time-out in clk8 cycles, at least 34 |
| 0x2 to 0x5 | LANE0 to LANE3 | RW | 6:0 | 0 | requested position, a value above 95 is ignored |
| | | R | 14:8 | 0 | present position |
| 0x6 | STATUS | R | 0 | 0 | locked |
| | | | 1 | 0 | cal_done |
| | | | 2 | 0 | cal_fail |
| | | | 3 | 0 | recovery stopped |
| | | | 7:4 | 0 | sect_fail |
| | | | 9:8 | 0 | band |
| | | | 11:10 | 0 | failures since the last lock |
| | | | 14:12 | 0 | state: 0 bias, 1 preset, 2 calibrate, 3 lock, 4 sleep, 5 standby |
| 0x7 | TRIMS | R | 15:0 | 0x8888 | trim3, trim2, trim1, trim0 from the top nibble down |
| 0x8 to 0xB | COUNT0 to COUNT3 | R | 8:0 | 0 | each section's count at its final trim |
| 0xC | TARGET | R | 10:0 | 0 | sum of the kept band's four counts at mid trim |
| 0xD | WINDOW | R | 0 | 0 | vlow, synchronised |
| | | | 1 | 0 | vhigh, synchronised |
| | | | 7:4 | 0 | band moves since the last calibration, held at 15 |

## Verification

`python3 benches/logic.py` lints the RTL with Verilator, synthesises it in Yosys and fails on a latch, runs the cocotb testbench in tb/ on Icarus against the model's plant (model/plant.py), and runs the reset test (tb/reset_tb.sv), which fails on an unknown output in reset or in any cycle after it. The plant raises vlow and vhigh from its own vctrl against the window monitor's thresholds in the model's parameters (vctrl_low and vctrl_high), and the cases stop with an error where the parameters lack them. It prints `failures`, `cases` and `cpu_s`.
