# Replica-feedback line bias

The rails of the line were driven by mirror diodes in cascade, and their first pole sat at 16 to 20 MHz (see line-bias-pole). This record covers the attempts at a rebuilt linebias that drives both rails from low impedance. Attempt 10 is the one in the line. Each was run as a private copy of the netlist, with the line, its sections, end cells, phase buffers and loads exactly as the bands bench builds them.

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

## Attempt 9, diode rails with short PMOS trim units

This attempt keeps a diode on each rail and makes both rails fast by feeding each one directly and by cutting the load on vbp. It was run as a candidate in the worktree's netlists, and every figure below is a schematic simulation.

### What was changed

The PMOS trim units of the three section cells (Xr1p0 to Xr3p3) and of the end cell's fixed legs (Xr1p0 to Xr1p3) went from 0.84/1.3 µm to 0.42/0.65 µm. W/L, the unit counts and nf are unchanged, and the gate area of each unit is a quarter of what it was. The NMOS trim units stay at 0.42/1.3 µm.

linebias was rebuilt without the cascade and without the feed-forward MIM.

| Part | Devices | Purpose |
|---|---|---|
| vctrl to current | Xvi (20/0.15 µm) over 5 kΩ, unchanged, into a PMOS reference diode Xpd (3/0.3 µm) | a light node, so neither rail's pole stands in series with the other's |
| vbn | PMOS copy Xmp (3.45/0.3 µm) from the reference into an NMOS diode of 1.84/0.3 µm, 1.15 times the old diode | about 0.34 mS at tt against about 0.67 pF of legs |
| vbp | a scaled copy of the control stage, Xvp (42/0.15 µm over 2.4 kΩ), straight into a PMOS diode of 10.08/0.3 µm, 2.1 times the old diode | about 0.60 mS at tt against about 1.0 pF |
| floor | 40 kΩ from vdd into vbn and 15 kΩ from vbp to vss, each switched | the same share of each rail's current as the old floor had |
| pump reference | PMOS 2.4/0.3 µm on vbp, unchanged | icp 22.5 µA at tt and vcal (23.3 µA before) |
| off state | Xoffn, Xoffp, Xpoff and a switch in every branch | vbn to vdd, vbp to vss, no DC path |

The diodes have the old diodes' current density, so vbn and vbp sit where they did (0.907 V and 0.612 V at tt and vcal against 0.910 V and 0.606 V) and the legs carry the same current.

### Figures

The rail poles in the first rows come from the AC run of the bands bench's line at its operating point (band 1, code 8). The other rows are the whole benches, each run once at each corner (`benches/cell.py`, `bands.py`, `cp.py`, `bias.py`, `standby.py` and `model.py`). The kept netlist's figures come from the same benches on this machine, or from the sign-off run where marked.

| Figure | tt | ss | ff | Kept netlist |
|---|---|---|---|---|
| vbn pole, band 1 at vcal | 84.8 MHz | 98.2 MHz | 76.4 MHz | 16.2 MHz at tt |
| vbp pole, band 1 at vcal | 90.6 MHz | 74.5 MHz | 110.0 MHz | 28.2 MHz at tt |
| vbn and vbp poles, band 0 at 0.5 V | 46.4, 102 MHz | 54.9, 86.7 MHz | | |
| Supply current of line and linebias, quiet, band 1 at vcal | 206.9 µA | 180.7 µA | 248.6 µA | 134.1, 118.5, 164.0 µA |
| cell: pole | 84.4 MHz | 73.7 MHz | stopped, see below | 16.3 MHz at tt (sign-off 16.3, 19.5, 20.1) |
| cell: edge skew, ring match, ring spread | 14.6 ps, 10.4 %, 1.38 % | 28.8 ps, 5.6 %, 0.59 % | | 11.9 ps, 10.2 %, 1.23 % at tt |
| cell: ring of band 3 at 1.2 V | 1616 MHz | 1211 MHz | | 1627 MHz at tt |
| cell: gain at the ends over vcal | 0.532 | 0.550 | | 0.547 at tt |
| cell: trim step, monotonic | 0.77 %, yes | 0.64 %, yes | | 0.88 %, yes at tt |
| cell: supply sensitivity | 1.28 | 1.64 | | 0.349 at tt (sign-off 0.349, 1.32, 0.80) |
| cell: line and linebias power at 500 MHz | 0.942 mW | 0.838 mW | | 0.810 mW at tt |
| bands: lowest, highest, overlap | 273.2 MHz, 805.2 MHz, 26.6 % | 236.8 MHz, 603.6 MHz, 16.8 % | 334.0 MHz, 1087.0 MHz, 34.1 % | sign-off 300, 811, 30.0; 265, 607, 17.6; 356, 1093, 40.7 |
| cp: match, start step | 1.20 %, 10.0 mV | 0.63 %, 10.5 mV | 0.48 %, 51.9 mV | 44.5 mV start step at ff |
| bias: start-up | 35.5 ns | 19.9 ns | 15.6 ns | |
| standby | 0.067 µW | | | 0.067 µW |
| model: jitter at 400 MHz, its bias path | 2.37 ps, 1.97 ps | | | 2.54 ps, 2.16 ps |
| model: relock, false locks | 138 T, 0 | | | 166 T, 0 |
| model: widest bandwidth, pole ratio | 33.6 MHz, 1.59 | | | 18.4 MHz, 0.69 |

