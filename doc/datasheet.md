# PROPEL datasheet

PROPEL is a twelve-phase delay-locked receive clock in SKY130 for a SerDes receiver. It locks a line of twelve current-starved inverters to one period of a 400 to 600 MHz reference and gives twelve phases T/12 apart, from which each lane's interpolator places its sampling clock in steps of T/96. The section calibration rings each section of three cells, counts the ring for 64 reference cycles and picks the band and the section trims from the counts.

Every figure below names its source and its run. "Schematic" means the hand-written SPICE netlists simulated in ngspice with junction areas and estimated wire loads from the floor plan (doc/floorplan.md). "Model" means the edge model fitted at that corner to block simulations made in the same run. Nothing here comes from an extracted layout, because no block is drawn yet. Unless a row says otherwise, the run is the sign-off run of commit 742797d (`signoff run signoff/propel.toml` on this machine).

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
| p0 to p11 | out | phases |
| lane0 | out | lane 0 clock |
| vctrl | analog | control voltage on the loop capacitor, for observation only |
| vdd_line, vdd_buf, vdd_lane, vdd_loop, vdd_dig, vss | supply | line and linebias, phase buffers, lanes, PFD with pump and bias, digital blocks |

## Characteristics

Conditions are the corner's supply and temperature, 500 MHz and trims at mid code unless a row says otherwise. A blank cell is a point that was not run.

| Characteristic | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lock on transistors from preset, 500 MHz | locks | locks, D − T +1.71 ps over the hold window | | | schematic, loop (whole run) |
| Lock at 400, 500, 600 MHz | locks | 500 and 600 MHz | 400 MHz; 600 MHz does not lock | not shown | schematic with the model's settling run, loop |
| Static phase error, last tap | 40 ps | 1.71 ps | | | schematic, loop |
| Loop bandwidth, widest over bands and rates | 40 MHz | 19.0 MHz | 10.2 MHz | 28.1 MHz | model, model |
| Loop bandwidth on transistors | 12 to 18 MHz at tt 500 | not measured | not measured | not measured | schematic, loop |
| Model against transistors, phase step | 20 % | 10.4 % at 600 MHz | 18.3 % at 400, 6.2 % at 600 MHz | | loop |
| Lowest lockable reference | 400 MHz | 299 MHz | 263 MHz | 356 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 811 MHz | 606 MHz | 1093 MHz | schematic, bands |
| Least band overlap | 10 % | 30.6 % | 16.3 % | 39.6 % | schematic, bands |
| Tap spacing after trim, mismatch samples | 10 ps | 10.2 to 15.0 ps (5 of 30 samples gave a figure) | | | schematic, spacing |
| Tap spacing before trim, same samples | | 9.9 to 16.6 ps | | | schematic, spacing |
| Last-tap displacement, 30 mV at 25 MHz on the supply | 50 ps | 187 ps at 400 MHz | | | schematic, ripple |
| Random jitter, last tap, 100 kHz to 250 MHz | 4 ps rms | 2.57 ps | 1.38 ps | 2.68 ps | model estimate, model |
| Relock from standby to within 20 ps | 200 T | 166 T | 160 T | 163 T | model, model |
| Start codes ending in a false lock | 0 | 15 of 108 | 18 of 108 | 9 of 108 | model, model |
| Active power, one lane | 4 mW | 4.07 mW | | | schematic, loop |
| Standby power | 30 µW | 115 µW | | | schematic, standby |
| Pole of vctrl to vbn and vbp | 72 MHz | 16.0 MHz | 13.9 MHz | | schematic, cell |
| Rise less fall of a line cell, worst | 2 ps | 11.8 ps | 32.7 ps | | schematic, cell |
| Ring half period against its section | 3 % | 10.5 % | 6.0 % | | schematic, cell |
| Trim step, band 1 at vcal | 0.8 % | 0.92 %, +9.4 to −5.7 % | 0.77 %, +7.5 to −4.8 % | | schematic, cell |
| Supply sensitivity of the line delay | 0.5 | 1.09 | 1.32 | | schematic, cell |
| Line and linebias power | | 0.81 mW | 0.75 mW | | schematic, cell |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | schematic, counter |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | schematic, pfd |
| Last reference edge to reflost, calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | schematic, pfd |
| Pump up and down match, 0.5 to 1.2 V | 4 % | 0.64 % | 1.53 % | 0.49 % | schematic, cp |
| Pump current at vcal | | 65.5 µA | 54.4 µA | 80.2 µA | schematic, cp |
| vcal | | 0.849 V | 0.818 V | 0.875 V | schematic, cp |
| bias_en to settled pump, linebias and vcal | 66.7 ns | 44.3 ns | 59.5 ns | 34.1 ns | schematic, bias |
| obufi less obuf delay, cell edges | ±2 ps | −1.0 ps | −8.2 ps | +1.7 ps | schematic, buffers |
| Phase buffer delay | | 263 ps | 366 ps | 199 ps | schematic, buffers |
| Interpolator INL (stretch) | 5 ps | 45.1 ps | 135.8 ps | 16.9 ps | schematic, lane |
| Logic cases failed | 0 | 2 of 22 | | | cocotb on Icarus against the model |

At ff the cell bench stops because a section's ring output gate cannot follow the ring at the top of the control window, so its figures are missing there. The loop's bandwidth on transistors is not given, because the response to a reference phase step does not decay as a first-order loop within the run while the bias pole sits at or below the loop bandwidth. The two logic cases that fail skew one section by 12 and 25 %, which the current trim still absorbs, so no section is flagged.

## Plots

The tuning curves of the four bands at tt (doc/plots/bands_tt.png, schematic, bands), the lock transient at tt and 500 MHz, D − T by reference cycle with the hold window shaded (doc/plots/lock_tt_500.png, schematic, loop), and the phase noise of the last tap by source at 400 MHz and tt (doc/plots/phase_noise_tt.png, model estimate) all come from the sign-off run. `make plots` remakes them under build/plots and copies them here.
