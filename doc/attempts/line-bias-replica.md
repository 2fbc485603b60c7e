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

## Attempt 5, the whole benches on a candidate netlist

Attempt 4 was trimmed for power (control stage at 10 kΩ into a 1:3 PMOS mirror, the replica and the amplifier's tail halved, a 400 kΩ reference divider, the floor at 30 kΩ, the pump copy 3/0.3 µm so icp stays near 23 µA at vcal) and put in place of linebias in a private worktree. The cell and bands benches then ran at tt, ss and ff (schematic, `python3 benches/cell.py` and `benches/bands.py` with their own headers).

| Figure | tt | ss | ff | Kept netlist (sign-off run) |
|---|---|---|---|---|
| Pole, band 1 at vcal, lower rail | 124.1 MHz | 109.0 MHz | 101.2 MHz | 16.3, 19.5, 20.1 MHz |
| vbn pole at 0.5 V, band 0 (AC deck) | 42.0 MHz | 45.6 MHz | 40.8 MHz | |
| Worst rise less fall, band 1 | 14.6 ps | 32.8 ps | 35.5 ps | 11.9, 32.8, 35.3 ps |
| Ring against its section | 12.8 % | no figure | no figure | 10.2, 5.6, 17.9 % |
| Gain at the window's ends over vcal | 0.56 | | | 0.55, 0.60, 0.57 |
| Supply sensitivity (cell bench) | 0.547 | no figure | no figure | 0.349, 1.32, 0.80 |
| Ring of band 3 at 1.2 V | 1608 MHz | | | |
| Lowest lockable reference | 275.3 MHz | 225.8 MHz | 350.6 MHz | 300, 265, 356 MHz |
| Highest lockable reference | 796.7 MHz | 594.9 MHz | 1083.4 MHz | 811, 607, 1093 MHz |
| Least band overlap | 15.3 % | 9.8 % | 25.1 % | 30.0, 17.6, 40.7 % |
| Quiet linebias current, band 1 at vcal | 153 µA | | | 134 µA |

At ss the cell bench stopped because band 0 spans 2.578 to 3.271 ns and no longer reaches 400 MHz, and at ff because a ring's periods after 0.9 ns still spread by 0.31 %. Band 3 at ss runs from 1836 to 1676 ps over the whole window while its current rises by 42 %, so it is held by its core devices and more bias current buys little.

The candidate meets the pole at every corner, but it would lose lock_high (594.9 against 600 MHz) and band_overlap (9.8 against 10 %) at ss, and the benches that time rings (cell, spacing, counter and the model's fit) read their windows within about a nanosecond of a ring's start, which suited rails that barely moved in that time. With rails at 100 MHz a ring's start moves them with a time constant near 1.5 ns, so those windows must move later before the candidate can be judged. It was therefore not put into the line as it stood.

## Attempts 6 to 8, every block bench on the candidate

Attempt 6 widened the control stage's PMOS mirror (8 and 24 µm at 0.3 µm), because at ss and 1.2 V Xvi was left with 23 mV across it and the control gain collapsed, and put a real pole ahead of the rails: 10 kΩ of res_high_po from vctrl to Xvi's gate with a 4.4 × 4.4 µm MIM, which with the gate puts a pole near 200 MHz and the rails' first pole near 100 MHz at vcal. The cell bench's rings were read 3 ns after their start instead of 0.8 ns, because the faster rails settle over about 1.5 ns after a ring starts, and the ring in calibration runs for 64 T. Each bench then ran once at each corner it runs at in signoff, on the private netlist (schematic).

| Bench | tt | ss | ff | Kept netlist |
|---|---|---|---|---|
| cell: pole, skew, ring match, gain at the ends, supply | 103.8 MHz, 12.4 ps, 11.0 %, 0.54, 0.51 | 90.0 MHz, 31.9 ps, 8.1 %, 0.62, 1.38 | 98.4 MHz, 34.4 ps, 17.3 %, 0.49, 0.18 | pole and skew pending, gain met |
| cell: ring of band 3 at 1.2 V | 1622 MHz | 1213 MHz | 2201 MHz | |
| bands: lowest, highest, overlap | 285.6 MHz, 808.9 MHz, 28.3 % | 232.6 MHz, 604.6 MHz, 28.0 % | 359.0 MHz, 1094.3 MHz, 34.5 % | met |
| cp: match, start step | 0.60 %, 28.8 mV | 1.15 %, 17.8 mV | 0.40 %, 61.9 mV | start step 44.5 mV at ff |
| bias: start-up | 44.7 ns | 51.4 ns | 32.4 ns | met |
| vwin: window margin, railed error | 117 mV, 15.3 ps | 52.7 mV, 26.0 ps | 160 mV, 11.7 ps | met |
| counter: count error | 0 | 0 | 0 | met |
| pfd, buffers | reset 0.266 ns, paths −0.7 ps, obufi less obuf −1.7 ps | | | met |
| standby | 408 µW | | | 0.067 µW |
| model: jitter, relock, false locks, widest bandwidth, pole ratio | 4.24 ps, 138 T, 0, 29.1 MHz, 2.72 | | | jitter 2.54 ps |
| loop, 500 MHz | stopped, see below | | | locks |

Three faults came out of that run. In standby the amplifier's pair conducted from its mirror, held at vdd, through Xa1 and Xa2 into vbp, held at vss, because the reference divider's switch at the bottom let vmid rise to vdd. Moving the switch to the top, so vmid falls with en, closes that path. The loop deck's operating point, with the deck's initial conditions on the PFD, settled in a false state with vbn at 0.09 V and the enable inverter at mid-rail. A nodeset of vdd/2 on vbn and vbp avoids it, and the loop bench would need that nodeset. The model's jitter estimate rose from 2.54 to 4.24 ps at tt and 400 MHz, almost all of it from the bias path (4.03 ps), and the pump's start step at ff went over its 60 mV.

Attempt 7 took the control stage back to 5 kΩ into a 1:1.5 mirror and the pole resistor to 3 kΩ with an 8 × 8 µm MIM. The model at tt gave 4.02 ps (bias path 3.84 ps), a widest bandwidth of 19.3 MHz and a pole ratio of 4.05. Attempt 8 added a 16 × 16 µm MIM on vmid and then three times the amplifier's tail current, and was judged on the noise of vbp alone.

A noise run of the line at its operating point (tt, band 0, vctrl 0.75 V, rails loaded by the cells) shows where the jitter comes from.

| Frequency | vbp, kept netlist | vbp, attempt 8 with the vmid MIM | vbn, kept netlist | vbn, attempt 7 |
|---|---|---|---|---|
| 1 MHz | 13.3 nV/√Hz | 124 nV/√Hz | | |
| 10 MHz | 9.0 nV/√Hz | 52.5 nV/√Hz | 27.3 nV/√Hz | 17.8 nV/√Hz |
| 40 MHz | 4.7 nV/√Hz | 39.2 nV/√Hz | | |
| 100 MHz | 3.7 nV/√Hz | 44.0 nV/√Hz (36.3 with three times the tail) | 8.1 nV/√Hz | 9.2 nV/√Hz |

vbn is as quiet as before. vbp carries ten times the kept netlist's noise across the band, falling as 1/f below 10 MHz and peaking near the amplifier loop's crossing at 100 MHz. The amplifier's input pair (6/0.3 µm at about 3.5 µA each) and its mirror are small, and the replica gives the loop little gain at 100 MHz, so their noise reaches vbp almost undivided. Note that the model's own noise run takes linebias without the line, so the rails have no gate load there. For the diode rails of the kept netlist that changes little, but it leaves the amplifier without the load that compensates it.

## Conclusion of these attempts

With the amplifier on vbp the rails reach 90 to 104 MHz at vcal at every corner, and every block bench but standby (mended in attempt 8), the pump's start step at ff and the model holds its rows. The amplifier's noise is what stops it. A low-noise amplifier needs input devices of several hundred µm² and more tail current, and the active power would already be about 3.97 mW with this candidate. The other route keeps a diode on vbp and cuts the rail's load instead: the PMOS trim leg of code 8 is 0.84 pF of the 1.54 pF on vbp, and trim units at a shorter length would take most of it away. The latest candidate, attempt 8 with the standby fix and the vmid MIM, is kept here so that the next attempt starts from it.

```
.subckt linebias vctrl en vbn vbp icp vdd vss

* enable
Xienn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vctrl to current
* a real pole ahead of the rails keeps each cycle's pump charge out of the line's delay
Xrf vctrl vg vss sky130_fd_pr__res_high_po_0p35 l=3.3 $ about 3 kohm
Xcf vg vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ with Xvi's gate a pole near 200 MHz, so the rails' first pole sits near 100 MHz
Xvi pref vg vs vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short and wide, conducts from below 0.5 V at ff and -40 C
Xrvi vs ve vss sky130_fd_pr__res_high_po_0p35 l=5.5 $ about 5 kohm, sets the control gain
Xvie ve en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so Xvi keeps its drain headroom at the top of the window at ss
Xpm vbn pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3 times the control current into the vbn diode
Xpoff pref en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vbn, the nmos replica diode
* its own conductance drives the rail, so it is fed directly and not through vbp
Xdn dnd vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 0.45 mS against 0.7 pF of legs
Xdne vbn en dnd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, vbn leaves it only about 0.9 V of drive

* floor current, keeps the slowest band running at the bottom of the window
Xrs vdd rsx vss sky130_fd_pr__res_high_po_0p35 l=33 $ about 30 kohm
Xrse rsx en vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos replica held at vmid by the amplifier, so the pmos legs carry the nmos legs' current
Xrn xp vbn rnd vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a quarter of the diode
Xrne rnd en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1.8 ad=0.522 as=0.522 pd=3.98 ps=3.98 $ 3 times the nmos, as in the cells

* reference for the replica, half of vdd so the replica's legs see equal drain voltages
* its switch is at the top, so vmid falls in standby and the amplifier's pair cannot conduct
Xrme rmt enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrm1 rmt vmid vss sky130_fd_pr__res_high_po_0p35 l=220 $ about 200 kohm
Xrm2 vmid vss vss sky130_fd_pr__res_high_po_0p35 l=220
Xcm vmid vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ filters the divider's noise, which the amplifier would pass to vbp

* amplifier, nmos pair into a pmos mirror, its output is the vbp rail
* the rail's gate load is its compensation, and the replica gives it the gain that a diode lacks
Xat atl atg vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xag atg atg vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xagr vdd agx vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 90 kohm, tail about 7 uA
Xage agx enb atg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1 am xp atl vss sky130_fd_pr__nfet_01v8 L=0.3 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa2 vbp vmid atl vss sky130_fd_pr__nfet_01v8 L=0.3 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xa3 am am vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa4 vbp am vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump reference
Xcp cpd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xcpe cpd en icp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both types, because the pump can hold icp too high for an nmos alone
Xcpf cpd enb icp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
* vbn goes to vdd and vbp to vss, so every cell is a plain inverter and the quiet line settles at the rails
* the diode, the replica and the pump copy are opened meanwhile, or they would conduct from rail to rail
Xoffn vbn en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp vbp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffa am en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends linebias
```

## Not done

The spacing and ripple benches and the whole loop were not run on any candidate, and the model ran at tt only. The rebuilt bias is not in the line, and the line's rows stand as in the sign-off run.
