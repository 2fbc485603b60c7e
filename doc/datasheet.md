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

Conditions are the corner's supply and temperature, 500 MHz and trims at mid code unless a row says otherwise. The runs are the command benches of signoff/propel.toml, on the schematic. A blank cell was not run.

| Characteristic | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock from preset, 10 % of T off, 400, 500, 600 MHz | locks | locks at all three | 400 MHz only | 500 and 600 MHz | loop |
| Static phase error, last tap, 400, 500, 600 MHz | 40 ps | 12.9, 1.4, 0.8 ps | 1.1 ps at 400 MHz | 13.7, 5.6 ps at 500, 600 MHz | loop |
| Loop bandwidth, 400, 500, 600 MHz | 12 to 18 MHz at tt and 500 MHz | 7.7, 5.5, 1.4 MHz | 3.0 MHz at 400 MHz | 12.0, 7.7 MHz at 500, 600 MHz | loop |
| Active power, one lane, 500 MHz | 4 mW at tt | 4.09 mW | | 4.33 mW | loop |
| Lowest lockable reference | 400 MHz | 396 MHz | 354 MHz | 473 MHz | bands |
| Highest lockable reference | 600 MHz | 763 MHz | 579 MHz | 1019 MHz | bands |
| Least band overlap | 10 % | 18.8 % | 10.7 % | 21.3 % | bands |
| Line gain K_D at vcal, band 0 to 3 | | −1.32, −0.82, −0.48, −0.32 ns/V | −1.05, −0.71, −0.43, −0.28 ns/V | −1.34, −0.76, −0.43, −0.29 ns/V | bands |
| Tap spacing after trim, sample 1 | 10 ps | 20.0 ps | | | spacing |
| Tap spacing before trim, sample 1 | | 18.0 ps | | | spacing |
| Phase spacing at the buffers, sample 1 | 10 ps (stretch) | 19.5 ps | | | spacing |
| Ring count error, 64 T window | ±1 | +0.36 | −0.88 | −0.50 | counter |
| PFD reset pulse | 0.15 to 0.5 ns | 0.27 ns | 0.37 ns | 0.20 ns | pfd |
| Missing-reference guard, last edge to reflost | | 6.7 ns | 8.7 ns | 5.3 ns | pfd |
| Pump current at vctrl 0.85 V | | 99.9 µA | 99.7 µA | 100.1 µA | cp |
| Pump up and down match, 0.5 to 1.2 V | 4 % | 1.9 % | 2.6 % | 2.0 % | cp |
| Pump charge error, ±40 ps offsets | | 9.3 % | 36.7 % | 31.3 % | cp |
| Bias start-up to 1 % | 66.7 ns | 8.7 ns | 11.6 ns | 6.4 ns | bias |
| vcal | | 0.855 V | 0.831 V | 0.874 V | bias |
| Phase buffer delay | | 262 ps | 354 ps | 203 ps | buffers |
| obufi less obuf delay | ±2 ps | 0.54 ps | −0.31 ps | 0.32 ps | buffers |
| Twelve phase buffers, power | 1.3 mW share | 1.34 mW | 1.22 mW | 1.47 mW | buffers |
| Interpolator INL, 17 positions | 5 ps (stretch) | 0.61 ps | 2.26 ps | 4.46 ps | lane |
| Interpolator step | T/96 = 20.8 ps | 20.84 ps | 20.70 ps | 20.84 ps | lane |

The loop does not lock at ff and 400 MHz or ss and 600 MHz, because no band reaches those rates there, nor at ss and 500 MHz, where the kept band cannot be started 10 % of T off lock. Supply-ripple displacement, random jitter, relock time, false-lock sweeps and standby power are not measured yet. The edge model and the standby and ripple benches that give them are not built.

## Plots

The tuning curves of the four bands at tt are in doc/plots/bands_tt.png, from the bands bench (schematic, tt, trims at mid code). The lock transient at tt and 500 MHz, D − T by reference cycle after release with the ±20 ps lock band shaded, is in doc/plots/lock_tt_500.png, from the loop bench (schematic).