At ff the cell bench stopped with "section 0 in the ring2 rings: ring periods after 9e-10 s spread by 0.30%, so the ring has not settled". Its AC part had already printed 76.5 MHz on vbn and 110.1 MHz on vbp.

A noise run at tt, band 0 and 0.75 V with the cells as the rails' load gave vbp 8.9, 6.4 and 4.9 nV/√Hz at 1, 10 and 100 MHz, against 13.3, 9.3 and 5.0 nV/√Hz for the kept linebias on the same short trim units. vbn gave 24.0 and 10.5 nV/√Hz at 10 and 100 MHz, against 27.3 and 8.1 nV/√Hz in the earlier run of the kept netlist.

### Analysis

The short trim units do what was expected of them. With the kept linebias they alone move the vbp pole from 28.2 to 46.2 MHz, so the load on vbp falls from about 1.6 to about 1.0 pF. They carry less current at code 8 than the long units, though. D at code 8 and vcal in band 1 rose from 1630 to 1666 ps and in band 0 at 0.8 V by 5 %, the trim step fell from 0.88 % to 0.74 % at tt, and the bands moved down by a few percent (lowest lockable reference 273 MHz at tt). The spacing bench, which judges the trim, was not run.

With each rail fed directly, both poles reach 74 to 110 MHz at vcal at every corner and the rails stay as quiet as before. The model's jitter falls from 2.54 to 2.37 ps, its bias path from 2.16 to 1.97 ps. The bands, the pump, start-up and standby hold their limits. The model measures its own bias pole on a quiet line in band 0 and finds 53.3 MHz (12.8 MHz for the kept netlist), so its pole ratio of 1.59 still misses the row's 4.

The cost is current. A diode must keep the legs' current density, or the legs would no longer mirror it, so its conductance is fixed at about 6.8 µS a µA at tt and every MHz of rail pole is paid in rail current. The reference branch (Xvi's 27 µA) and the pump copy (23 µA) come on top, because neither can be shared with a rail. At ss the vbp diode needs 2.1 times the old current to clear 72 MHz, and the candidate draws 73 µA more than the kept netlist at tt. That adds about 0.13 mW (0.942 against 0.810 mW in the cell bench) to the 3.92 mW of active power, so the power_active row would come out near 4.05 mW against its 4 mW. With 1:1 copies, 27 µA over today, the poles were 72 and 47 MHz at tt. Even without a reference branch the rails alone would need about 55 µA more, which is more than the 44 µA the power row leaves.

The ring error at ff is the one foreseen in attempt 5. A ring's start moves rails that now answer within a few nanoseconds, and the cell bench reads its rings 0.9 ns after their start.

The cell bench's supply sensitivity rose from 0.35 to 1.28 at tt, but the static sensitivity did not rise. Run statically at tt, band 0, 0.8 V and 400 MHz, the kept netlists give −1.79, the kept linebias on the short trim units −1.79 and the candidate −1.65. The bench's step is read a few cycles after it, and the old rails had not yet followed it then. A variant that took vbn's floor from the reference instead of from vdd gave 1.37, so the floor's path is not the cause.

