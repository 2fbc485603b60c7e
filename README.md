# PROPEL

PROPEL is a twelve-phase delay-locked receive clock for a SerDes receiver in SKY130 (sky130A, 1.8 V devices). A 400 to 600 MHz reference from the link's transmit PLL runs through a line of twelve current-starved inverters in four sections of three. A PFD, a charge pump with a unity-gain amplifier and a MIM capacitor hold the line's delay at one reference period T, so the twelve buffered taps are phases T/12 apart. Each of up to four lanes places its sampling clock between two adjacent phases with its own interpolator, in steps of T/96.

Its own technique is section calibration. Each section of three cells closes on itself as a ring, which runs at exactly 2/T when the section's delay is T/4. One shared 9-bit counter counts each ring for 64 reference cycles against a target of 128, and the calibration keeps the band whose mean count is nearest 128 and then trims each section to the mean. The IP sleeps between bursts with its codes kept and relocks on wake.

## Block diagram

```
ref ─ refbuf ─┬─ cell0 ─ lin ─┬─ sec0 ─ sec1 ─ sec2 ─ sec3 ─ t12 ─ cell13 ─ t13
              │               │   taps t1..t13, odd taps inverted        │
              │               │     └─ obuf, obufi ×12 ─ p0..p11 (50 fF) ─ interp ×4 ─ lane clocks
              │               │                      └─ fld ─ logic       │
              │               │   rout0..3 ─ ringclk ─ counter ─ logic    │
              │               └──────────────── pfd ──────────────────────┘
              │                                  │ up, dn
              │        linebias ─ icp ─ cp (unity-gain amplifier) ─ vctrl ─ lf, vwin ─ logic
              │          │  └─ vbn, vbp ─ cell0, sections, cell13     │
              │          └──────────────────────────────────────────── vctrl
              │        bias (res_high_po) ─ amplifier current, vcal
              └─ div8 ─ clk8 ─ logic
```

The architecture, with the changes made since the design review and their reasons, is in doc/architecture.md. The review's findings and what covers each are in doc/design_review.rst, and every design failure met on the way has a note under doc/failures/.

## Results

Every figure below comes from one `.ci/run` (tests, then `signoff run signoff/propel.toml`) of commit d8dee7d in a fresh clone with an empty HOME on this machine (8 cores, 52 minutes), named here the sign-off run, unless its row names another run. It ended SIGNOFF FAIL for one item: the new row open_error missed at ff and 400 MHz (23.2 ps against 20) and had no pending line yet. The commit after it adds that line, and every other failing item was on the pending list. 27 of 50 spec items passed, and the three planted faults were caught. Figures marked model come from the edge model fitted at that corner by the bench in the same run. All others are schematic simulations of the hand-written netlists in ngspice, with estimated wire loads from the floor plan. Nothing is from an extracted layout, because no block is drawn yet. Rows not met stand in signoff/pending with their reasons and best figures, and the attempts at them are recorded in doc/attempts/.

