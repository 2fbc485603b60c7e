# PROPEL datasheet

PROPEL is a twelve-phase delay-locked receive clock in SKY130 for a SerDes receiver. It locks a line of twelve current-starved inverters to one period of a 400 to 600 MHz reference and gives twelve phases T/12 apart, from which each lane's interpolator places its sampling clock in steps of T/96. The section calibration rings each section of three cells, counts the ring for 64 reference cycles and picks the band and the section trims from the counts.

Every figure below names its source and its run. "Schematic" means the hand-written SPICE netlists simulated in ngspice with junction areas and estimated wire loads from the floor plan (doc/floorplan.md). "Model" means the edge model fitted at that corner to block simulations made in the same run. The section is drawn, and its extracted ring in band 3 at 1.2 V runs at 883, 666 and 1190 MHz at tt, ss and ff (section ring bench). With the drawn section the line fails to reach 600 MHz at any corner or 400 MHz at ss, and the loop fails to lock at tt and 500 MHz. Every lock, phase error, relock and power figure below is from the schematic section. Unless a row says otherwise, the run is the sign-off run: `.ci/run` of commit 2d5929b in a fresh clone on this machine, whose `signoff run signoff/propel.toml` ended SIGNOFF FAIL on line_pole at ss alone, read against the cell bench's source. The commit after it reads the rails against vctrl, and the pole row gives those figures.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V ± 5 % |
| Temperature | −40 to 105 °C |
| Reference | 400 to 600 MHz, 500 MHz nominal |
| Phase load | 50 fF on each of p0 to p11 in all, of which the 29 fF phase wire is inside propel, so 21 fF outside it, plus any further lanes' interpolators |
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
| Lock on transistors, released off lock, 500 MHz | locks | locks, +7.5 ps static | | | schematic, loop |
| Lock at 400, 500, 600 MHz | locks | 400, 500 and 600 MHz | none counted | 400, 500 and 600 MHz | schematic, loop |
| Static phase error, last tap | 40 ps | +12.9, +7.5, +1.1 ps at 400, 500, 600 MHz | +14.3, +18.5 ps at 400, 500 MHz | +7.6, +10.5, +5.0 ps | schematic, loop |
| Loop bandwidth, widest over bands and rates | 40 MHz | 22.6 MHz | 14.5 MHz | 38.3 MHz | model, model |
| Loop bandwidth on transistors, 175 ps step | 12 to 18 MHz at tt 500 | 15.5, 11.4, 9.2 MHz at 400, 500, 600 | 5.5 MHz at 600 | 28.7, 30.0, 24.1 MHz at 400, 500, 600 | schematic, loop |
| Loop gain a cycle, 175 ps step | 0.05 | 0.195, 0.134, 0.085 | 0.052 at 600 | 0.312, 0.273, 0.199 | schematic, loop |
| Model against transistors, phase step | 20 % | 5.8, 4.0, 3.1 % | 5.1 % at 600 | 5.5, 6.7, 4.4 % | model and schematic, loop |
| Pump-off D − T at the model's lock vctrl | 20 ps | 0.3, 1.5, 1.1 ps at 400, 500, 600 MHz | 2.2, 1.6, 1.2 ps | 4.0, 0.5, 0.8 ps | schematic, loop |
| Lowest lockable reference | 400 MHz | 271.8 MHz | 235.5 MHz | 332.6 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 805.8 MHz | 603.8 MHz | 1087.3 MHz | schematic, bands |
| Least band overlap | 10 % | 29.0 % | 19.2 % | 37.5 % | schematic, bands |
| Tap spacing after trim, 10 mismatch samples a rate | 10 ps | 6.7 to 14.1 ps at 400, 5.9 to 12.4 at 500, 7.2 to 12.6 at 600 MHz | | | schematic, spacing |
| Last-tap displacement, 30 mV at 25 MHz on the supply | 50 ps | 173.5, 131.8, 126.1 ps at 400, 500, 600 MHz | 193.1, 162.9, 134.0 ps | 178.7, 142.9, 111.7 ps | schematic, ripple |
| Random jitter, last tap, 100 kHz to 250 MHz | 4 ps rms | 2.10 ps | 1.25 ps | 2.87 ps | model estimate, model |
| Relock from standby to within 20 ps | 200 T | 144 T | 173 T | 141 T | model, model |
| Start codes ending in a false lock | 0 | 0 of 108 | 0 of 108 | 0 of 108 | model, model |
| Active power, one lane, 500 MHz | 4 mW | 3.98 mW without the logic, whose power is not measured; the logic's 0.3 mW budget would give 4.28 mW, over the limit | 3.61 mW | 4.15 mW | schematic, loop |
| Active power, one lane, 400 and 600 MHz | | 3.13 and 4.42 mW | 3.03 and 4.00 mW | 3.32 and 5.02 mW | schematic, loop |
| Standby power | 30 µW | 0.072 µW | | | schematic, standby, run alone on commit 8a77630 |
| Standby power after a reference loss cut a count, counter held 20 µs | 30 µW | 0.079 µW | | | schematic, standby, run alone on commit 8a77630 |
| Pole of vctrl to vbn and vbp | 72 MHz | 83.8 MHz | 74.6 MHz | 75.6 MHz | schematic, cell, run alone on the commit after the sign-off run |
| Rise less fall of a line cell, worst | 2 ps | 15.0 ps | 28.9 ps | 34.2 ps | schematic, cell |
| Ring half period against its section | 3 % | 9.80 % | 5.03 % | 18.7 % | schematic, cell |
| Trim step, band 1 at vcal | 0.8 % | 0.77 % | 0.63 % | 0.91 % | schematic, cell |
| Trim step and range, band 0 at vcal, 500 MHz | 0.8 %, ±6 % | 2.15 %, +23.6 to −12.7 % | | | schematic, a private deck recorded with the trim-step attempts |
| Supply sensitivity of the line delay, band 0 | 0.5 | 1.26 | 1.64 | 0.79 | schematic, cell |
| Supply sensitivity that the 25 MHz ripple implies | 0.5 | 1.99 to 2.27 | 2.21 to 2.33 | 2.12 to 2.26 | schematic, ripple |
| Ring of band 3 at 1.2 V | 1200 MHz | 1617 MHz | 1212 MHz | 2184 MHz | schematic, cell |
| Tap spacing after trim, nominal devices, 500 MHz | 10 ps | 5.88 ps | 14.31 ps | 17.72 ps | schematic, spacing |
| Line and linebias power | | 0.90 mW | 0.80 mW | 1.00 mW | schematic, cell |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | schematic, counter |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | schematic, pfd |
| Last reference edge to reflost, calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | schematic, pfd |
| Pump up and down match, 0.5 to 1.2 V | 4 % | 0.63 % | 1.20 % | 0.48 % | schematic, cp |
| Pump current at vcal | | 62.4 µA | 52.4 µA | 75.8 µA | schematic, cp |
| vcal | | 0.849 V | 0.818 V | 0.875 V | schematic, cp |
| bias_en to settled pump, linebias and vcal, bands 0 and 3 | 66.7 ns | 35.0 ns | 38.3 ns | 23.2 ns | schematic, bias |
| Window monitor thresholds | | 0.323 and 1.317 V | 0.307 and 1.253 V | 0.340 and 1.382 V | schematic, vwin |
| Window monitor supply, en high | 5 µA | 3.2 µA | 2.8 µA | 4.0 µA | schematic, vwin |
| obufi less obuf delay, cell edges | ±2 ps | −1.1 ps | −5.3 ps | +1.1 ps | schematic, buffers |
| Phase buffer delay | | 264 ps | 363 ps | 200 ps | schematic, buffers |
| Interpolator INL (stretch) | 5 ps | 52.7 ps | 141.3 ps | 23.2 ps | schematic, lane |
| Logic cases failed | 0 | 3 of 33 | | | cocotb on Icarus against the model, run alone on commit 8a77630 |
| Bands kept at one temperature extreme that miss T at the other, 400 to 600 MHz | 0 | 0 of 6 | 0 of 6 | 0 of 6 | schematic, bands.py --temperature outside CI, line netlists of commit 4f8b678 |