The model's widest loop bandwidth rose from 18.4 to 33.6 MHz, and at 500 MHz in band 0 from 15.8 to 20.4 MHz. The transistor loop's nominal bandwidth must lie between 12 and 18 MHz at tt and 500 MHz, so that row would need the loop gain lowered. The loop bench was not run.

The best figure is a line pole of 73.7 MHz at ss (84.4 MHz at tt) in the cell bench, with diodes on both rails. The candidate cannot land. The cell bench stops at ff, and the current is 73 µA over the kept netlist. Diode rails fast enough for 72 MHz at every corner cost more power than the budget holds, unless the loads on the rails fall further. The candidate linebias is kept here.

```
.subckt linebias vctrl en vbn vbp icp vdd vss

* enable
Xienn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vctrl to current
Xvi pref vctrl vs vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short and wide, conducts from below 0.5 V at ff and -40 C
Xrvi vs ve vss sky130_fd_pr__res_high_po_0p35 l=5.5 $ about 5.0 kohm, sets the control gain
Xvie ve en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light reference, so neither rail's pole follows the other's
Xpoff pref en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vbn, fed from the reference
Xmp vbn pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3.45 ad=1 as=1 pd=7.48 ps=7.48
Xdn dnd vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.84 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
Xdne vbn en dnd vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.6 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ wide, vbn leaves it only about 0.9 V of drive

* vbp, fed by a scaled copy of the control stage
Xvp vbp vctrl vps vss sky130_fd_pr__nfet_01v8 L=0.15 W=42 ad=12.18 as=12.18 pd=84.58 ps=84.58
Xrvp vps vpe vss sky130_fd_pr__res_high_po_0p35 l=2.619 $ about 2.4 kohm
Xvpe vpe en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xdp dpd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=10.08 ad=2.923 as=2.923 pd=20.74 ps=20.74
Xdpe dpd en vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98

* floor current, keeps the slowest band running at the bottom of the window
Xfne fnx enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrfn fnx vbn vss sky130_fd_pr__res_high_po_0p35 l=43.48 $ about 40 kohm
Xrsup vbp re vss sky130_fd_pr__res_high_po_0p35 l=16.67 $ about 15 kohm
Xsupe re en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump reference
Xcp cpd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xcpe cpd en icp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both types, because the pump can hold icp too high for an nmos alone
Xcpf cpd enb icp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
* vbn goes to vdd and vbp to vss, so every cell is a plain inverter and the quiet line settles at the rails
* the diodes, the reference and the pump copy are opened meanwhile, or they would conduct from rail to rail
Xoffn vbn en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp vbp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends linebias
```

### Not done

The loop, spacing, ripple, counter, vwin, fld, pfd and buffers benches were not run on this candidate, and the model ran at tt only. No pole ahead of the rails was added, because the rails stay below 110 MHz. The netlists in spice/ are unchanged, and the line's rows stand as in the sign-off run.

## Attempt 10, the diode rails in the line