### Rows of the specification

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop locks on transistors, 500 MHz at tt | locks | not shown: held within 20 ps from cycle 24, run of 86 cycles against five time constants of 122 | | | schematic, loop |
| Loop locks, 400, 500, 600 MHz | locks everywhere | locks at 400 MHz; not shown at 500 and 600 MHz | locks at 400 MHz; not shown at 500 and 600 MHz | locks at 500 MHz; not shown at 400 and 600 MHz | schematic, loop |
| Lowest lockable reference | 400 MHz | 299.9 MHz | 264.7 MHz | 357.6 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 811.6 MHz | 607.7 MHz | 1092.8 MHz | schematic, bands |
| Least band overlap | 10 % | 26.8 % | 17.1 % | 35.3 % | schematic, bands |
| Static phase error | 40 ps | 18.4 ps at 400, 16.6 ps at 500 MHz; no figure at 600 MHz | no figure | 8.5, 11.8, 5.1 ps at 400, 500, 600 MHz | schematic, loop |
| Tap spacing after trim, 10 samples a rate | 10 ps | 11.8 to 19.2 ps at 400, 9.7 to 15.5 at 500, 8.5 to 12.2 at 600 MHz | | | schematic, spacing (mismatch) |
| Tap spacing before trim (reported) | | 7.9 to 20.1 ps over the 30 samples | | | schematic, spacing (mismatch) |
| Supply ripple displacement | 50 ps | 160.8, 129.1, 117.6 ps at 400, 500, 600 MHz | 165.1, 149.6, 132.4 ps | 152.5, 130.3, 106.3 ps | schematic, ripple |
| Random jitter, last tap | 4 ps rms | 2.54 ps | 1.40 ps | 2.84 ps | model estimate from .noise and charge kicks |
| Relock from standby | 200 T | 166 T | 160 T | 164 T | model |
| False locks | 0 | 0 of 108 | 0 of 108 | 0 of 108 | model, with the window monitor's thresholds from the vwin block at the corner |
| Loop bandwidth, widest | 40 MHz | 18.4 MHz | 10.2 MHz | 27.0 MHz | model |
| Loop bandwidth on transistors | 12 to 18 MHz at tt 500, under 40 MHz | 18.2 MHz at 400, 3.3 MHz at 500 MHz; no fit at 600 MHz | 6.6 MHz at 400, 1.2 MHz at 600 MHz; no fit at 500 MHz | 20.9 MHz at 500 MHz; no fit at 400 and 600 MHz | schematic, loop |
| Model against transistors on a phase step | 20 % | 6.7 % at 400, 8.2 % at 500 MHz | 4.9 % at 400, 1.9 % at 600 MHz | 6.8 % at 500 MHz | schematic and model, loop |
| Active power, one lane, 500 MHz | 4 mW | 3.91 mW | | | schematic, loop |
| Standby power | 30 µW | 0.067 µW | | | schematic, standby (leakage only) |
| Logic cases failed | 0 of at least 8 | 2 of 32 | | | cocotb on Icarus against the model at tt |
| Setup, hold, routing of the logic | no negative slack, no violation | not built | | | |
| Interpolator INL (stretch) | 5 ps | 46.3 ps | 137.2 ps | 17.6 ps | schematic, lane (fewer than 96 positions) |

A blank cell is a point that no row asks for or that gave no figure.

The loop bench releases the loop off lock at every corner and rate. The model is fitted to the blocks at the corner, calibrates the band and trims, and is then refitted to the running line from pump-off runs of the loop deck at three or four control points in the kept band. A closed run on transistors starts with vctrl where that model puts the line 8 % of T slow (6.5 to 7.9 % on transistors), runs 12 cycles with the pump off, and then closes the loop, with one 175 ps reference step after the hold. A point is locked only when D − T comes within 20 ps and stays there for 16 cycles, the run lasts five time constants of the gain fitted to the step, and the line's gain at the lock point is at least a third of its gain at vcal. Where the fits with the rails' pole fitted and held disagree by more than 20 %, no gain is measured and the point is not locked. At tt and 500 MHz the transistors close a 146 ps offset in about 12 cycles and then creep from +9 to +17 ps along a slow mode that the one-pole fit takes in (doc/plots/lock_tt_500.png), so its gain reads 0.041 a cycle and five time constants would need 122 cycles. Power at tt is 3.11 mW at 400 and 4.43 mW at 600 MHz, and at ff and 500 MHz 4.18 mW (loop bench, printed at every point). At tt and 500 MHz the active power splits into the line with linebias 0.88 mW, the twelve phase buffers 1.48 mW, the lane 0.40 mW, the PFD with pump and bias 0.67 mW and refbuf, div8, FLD and counter 0.49 mW (the split is from commit 1788abb, whose total was 3.92 mW). The lock transient is in doc/plots/lock_tt_500.png, the tuning curves in doc/plots/bands_tt.png and the phase noise by source, a model estimate at tt, in doc/plots/phase_noise_tt.png, all taken from the sign-off run's loop, bands and model folders at tt.

