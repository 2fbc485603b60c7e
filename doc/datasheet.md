# PROPEL datasheet

PROPEL is a twelve-phase delay-locked receive clock in SKY130 for a SerDes receiver. It locks a line of twelve current-starved inverters to one period of a 400 to 600 MHz reference and gives twelve phases T/12 apart, from which each lane's interpolator places its sampling clock in steps of T/96. The section calibration rings each section of three cells, counts the ring for 64 reference cycles and picks the band and the section trims from the counts.

Every figure below names its source and its run. "Schematic" means the hand-written SPICE netlists simulated in ngspice with junction areas and estimated wire capacitance on the line's taps. Nothing here comes from an extracted layout, because no block is drawn yet, and no figure comes from the edge model, which is not built yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V ± 5 % |
| Temperature | −40 to 105 °C |
| Reference | 400 to 600 MHz, 500 MHz nominal |
| Phase load | 50 fF on each of p0 to p11, plus the lanes' interpolators |
| Process corners simulated | tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high R and C), ff (1.89 V, −40 °C, low R and C) |

## Pins

propel.sp holds the IP with lane 0. Further lanes are further interp instances on p0 to p11.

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
| reflost | out | missing-reference guard |
| p0 to p11 | out | phases |
| lane0 | out | lane 0 clock |
| vctrl | analog | control voltage on the loop capacitor, for observation only |
| vdd_line, vdd_buf, vdd_lane, vdd_loop, vdd_dig, vss | supply | line and linebias, phase buffers, lanes, PFD with pump and bias, digital blocks |

## Characteristics

CHARACTERISTICS

## Plots

The tuning curves of the four bands at tt are in doc/plots/bands_tt.png, from the bands bench (schematic, tt, trims at mid code).
