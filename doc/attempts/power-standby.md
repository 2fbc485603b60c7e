# Standby power

The whole IP must draw at most 30 µW at tt in standby, with the reference applied and stopped at refbuf's input gate and every enable low (benches/standby.py, power_uw). Before this work it measured 115 µW, most of it from line taps floating between the rails (see supply-standby-floating-taps).

## Off state of linebias

While `en` is low, linebias now drives vbn to vdd and vbp to vss. Every starving leg of the line is then fully on, each cell works as a plain inverter, and the quiet line settles at the rails. Series switches open the PMOS and NMOS replica diodes and the PMOS copy that feeds icp, so none of them conducts from rail to rail. The feed-forward MIM's lower plate is held at vss in standby (see linebias-wake-coupling).

## Attempts

| Attempt | Change | Run | power_uw | Where it goes |
|---|---|---|---|---|
| 1 | Off state as above | benches/standby.py, tt, schematic | 63.7 µW | vdd_dig 63.66 µW, vdd_line 0.018 µW, vdd_buf 0.010 µW, vdd_lane 0.014 µW, vdd_loop 0.011 µW |

In the last full run of the old netlist the same bench gave 96.6 µW on vdd_line, 18.7 µW on vdd_loop and nothing on vdd_dig. Now vdd_line and vdd_loop are below 0.02 µW, and vdd_dig draws a steady 35.4 µA.

That current is not drawn by the line. An operating point of the same deck put the counter's clock-gate flop (xcounter.xgate) at a metastable point, with open at 0.88 V and openb at 0.89 V, and the first counter stage near 0.37 V. In standby its clock (ringclk) stays high and cnt_rst stays low, so nothing resolves the flop during the run. With the old off state the floating taps gave the operating point a different solution. A private copy of the deck with cnt_rst held high for the first 2 ns and then low gave 0.04 µW on vdd_line, vdd_buf, vdd_lane and vdd_loop together, and −0.64 µA on vdd_dig (current into the supply) over the bench's window. The flop is not the whole cause: with its gate left open and ringclk high, the counter's first stage floats and leaks to a rail-to-rail current whichever way the flop resolves. The logic now holds cnt_rst high outside count windows, as the failure note on the counter's clock gate left open in standby records.

## Sleep and wake

A private run of the bias start-up bench's deck (linebias loaded by the line, the bias block, the idle pump and the loop filter) at tt took bias_en high at 10 ns, low at 200 ns and high again at 500 ns.

| Time | vctrl | vbn | vbp | icp | vdd_line current |
|---|---|---|---|---|---|
| 199 ns, awake | 1.2520 V | 1.0088 V | 0.5031 V | 36.02 µA | 189.0 µA |
| 300 to 499 ns, asleep | 0.8500 V | 1.8000 V | 0.0000 V | 0 | 0.04 µA |
| 550 ns, awake | 1.2520 V | 1.0087 V | 0.5031 V | 36.01 µA | 189.0 µA |
| 699 ns, awake | 1.2516 V | 1.0078 V | 0.5031 V | 36.01 µA | 188.9 µA |

vctrl returns to its held value within 0.1 mV after 50 ns. The later drift of 0.4 mV over 150 ns was not traced further. The rails settle within 1 % about 20 ns after the wake at tt. The bias start-up bench at ss gave 44.5 ns (limit 60 ns), with the pump's vcp the slowest trace.
