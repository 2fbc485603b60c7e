# Replica-feedback line bias

The rails of the line are driven by mirror diodes today, and their first pole sits at 16 to 20 MHz (see line-bias-pole). This record covers the first attempts at a rebuilt linebias that drives both rails from low impedance. None of them is in spice/linebias.sp yet. Each was run as a private copy of the netlist, with the line, its sections, end cells, phase buffers and loads exactly as the bands bench builds them.

## Design tried

| Part | Devices | Purpose |
|---|---|---|
| vctrl to current | Xvi (20/0.15 µm) over 5 kΩ of res_high_po into a PMOS diode, mirrored 1.5 times into vbn | sets the control current without the vbp pole in its path |
| vbn | NMOS replica diode 2.4/0.3 µm fed straight from the mirror | about 0.42 mS against the 0.7 pF of legs at band 1 and code 8 |
| supply share | 38 kΩ of res_high_po from vdd into vbn | a current rising with vdd, as the architecture proposed |
| vbp | a replica pair (NMOS 1.2/0.3 µm on vbn, PMOS 3.6/0.3 µm on vbp) whose midpoint an amplifier holds at a reference, the amplifier's output being the vbp rail | the PMOS legs carry the NMOS legs' current, and vbp is driven by a feedback loop whose crossing sets its bandwidth |

The amplifier was a five-transistor stage with about 28 µA of tail current. Two forms were tried: a PMOS pair with the reference at vdd/3, which keeps the pair's headroom at 1.71 V, and an NMOS pair with the reference at vdd/2, which gives the replica's two legs equal drain voltages.

## Figures

The pole comes from the AC run of the cell bench's deck (vctrl to each rail, −3 dB, band 1, code 8, at the operating point). The supply sensitivity and the rise-less-fall figures come from a static run of the bands bench's line with vctrl from a source, two transients at vdd and at 1.02 vdd, and the delay of each of the first three cells for a rising and a falling output. Every figure is a schematic simulation.

| Attempt | Netlist | Point | vbn pole | vbp pole | Sensitivity | Rise less fall, cells 1 to 3 |
|---|---|---|---|---|---|---|
| kept | mirror diodes | tt, band 1, 0.855 V, 500 MHz | 16.2 MHz | 28.2 MHz | −1.93 | −2.2, −11.1, −8.9 ps |
| kept | mirror diodes | tt, band 0, 0.6 V, 400 MHz | | | −1.84 | +11.4, −14.7, −1.4 ps |
| 1 | PMOS pair, reference vdd/3, 10 kΩ across the replica node | tt, band 1, 0.855 V | 122 MHz | 14.1 MHz | | |
| 2 | as 1 without the 10 kΩ | tt, band 1, 0.855 V | 123 MHz | 196 MHz (0.2 dB peaking) | −1.72 | −6.8, −15.6, −12.6 ps |
| 2 | | tt, band 0, 0.6 V, 400 MHz | 66 MHz | 204 MHz | −0.38 | +84.4, +18.6, +53.7 ps |
| 2 | | ss, band 0, 0.5 V | 54 MHz | 194 MHz (6.5 dB peaking) | | |
| 2 | | ff, band 1, 0.855 V | 94 MHz | 203 MHz | | |
| 3 | as 2 without the supply share | tt, band 1, 0.855 V | | | −1.63 | +0.2, −13.2, −8.5 ps |
| 3 | | tt, band 0, 0.6 V, 400 MHz | | | | the line lost its edges |
| 4 | NMOS pair, reference vdd/2 | tt, band 1, 0.855 V | 123 MHz | 240 MHz (1.6 dB peaking) | −1.70 | −4.4, −13.5, −10.7 ps |
| 4 | | tt, band 0, 0.6 V, 400 MHz | | | −1.73 | +75.4, −0.4, +37.9 ps |
| 4 | | ff, band 0, 0.6 V, 400 MHz | | | −1.22 | +91.3, +50.4, +63.4 ps |
| 4 | | ss, band 3, 1.0 V, 600 MHz | | | −1.84 | −14.2, −23.5, −22.8 ps |

Attempt 2 was also run through the whole cell bench at tt (with the ring settling time raised from 0.8 to 3 ns in a private copy, because with the faster rails the rings at 0.5 V had not settled after 0.8 ns): pole_mhz 121.7, edge_skew_ps 23.6, ring_match_pct 17.5, ring_spread_pct 1.84, gain_end_ratio 0.545, trim step 1.12 %, supply_sensitivity 1.33 in magnitude with D falling as vdd rose, line and linebias power 0.892 mW at 500 MHz against 0.81 mW.

## Analysis

The rails can be made fast. With the vbn diode fed directly and vbp driven by the replica loop, both rails reach 120 to 240 MHz at tt in band 1, because neither rail's pole now stands in series with the other's and the amplifier's gain multiplies the conductance that drives the larger rail. At the bottom of the window the vbn diode carries little current and its pole falls to 54 to 66 MHz, and at ss the replica loop peaks by 6.5 dB there, so the amplifier needs a bias that does not fall with vctrl and a compensation that holds at low current.

The supply share makes the sensitivity worse, not better. The kept line already shows −1.84 to −1.93 in this static run, and the cells on fixed gate voltages give about −1.15 (supply-sensitivity). A starved cell's delay on a slow input goes more as the core threshold times C over I than as C·vdd/I, so a higher supply speeds the cells even at a constant leg current. A current that rises with vdd adds to that. The correction must lower the legs' current as vdd rises, by about 10 % for a 2 % step, which is the direction found in the supply-sensitivity attempts.

The replica does not hold rise and fall together. At band 1 the rise is 4 to 16 ps faster than the fall, much as before. At band 0 and 0.6 V the first and third cells rise 38 to 91 ps slower than they fall. In band 0 the trim legs at code 8 are about a third of each cell's leg width, and their PMOS to NMOS width ratio is 2 where the driven legs and the replica have 3, so a replica of the driven legs sets the wrong PMOS current where the trim legs weigh most. The old diode replica at its own gate voltage hid part of this. A replica that includes the trim legs in their mid-code ratio, or trim legs with the driven legs' ratio, is the next step, together with the negative supply share.

## Not done

The loop, spacing, ripple, cp, bias and vwin benches were not run on any of these netlists, and no attempt was run at ss or ff through the whole cell bench. The rebuilt bias was therefore not put into the line, and the line's rows stand as in the sign-off run.