The loop is released off lock at every corner and rate, with vctrl preset where the model refitted to the running line puts D 8 % of T slow, and one 175 ps reference step after the hold. It counts as locked only when D − T comes within 20 ps and stays there for 16 cycles, in a run of five time constants of the gain fitted to the step, with the line's gain at the lock point at least a third of its gain at vcal. Where the fits with the rails' pole fitted and held disagree by more than 20 %, no bandwidth, gain or model agreement is given and the point is not locked (ss at 400 and 500 MHz). Where D − T still moves over the cycles it is read from, no static error is given (ss at 600 MHz). At ss and 600 MHz the loop gain is 0.052 a cycle but the step's answer is about half the size a linear loop of that gain gives, so the lock test takes 0.029 a cycle and the run of 100 cycles is too short. The loop filter switches part of its MIM off as the band rises (0.739, 0.482, 0.180 and 0.112 pF on vctrl in bands 0 to 3 at tt), so that the loop gain holds up in the upper bands, where the line's gain is low. The pole row's figures read each rail against vctrl, and the sign-off run read them against the cell bench's source (81.7, 71.2 and 75.5 MHz). Standby power leaves out the logic's leakage, which the kit's tt Liberty puts near 0.003 µW for a first estimate of its cells, and holds the ring counter clear, as the logic does outside count windows. Of the three logic cases that fail, section_out_of_range skews one section by 12 %, which band 0's wide trim still absorbs, and the two window cases follow the bands that moved with the rebuilt bias.

## Plots

The tuning curves of the four bands at tt (doc/plots/bands_tt.png, schematic, bands), the lock transient at tt and 500 MHz, D − T by reference cycle with the hold window shaded (doc/plots/lock_tt_500.png, schematic, loop), and the phase noise of the last tap by source at 400 MHz and tt (doc/plots/phase_noise_tt.png, model estimate) were taken from the sign-off run's bands, loop and model folders at tt. `make plots` remakes them under build/plots and copies them here.
