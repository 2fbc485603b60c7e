# PROPEL datasheet

PROPEL is a twelve-phase delay-locked receive clock in SKY130 for a SerDes receiver. It locks a line of twelve current-starved inverters to one period of a 400 to 600 MHz reference and gives twelve phases T/12 apart, from which each lane's interpolator places its sampling clock in steps of T/96. The section calibration rings each section of three cells, counts the ring for 64 reference cycles and picks the band and the section trims from the counts.

Every figure below names its source and its run. "Schematic" means the hand-written SPICE netlists simulated in ngspice with junction areas and estimated wire loads from the floor plan (doc/floorplan.md). "Model" means the edge model fitted at that corner to block simulations made in the same run. Nothing here comes from an extracted layout, because no block is drawn yet. Unless a row says otherwise, the run is the sign-off run: `.ci/run` of commit 7a62431 in a fresh clone on this machine, whose `signoff run signoff/propel.toml` ended SIGNOFF FAIL because bandwidth_model, missed at ff by 0.66 MHz, and the MIM fault aimed at it had no pending line yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V ± 5 % |
| Temperature | −40 to 105 °C |
| Reference | 400 to 600 MHz, 500 MHz nominal |
| Phase load | 50 fF on each of p0 to p11, plus the lanes' interpolators |
| Process corners simulated | tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high R and C), ff (1.89 V, −40 °C, low R and C) |

## Pins

propel.sp holds the IP with lane 0. Further lanes are further interp instances on p0 to p11. The logic that drives these pins, with its own ports and register map, is described in rtl/README.md.

| Pin | Direction | Function |
|---|---|---|
| ref | in | reference clock |
| stop | in | closes the reference gate and holds div8 in reset (standby) |
| bias_en | in | bias, vcal and linebias on |
| line_en | in | passes the reference into the line, retimed on its falling edge |
| pfd_en, cp_en | in | phase detector and charge pump on |
| preset | in | drives vctrl to vcal |
| obuf_en | in | phase buffers on |
| fld_en, fld_rst | in | false-lock detector on, and its flags cleared |
| cnt_en, cnt_rst | in | ring counter gate and clear |
| ring0 to ring3 | in | close one section as a ring |
| band0, band1 | in | coarse band, 0 slowest |
| s0trim0 to s3trim3 | in | four bits of trim for each section, code 8 at mid, higher faster |
| lane_en, sele0 to sele2, selo0 to selo2, w0 to w7 | in | lane 0: even and odd selects and thermometer weights |
| clk8 | out | reference divided by eight, for the logic |
| q0 to q8, ovf | out | ring count and overflow |
| fl_fast, fl_slow, early, late | out | false-lock and lock-window flags |
| reflost | out | missing-reference guard, about 1.5 T after the last reference edge whenever bias_en is high, held until bias_en falls |
| vlow, vhigh | out | vctrl below or above the control window, from the window monitor, 0 while bias_en is low |
| p0 to p11 | out | phases |
| lane0 | out | lane 0 clock |
| vctrl | analog | control voltage on the loop capacitor, for observation only |
| vdd_line, vdd_buf, vdd_lane, vdd_loop, vdd_dig, vss | supply | line and linebias, phase buffers, lanes, PFD with pump and bias, digital blocks |

## Characteristics

Conditions are the corner's supply and temperature, 500 MHz and trims at mid code unless a row says otherwise. A blank cell is a point that was not run.