### Rows of the design's own

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Pump-off D − T at the model's lock vctrl | 20 ps | 2.6, 2.0, 0.1 ps at 400, 500, 600 MHz | 4.0, 0.1, 3.5 ps | 23.2, 2.0, 2.0 ps | loop |
| Loop gain a cycle, from the 175 ps step | 0.05 | 0.200 at 400, 0.041 at 500 MHz; no fit at 600 MHz | 0.094 at 400, 0.0125 at 600 MHz; no fit at 500 MHz | 0.185 at 500 MHz; no fit at 400 and 600 MHz | loop |
| Pole of vctrl to vbn and vbp | 72 MHz | 16.3 MHz | 19.5 MHz | 20.1 MHz | cell |
| Pole over the widest loop bandwidth | 4 | 0.69 | 1.15 | 0.60 | model |
| Rise less fall of a line cell, worst | 2 ps | 11.9 ps | 32.8 ps | 35.3 ps | cell |
| Ring half period against its section | 3 % | 10.2 % | 5.6 % | 17.9 % | cell |
| Spread of that ratio across sections | 0.4 % | 1.23 % | 0.66 % | 2.11 % | cell |
| Ring of band 3 at 1.2 V, slowest section | 1200 MHz | 1627 MHz | 1219 MHz | 2197 MHz | cell |
| Gain at the window's ends over gain at vcal | 1/3 | 0.55 | 0.60 | 0.57 | cell |
| Trim step in band 1, and monotonic | | 0.88 %, monotonic | 0.74 %, monotonic | 1.06 %, monotonic | cell |
| Supply sensitivity of the line delay, band 0 | 0.5 | 0.35 | 1.32 | 0.80 | cell |
| Supply sensitivity that the 25 MHz ripple implies | 0.5 | 1.94, 1.95, 2.15 at 400, 500, 600 MHz | 1.88, 2.12, 2.27 | 1.95, 2.05, 2.02 | ripple |
| Tap spacing after trim on nominal devices, 500 MHz | 10 ps | 9.72 ps | 15.56 ps | 13.03 ps | spacing |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | counter |
| FLD flags wrong at the window's edges and outside | 0 | 0 | 0 | 0 | fld |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | pfd |
| PFD input paths | ±5 ps | −0.7 ps | −3.4 ps | −1.9 ps | pfd |
| Last reference edge to reflost, in calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | pfd |
| Pump up and down match, icp from linebias | 4 % | 0.64 % | 1.41 % | 0.49 % | cp |
| vctrl drift over 40 cycles after cp_en | 60 mV | 7.1 mV | 8.4 mV | 44.5 mV | cp |
| bias_en to settled pump, linebias and vcal | 66.7 ns | 33.7 ns | 44.9 ns | 25.6 ns | bias |
| obufi less obuf delay, cell edges | ±2 ps | −1.2 ps | −8.3 ps | +1.5 ps | buffers |
| Window monitor thresholds outside the control window | 50 mV | 117 mV | 52.7 mV | 160 mV | vwin |
| Phase error at which a railed loop rests unflagged | 40 ps | 28.8 ps | 39.2 ps | 18.0 ps | vwin |
| Window monitor supply current | 5 µA | 3.2 µA | 2.8 µA | 4.0 µA | vwin |
| Logic cold starts at 400, 500, 600 MHz failed, codes against the model's calibration | 0 | 0 | | | logic |
| Bands kept at one temperature extreme that miss T at the other | 0 | 1 of 6 | 3 of 6 | 1 of 6 | bands.py --temperature (`make band-temperature`), outside CI, on the line netlists of commit 5ccc36a |

The bands bench now reads the line at seven control points a band and keeps, for the lock range, only the part of each band whose local gain is at least a third of its gain at vcal. Band 3 at ss keeps that third up to 1.2 V, but its gain there is about a tenth of band 0's, so the loop gain rather than the bands bench shows the weak top. The static supply sensitivity of the cell bench reads the line's delay over a few cycles after a 2 % step, before the 16 MHz rails have followed it. The ripple bench's figure at 25 MHz, and a static run with vctrl held by a source (−1.8 to −1.9, recorded with the line bias attempts), show the line's real sensitivity. The window monitor at ss meets both its rows with 2.7 mV and 0.8 ps to spare on nominal devices. Ten mismatch samples of its threshold at ss put 4 of 10 inside that band, so a die with mismatch can miss one of the two (recorded with the window attempts). The band temperature run is described in doc/failures/line-bands-temperature.md and its three attempts in doc/attempts/band-temperature.md.

The line's bias was rebuilt in nine attempts on private netlists, none of which is in the line yet (doc/attempts/line-bias-replica.md). An amplifier driving vbp from a replica brought both rails to 90 to 104 MHz at every corner but put ten times the noise on vbp, so the model's jitter estimate rose to 4.0 to 4.2 ps at tt. Diode rails fed directly, with the PMOS trim units at a quarter of their gate area, reached 74 to 110 MHz with 2.37 ps of jitter, but took about 73 µA more bias current, which would put the active power near 4.05 mW against 4.