Attempt 9 is now in spice/linebias.sp, spice/section.sp and spice/endcell.sp, with three changes. The feed-forward MIM from vctrl to vbn is gone, as it was in the candidate. The control stage that feeds vbn runs at half the current (Xvi 10/0.15 µm over about 10 kΩ, reference diode Xpd 1.5/0.3 µm, copy Xmp 3.6/0.3 µm), which saves 13 µA at vcal and 18 µA at 1.0 V. obuf's enable nmos is 0.52 µm wide instead of 0.47 µm, because the new tap edges moved the phase buffers' skew (failure note on the phase buffer skew and the line's tap edges).

The benches that read ring periods now wait for the rails. The cell bench opens each ring window five rising edges of rout after the ring starts and reads two periods, the model's ring runs wait five periods of t1 and read two, the spacing bench skips five periods instead of one, and the counter bench reads its ring period after five periods. The cell bench and the model refuse a ring whose period estimates still spread by more than 0.3 %, and the counter bench does the same over its 64 T window. The bands bench times no ring.

### Rails and current

| Figure (AC and DC runs of the bands bench's line, schematic) | tt | ss | ff | Kept netlist, tt |
|---|---|---|---|---|
| vbn pole, band 1 at vcal | 83.6 MHz | 98.0 MHz | 75.5 MHz | 16.2 MHz |
| vbp pole, band 1 at vcal | 90.6 MHz | 74.5 MHz | 110.0 MHz | 28.2 MHz |
| vbn, vbp at vcal | 0.906, 0.612 V | 0.898, 0.630 V | 0.911, 0.614 V | 0.910, 0.606 V |
| Supply current of line and linebias, quiet, band 1 at vcal | 194.0 µA | 170.0 µA | 232.9 µA | 134.1 µA |
| linebias alone at vctrl 1.0 V, icp into the pump's diode | 220.5 µA | | | 139.7 µA |

A quarter-size control stage was tried first and bent the vbn curve (failure note on the quarter-size control stage). Wider switches in series with the diodes (Xdpe 16 µm, Xdne 12 µm) lowered both poles, vbp at ss from 74.5 to 72.8 MHz, and were not kept.

### Block benches

Each bench ran once at each corner on the committed netlists (`python3 benches/NAME.py --corner C --workdir ...`, schematic). The kept netlist's figures are the sign-off run's.

| Row | Limit | tt | ss | ff | Kept netlist (tt, ss, ff) |
|---|---|---|---|---|---|
| cell: line_pole | 72 MHz | 83.3 MHz | 73.7 MHz | 75.6 MHz | 16.3, 19.5, 20.1 MHz |
| cell: edge_skew | 2 ps | 15.3 ps | 28.9 ps | 34.5 ps | 11.9, 32.8, 35.3 ps |
| cell: ring_match | 3 % | 9.68 % | 4.91 % | 18.6 % | 10.2, 5.6, 17.9 % |
| cell: ring_spread | 0.4 % | 1.40 % | 0.59 % | 2.84 % | 1.23, 0.66, 2.11 % |
| cell: ring_top | 1200 MHz | 1618 MHz | 1212 MHz | 2185 MHz | 1627, 1219, 2197 MHz |
| cell: gain_ends | 0.333 | 0.539 | 0.548 | 0.597 | 0.55, 0.60, 0.57 |
| cell: trim step, trim_monotonic | monotonic | 0.77 %, yes | 0.63 %, yes | 0.91 %, yes | 0.88, 0.74, 1.06 %, yes |
| cell: supply_sensitivity | 0.5 | 1.26 | 1.65 | 0.73 | 0.35, 1.32, 0.80 |
| cell: line and linebias power at 500 MHz | | 0.919 mW | 0.820 mW | 1.014 mW | 0.810 mW at tt |
| bands: lock_low | 400 MHz | 271.7 MHz | 235.4 MHz | 332.5 MHz | 299.9, 264.7, 357.6 MHz |
| bands: lock_high | 600 MHz | 807.1 MHz | 604.2 MHz | 1087.6 MHz | 811.6, 607.7, 1092.8 MHz |
| bands: band_overlap | 10 % | 27.5 % | 19.3 % | 35.9 % | 26.8, 17.1, 35.3 % |
| cp: pump_match | 4 % | 0.63 % | 1.20 % | 0.48 % | 0.64, 1.41, 0.49 % |
| cp: pump_start | 60 mV | 10.5 mV | 10.2 mV | 52.2 mV | 7.1, 8.4, 44.5 mV |
| bias: bias_startup | 66.7 ns | 33.9 ns | 19.9 ns | no figure, see below | 33.7, 44.9, 25.6 ns |
| standby: power_standby | 30 µW | 0.067 µW | | | 0.067 µW |
| buffers: buffer_skew | ±2 ps | −1.11 ps | −5.32 ps | +1.09 ps | −1.2, −8.3, +1.5 ps |
| buffers: power, twelve with one lane | | 1.337 mW | 1.219 mW | 1.421 mW | |
| counter: counter_count, counter_fast | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| vwin: window_inside | 50 mV | 117 mV | 52.7 mV | 160 mV | 117, 52.7, 160 mV |
| vwin: window_railed | 40 ps | 26.5 ps | 36.4 ps | 16.3 ps | 28.8, 39.2, 18.0 ps |
| vwin: window_supply | 5 µA | 3.2 µA | 2.8 µA | 4.0 µA | 3.2, 2.8, 4.0 µA |
| fld: fld_flags, fld_outside | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| pfd: pfd_reset | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | 0.266, 0.362, 0.200 ns |
| pfd: pfd_paths | ±5 ps | −0.7 ps | −3.4 ps | −1.9 ps | −0.7, −3.4, −1.9 ps |
| pfd: guard_calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | 3.1, 4.5, 2.2 ns |
| model: jitter | 4 ps | 2.27 ps | 1.31 ps (a) | 3.12 ps | 2.54, 1.40, 2.84 ps |
| model: relock | 200 T | 137 T | 156 T (a) | 142 T | 166, 160, 164 T |
| model: false_lock | 0 | 0 | 0 (a) | 0 | 0, 0, 0 |
| model: bandwidth_model | 40 MHz | 34.4 MHz | 13.4 MHz (a) | 57.1 MHz | 18.4, 10.2, 27.0 MHz |
| model: pole_ratio | 4 | 1.54 | 3.56 (a) | 1.07 | 0.69, 1.15, 0.60 |

(a) The model bench at ss stopped in its cell run (failure note on the model's cell run at ss). The figures come from a private copy whose cell run lasts 1.4 reference periods instead of 1.15. The bias bench at ff stopped because the sample it takes before the enable lies on the enable's edge (failure note on the start-up refused on a sample of the enable's edge). Timed from that run's own traces, every trace settles within 15.5 ns of the enable.

### Loop at tt and 500 MHz

`python3 benches/loop.py --corner tt --fref-mhz 500 --workdir /tmp/bias-loop-tt500` (schematic, the branch's own copy of the loop bench) took 1003.5 CPU-s. The model put the lock at 1.0818 V in band 0, and the pump-off run there gave D − T of +2.24 ps. The closed run started 7.4 % of T slow, came within 20 ps at cycle 22 and held D − T at +9.5 ps from cycle 31 to the step at cycle 65.

| Figure | Limit | Attempt 10 | Kept netlist (sign-off run) |
|---|---|---|---|
| locked | 1 | 1 | 0 |
| gain_per_cycle | 0.05 | 0.212 | 0.041 |
| bandwidth_mhz | 12 to 18 MHz | 19.09 MHz | 3.3 MHz |
| static_error_ps | 40 ps | no figure: D − T spread by 5.25 ps over the last 16 cycles | 16.6 ps |
| open_error_ps | 20 ps | 2.24 ps | 2.0 ps |
| power_mw | 4 mW | 4.125 mW | 3.91 mW |
| model_error_pct | 20 % | 10.1 % | 8.2 % |

The line's supply took 1.074 mW against 0.88 mW in the sign-off run, and the other supplies were as before (phase buffers 1.480, lane 0.404, PFD with pump and bias 0.677, digital blocks 0.490 mW). The one-pole fit with the pole free gave 494.5 MHz for the pole, so the rails no longer show in the loop's answer. The fit with the pole held at the AC run's bias pole was refused, because its gain had a standard error of more than 20 %.

### Typical parameters and the logic

model/typical.json was regenerated by `make model-params` on these netlists (193 CPU-s). The logic's bench on it (`python3 benches/logic.py`, cocotb on Icarus against the model, 54 CPU-s) fails 3 of its 32 cases against 2 with the old parameters, and no cold start. section_out_of_range still fails, section_far_out_of_range now passes, and window_railed_high (no lock after the start in the wrong band) and window_below_slowest_band (recovery never stopped) now fail. The cases stand as written.

### Run time

The longer ring windows raise the cell bench from about 156 CPU-s a corner in the sign-off run to 237, 256 and 290 CPU-s at tt, ss and ff, and the model bench from about 194 to 295 and 286 CPU-s at tt and ff (326 CPU-s at ss in the private copy).

### Analysis

The rails meet the line_pole row at every corner, the loop locks on transistors at tt and 500 MHz with a gain of 0.21 a cycle, the jitter estimate falls from 2.54 to 2.27 ps at tt, and the nominal tap spacing at tt and 500 MHz falls from 9.72 to 6.02 ps. Three rows that the kept netlist met now fail: power_active, bandwidth_model at ff and supply_sensitivity at tt. The bias bench at ff and the model bench at ss gave no figure on the project's own benches, for the reasons under the table.

Active power is 4.125 mW against 4 mW. A diode keeps the legs' current density, so each rail's current is a fixed multiple of the legs' current at every vctrl, and the multiple is set by the slowest corner's pole at vcal (vbp at ss, vbn at ff). At tt and 500 MHz the loop locks in band 0 at 1.08 V, where linebias draws about 250 µA, against about 141 µA for the kept bias at its own lock point of 1.00 V (DC sweeps of linebias alone, interpolated). The 109 µA account for the 0.19 mW that the line's supply gained (failure note on the bias current at the lock point). The short PMOS trim units make band 0 slower, which moved the lock point up and adds to the current. The phase buffers cannot give the difference back: shrinking obufi's driver from 4.94 to 4.2 µm saves 12 µW for the twelve and moves their skew by 2 to 4 ps. Meeting the row with diode rails needs less load on the rails (the band legs are most of vbp's load) or a pump, lane or FLD that draws about 0.15 mW less.

bandwidth_model fails at ff (57.1 MHz against 40 MHz), and the loop's bandwidth at tt and 500 MHz is 19.1 MHz against 12 to 18 MHz. The feed-forward MIM put about 0.29 pF on vctrl, and vctrl now holds 0.471 pF at tt (model fit). A private copy with about 0.2 pF more on vctrl still gave 41.9 MHz at ff (see below), so the loop filter needs about the whole 0.29 pF back, or the pump less current.

supply_sensitivity at tt rises from 0.35 to 1.26, which fails the row. Attempt 9 showed that the static sensitivity did not rise, and that the kept figure came from rails too slow to follow the step within the bench's window.

The buffer skew at ss improves from −8.3 to −5.3 ps but still misses ±2 ps. The model's pole_ratio stays under 4 at every corner (1.54 at tt), because the model's own pole on a quiet line in band 0 is 52.9 MHz at tt and the loop's widest bandwidth rose with the loop gain. The static error has no figure, because the loop bench takes it from the last 16 cycles, which still hold the step's tail. Before the step D − T sat at +9.5 ps.

### Supply ripple and tap spacing

Both ran once at tt and 500 MHz on the landed netlists (schematic). The ripple bench (`python3 benches/ripple.py --corner tt --fref-mhz 500`, 171 CPU-s) gave a displacement of 132 ps against 50 ps and 129.1 ps for the kept netlist, and a sensitivity at 25 MHz of 1.98 against 0.5 and 1.95. The faster rails leave the ripple where it was, because the cells' own speed-up with the supply sets it. The spacing bench on nominal devices (`python3 benches/spacing.py --corner tt --fref-mhz 500`, 151 CPU-s) gave spacing_nominal 6.02 ps against 10 ps and 9.72 ps for the kept netlist, and on mismatch sample 3 (`--seed 3`, 180 CPU-s) trimmed 8.88 ps, untrimmed 10.80 ps and outputs 31.1 ps, with every section at code 8.

### More capacitance on vctrl, private copy

A private copy with the loop filter's plate at 16.78 µm instead of 13.55 µm (about 0.2 pF more on vctrl) was run through the model bench at tt and ff and the loop bench at tt and 500 MHz (schematic). The model gave a widest bandwidth of 22.6 MHz at tt and 41.9 MHz at ff, still over 40 MHz, and pole ratios of 2.34 and 1.46. In the loop run the transistors held D − T at +9.7 ps before and after the step, but neither one-pole fit passed its tests (the free pole gave no −3 dB frequency below half the reference, and the held pole left a gain of 0.043 with a standard error of 0.015), so the point was not locked and no bandwidth was measured. Power stayed at 4.125 mW. The loop filter is not part of this work, and the copy was not kept.

### Not done

The loop at any point but tt and 500 MHz, the ripple and spacing benches at any other point or sample, the lane bench and the band-temperature runs were not run on the landed netlists.