| Characteristic | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lock on transistors, released off lock, 500 MHz | locks | held +11.4 to +11.8 ps for 60 cycles; not counted, because the step's answer was not fitted | | | schematic, loop |
| Lock at 400, 500, 600 MHz | locks | none counted | 400 MHz | 400, 500 and 600 MHz | schematic, loop |
| Static phase error, last tap | 40 ps | +22.5 ps at 400, +11.4 ps at 500 MHz | | +0.9, +5.4 ps at 500, 600 MHz | schematic, loop |
| Loop bandwidth, widest over bands and rates | 40 MHz | 21.7 MHz | 8.1 MHz | 40.7 MHz | model, model |
| Loop bandwidth on transistors, 175 ps step | 12 to 18 MHz at tt 500 | 16.8 MHz at 400, 6.1 at 600 | 6.5, 2.2, 0.74 MHz at 400, 500, 600 | 32.3, 43.8, 29.1 MHz at 400, 500, 600 | schematic, loop |
| Loop gain a cycle, 175 ps step | 0.05 | 0.231 at 400, 0.058 at 600 | 0.095, 0.027, 0.0076 | 0.348, 0.425, 0.224 | schematic, loop |
| Model against transistors, phase step | 20 % | 9.1 % at 400, 2.1 % at 600 | 3.4, 1.7, 1.1 % | 7.5, 3.6, 5.4 % | model and schematic, loop |
| Pump-off D − T at the model's lock vctrl | 20 ps | 1.4, 2.1, 0.2 ps at 400, 500, 600 MHz | 5.4, 1.4, 3.8 ps | 1.1, 0.6, 3.3 ps | schematic, loop |
| Lowest lockable reference | 400 MHz | 271.8 MHz | 235.5 MHz | 332.6 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 805.8 MHz | 603.8 MHz | 1087.3 MHz | schematic, bands |
| Least band overlap | 10 % | 29.0 % | 19.2 % | 37.5 % | schematic, bands |
| Tap spacing after trim, 10 mismatch samples a rate | 10 ps | 6.7 to 14.1 ps at 400, 5.8 to 12.4 at 500, 7.2 to 12.6 at 600 MHz | | | schematic, spacing |
| Last-tap displacement, 30 mV at 25 MHz on the supply | 50 ps | 167.6, 129.9, 122.9 ps at 400, 500, 600 MHz | 160.1, 133.1 ps at 500, 600 MHz | 167.6, 108.0 ps at 400, 600 MHz | schematic, ripple |
| Random jitter, last tap, 100 kHz to 250 MHz | 4 ps rms | 2.12 ps | 1.26 ps | 2.90 ps | model estimate, model |
| Relock from standby to within 20 ps | 200 T | 143 T | 170 T | 140 T | model, model |
| Start codes ending in a false lock | 0 | 0 of 108 | 0 of 108 | 0 of 108 | model, model |
| Active power, one lane, 500 MHz | 4 mW | 3.99 mW | 3.60 mW | 4.17 mW | schematic, loop |
| Active power, one lane, 400 and 600 MHz | | 3.13 and 4.43 mW | 3.03 and 3.85 mW | 3.32 and 5.04 mW | schematic, loop |
| Standby power | 30 µW | 0.062 µW | | | schematic, standby |
| Pole of vctrl to vbn and vbp | 72 MHz | 82.7 MHz | 72.8 MHz | 75.5 MHz | schematic, cell |
| Rise less fall of a line cell, worst | 2 ps | 15.0 ps | 28.9 ps | 34.2 ps | schematic, cell |
| Ring half period against its section | 3 % | 9.80 % | 5.03 % | 18.7 % | schematic, cell |
| Trim step, band 1 at vcal | 0.8 % | 0.77 % | 0.63 % | 0.91 % | schematic, cell |
| Trim step and range, band 0 at vcal, 500 MHz | 0.8 %, ±6 % | 2.15 %, +23.6 to −12.7 % | | | schematic, a private deck recorded with the trim-step attempts |
| Supply sensitivity of the line delay, band 0 | 0.5 | 1.25 | 1.63 | 0.71 | schematic, cell |
| Supply sensitivity that the 25 MHz ripple implies | 0.5 | 1.96 to 2.22 | 2.24 to 2.27 | 2.04 to 2.12 | schematic, ripple |
| Ring of band 3 at 1.2 V | 1200 MHz | 1617 MHz | 1212 MHz | 2184 MHz | schematic, cell |
| Tap spacing after trim, nominal devices, 500 MHz | 10 ps | 5.88 ps | 14.31 ps | 17.72 ps | schematic, spacing |
| Line and linebias power | | 0.90 mW | 0.80 mW | 1.00 mW | schematic, cell |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | schematic, counter |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | schematic, pfd |
| Last reference edge to reflost, calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | schematic, pfd |
| Pump up and down match, 0.5 to 1.2 V | 4 % | 0.63 % | 1.20 % | 0.48 % | schematic, cp |
| Pump current at vcal | | 62.4 µA | 52.4 µA | 75.8 µA | schematic, cp |
| vcal | | 0.849 V | 0.818 V | 0.875 V | schematic, cp |
| bias_en to settled pump, linebias and vcal | 66.7 ns | 34.8 ns | 19.9 ns | 15.4 ns | schematic, bias |
| Window monitor thresholds | | 0.323 and 1.317 V | 0.307 and 1.253 V | 0.340 and 1.382 V | schematic, vwin |
| Window monitor supply, en high | 5 µA | 3.2 µA | 2.8 µA | 4.0 µA | schematic, vwin |
| obufi less obuf delay, cell edges | ±2 ps | −1.1 ps | −5.3 ps | +1.1 ps | schematic, buffers |
| Phase buffer delay | | 264 ps | 363 ps | 200 ps | schematic, buffers |
| Interpolator INL (stretch) | 5 ps | 52.7 ps | 141.3 ps | 23.2 ps | schematic, lane |
| Logic cases failed | 0 | 3 of 32 | | | cocotb on Icarus against the model |
| Bands kept at one temperature extreme that miss T at the other, 400 to 600 MHz | 0 | 1 of 6 | 3 of 6 | 1 of 6 | schematic, bands.py --temperature outside CI |

The loop is released off lock at every corner and rate, with vctrl preset where the model refitted to the running line puts D 8 % of T slow, and one 175 ps reference step after the hold. It counts as locked only when D − T comes within 20 ps and stays there for 16 cycles, in a run of five time constants of the gain fitted to the step, with the line's gain at the lock point at least a third of its gain at vcal. Where the fits with the rails' pole fitted and held disagree by more than 20 %, no bandwidth, gain or model agreement is given and the point is not locked. Where D − T still moves over the cycles it is read from, no static error is given. At tt and 500 MHz the transistors held D − T at +11.4 to +11.8 ps for 60 cycles, but the answer to the step, a peak of 17 ps decaying within six cycles, was not fitted, so the point is not counted as locked. The loop deck's time step of T/50 biases D by 13 to 18 ps against a 5 ps step, which is of the size of the static errors at tt. Of the three logic cases that fail, section_out_of_range skews one section by 12 %, which band 0's wide trim still absorbs, and the two window cases follow the bands that moved with the rebuilt bias.

## Plots

The tuning curves of the four bands at tt (doc/plots/bands_tt.png, schematic, bands), the lock transient at tt and 500 MHz, D − T by reference cycle with the hold window shaded (doc/plots/lock_tt_500.png, schematic, loop), and the phase noise of the last tap by source at 400 MHz and tt (doc/plots/phase_noise_tt.png, model estimate) were taken from the sign-off run's bands, loop and model folders at tt. `make plots` remakes them under build/plots and copies them here.