The planted faults: the pump with one up-current unit left out is caught by pump_match, the model's quarter-size MIM by bandwidth_model, and the logic's turned-round trim comparison by logic_cold_start, whose three cold starts compare the logic's band and trims with the model's calibration and all fail under it (its logic_failures row already fails on the clean tree with the two out-of-range cases, so the fault is aimed at the cold starts).

### CPU time of the sign-off run

Each bench prints its CPU time (ngspice's and its own). The table adds them up over every run of the sign-off run, the faults' reruns included. Every run printed its CPU time.

| Bench | Runs | CPU-minutes |
|---|---|---|
| bands | 3 | 11.2 |
| bias | 3 | 1.0 |
| buffers | 3 | 3.5 |
| cell | 3 | 7.8 |
| counter | 3 | 6.2 |
| cp | 3 | 3.1 |
| fld | 3 | 4.0 |
| lane | 3 | 8.7 |
| logic | 1 | 0.8 |
| loop | 9 | 172.2 |
| model | 3 | 9.7 |
| pfd | 3 | 3.3 |
| ripple | 9 | 22.4 |
| spacing | 33 | 56.2 |
| standby | 1 | 1.6 |
| vwin | 3 | 3.1 |
| fault cp_source_unit (cp) | 3 | 3.4 |
| fault logic_trim_compare (logic) | 1 | 0.7 |
| fault model_mim_quarter (model) | 3 | 8.9 |
| total | | 328.1 |

That is over the 240 CPU-minutes that CI may spend on a 2-core machine within its 120 minutes, and the excess is on the pending list (cpu_budget). The loop bench, released off lock at nine points, takes 906 to 1377 CPU-s a point against 240 to 470 before: its pump-off runs of the loop deck and its closed run of up to 100 cycles cost 4.5 to 5.5 CPU-s a cycle. A loop gain above 0.05 a cycle at every point, which needs the faster rails and the pump current switched with the band, would shorten both. `.ci/run` took 52 minutes on 8 cores.

## Use

Two commands do the whole set-up on a fresh machine with the tools below:

```
make          # the whole loop on transistors at tt and 500 MHz, printing its figures
make test     # the tests, then signoff run on each configuration in signoff/
```

Both install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb) from PyPI when they are missing. `make bands`, `make cell`, `make spacing`, `make counter`, `make fld`, `make pfd`, `make cp`, `make bias`, `make buffers`, `make interp`, `make model`, `make ripple`, `make standby` and `make logic` run one bench, at tt unless `CORNER=ss` or `CORNER=ff` is given, and `FREF_MHZ=400` sets the rate of the loop, spacing and ripple benches. `make plots` remakes the plots under build/plots and copies them to doc/plots, `make model-params` regenerates model/typical.json (the tt parameters that the logic's bench runs on) from tt block runs, and `make band-temperature` runs the bands across the temperature range. Runs are written under build/.

## Tools

| Tool | Use |
|---|---|
| ngspice | every bench, one thread a run |
| sky130A under $PDK_ROOT | device models, res_high_po, cap_mim_m3_1 and the sky130_fd_sc_hd flip-flops |
| Icarus Verilog, Verilator, Yosys | the logic's cocotb bench and reset test, its lint, and its synthesis check |
| python3 with numpy, scipy, matplotlib, pytest, cocotb | benches, measurements, the edge model and the tests |
| signoff | the project's sign-off |

`signoff run signoff/propel.toml` runs every bench at the tt, ss and ff corners of the locked limits file and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, line.sp (cell0, four sections, cell13, linebias, ring gate) and propel.sp (the IP with one lane) |
| benches/ | command benches, one a file |
| propel/ | corners and model headers, ngspice runs, measurements, calibration |
| model/ | the edge model, its fitting to the block benches and the typical parameter set |
| rtl/, tb/ | the SystemVerilog logic and its cocotb bench and reset test |
| signoff/ | propel.limits.toml and section.limits.toml (locked copies), propel.toml, pending |
| doc/ | architecture, design review, datasheet, floor plan, failure notes, attempts, plots |
| tests/ | measurement, model and calibration tests, inputs in cases/, planted faults in faults/ |
