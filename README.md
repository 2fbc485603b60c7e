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

Every figure below comes from one `.ci/run` (tests, then `signoff run signoff/propel.toml`) of commit 7a62431 in a fresh clone with an empty HOME on this machine (8 cores, 51 minutes), named here the sign-off run, unless its row names another run. It ended SIGNOFF FAIL on two items that had no pending line at that commit: bandwidth_model missed at ff (40.66 MHz against 40), and so the planted MIM fault, aimed at that row, could catch nothing. Every other failing item was on the pending list. The commit after it adds those two lines and drops the lines of line_pole and open_error, which now pass. 28 of 50 spec items passed, and two of the three planted faults were caught. Figures marked model come from the edge model fitted at that corner by the bench in the same run. All others are schematic simulations of the hand-written netlists in ngspice, with estimated wire loads from the floor plan. Nothing is from an extracted layout, because no block is drawn yet. Rows not met stand in signoff/pending with their reasons and best figures, and the attempts at them are recorded in doc/attempts/.

### Rows of the specification

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop locks on transistors, 500 MHz at tt | locks | held +11.4 to +11.8 ps for 60 cycles, but the step's answer was not fitted, so not counted | | | schematic, loop |
| Loop locks, 400, 500, 600 MHz | locks everywhere | not counted at 400 (settled at +22.5 ps), 500 and 600 MHz | locks at 400 MHz; not at 500 and 600 MHz | locks at 400, 500 and 600 MHz | schematic, loop |
| Lowest lockable reference | 400 MHz | 271.8 MHz | 235.5 MHz | 332.6 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 805.8 MHz | 603.8 MHz | 1087.3 MHz | schematic, bands |
| Least band overlap | 10 % | 29.0 % | 19.2 % | 37.5 % | schematic, bands |
| Static phase error | 40 ps | +22.5 ps at 400, +11.4 ps at 500 MHz; no figure at 600 MHz | no figure | +0.9, +5.4 ps at 500, 600 MHz; no figure at 400 MHz | schematic, loop |
| Tap spacing after trim, 10 samples a rate | 10 ps | 6.7 to 14.1 ps at 400, 5.8 to 12.4 at 500, 7.2 to 12.6 at 600 MHz | | | schematic, spacing (mismatch) |
| Tap spacing before trim (reported) | | 6.7 to 15.7 ps over the 30 samples | | | schematic, spacing (mismatch) |
| Supply ripple displacement | 50 ps | 167.6, 129.9, 122.9 ps at 400, 500, 600 MHz | no run at 400; 160.1, 133.1 ps at 500, 600 MHz | 167.6 ps at 400; no run at 500; 108.0 ps at 600 MHz | schematic, ripple |
| Random jitter, last tap | 4 ps rms | 2.12 ps | 1.26 ps | 2.90 ps | model estimate from .noise and charge kicks |
| Relock from standby | 200 T | 143 T | 170 T | 140 T | model |
| False locks | 0 | 0 of 108 | 0 of 108 | 0 of 108 | model, with the window monitor's thresholds from the vwin block at the corner |
| Loop bandwidth, widest | 40 MHz | 21.7 MHz | 8.1 MHz | 40.7 MHz | model |
| Loop bandwidth on transistors | 12 to 18 MHz at tt 500, under 40 MHz | 16.8 MHz at 400, no fit at 500, 6.1 MHz at 600 MHz | 6.5, 2.2, 0.74 MHz | 32.3, 43.8, 29.1 MHz | schematic, loop |
| Model against transistors on a phase step | 20 % | 9.1 % at 400, no fit at 500, 2.1 % at 600 MHz | 3.4, 1.7, 1.1 % | 7.5, 3.6, 5.4 % | schematic and model, loop |
| Active power, one lane, 500 MHz | 4 mW | 3.99 mW | | | schematic, loop |
| Standby power | 30 µW | 0.062 µW | | | schematic, standby (leakage only) |
| Logic cases failed | 0 of at least 8 | 3 of 32 | | | cocotb on Icarus against the model at tt |
| Setup, hold, routing of the logic | no negative slack, no violation | not built | | | |
| Interpolator INL (stretch) | 5 ps | 52.7 ps | 141.3 ps | 23.2 ps | schematic, lane (fewer than 96 positions) |

A blank cell is a point that no row asks for or that gave no figure. Where a cell holds three figures they are at 400, 500 and 600 MHz.

The loop bench releases the loop off lock at every corner and rate. The model is fitted to the blocks at the corner, calibrates the band and trims, and is then refitted to the running line from pump-off runs at three or four control points in the kept band. Those runs use a line deck (refbuf, the line with linebias, the phase buffers, the quiet pump and its bias, and the input gates of the PFD, FLD and div8 as loads, with vctrl from a source), which gives the loop deck's D − T within 0.5 to 1.6 ps at tt 500, ss 600 and ff 500 MHz at about half the cost. A closed run of the whole loop on transistors starts with vctrl where that model puts the line 8 % of T slow, runs 12 cycles with the pump off, and then closes the loop, with one 175 ps reference step after the hold. A point is locked only when D − T comes within 20 ps and stays there for 16 cycles, the run lasts five time constants of the gain fitted to the step, and the line's gain at the lock point is at least a third of its gain at vcal. At tt and 500 MHz the transistors close a 159 ps offset in about 14 cycles and then hold +11.4 to +11.8 ps (doc/plots/lock_tt_500.png), but the step's answer, a peak of 17 ps that decays within six cycles, was fitted neither with the rails' pole fitted nor with it held, so no gain is measured and the point is not counted. The loop deck's time step of T/50 biases D by 13 to 18 ps against a 5 ps step (failure note on the time step's bias), which is of the size of the static errors at tt. Power at tt is 3.13 mW at 400 and 4.43 mW at 600 MHz, and at ff and 500 MHz 4.17 mW (loop bench, printed at every point). At tt and 500 MHz the active power splits into the line with linebias 1.054 mW, the twelve phase buffers 1.480 mW, the lane 0.404 mW, the PFD with pump and bias 0.676 mW and refbuf, div8, FLD and counter 0.376 mW. The lock transient is in doc/plots/lock_tt_500.png, the tuning curves in doc/plots/bands_tt.png and the phase noise by source, a model estimate at tt, in doc/plots/phase_noise_tt.png, all taken from the sign-off run's loop, bands and model folders at tt.

### Rows of the design's own

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Pump-off D − T at the model's lock vctrl | 20 ps | 1.4, 2.1, 0.2 ps at 400, 500, 600 MHz | 5.4, 1.4, 3.8 ps | 1.1, 0.6, 3.3 ps | loop |
| Loop gain a cycle, from the 175 ps step | 0.05 | 0.231 at 400, no fit at 500, 0.058 at 600 MHz | 0.095, 0.027, 0.0076 | 0.348, 0.425, 0.224 | loop |
| Pole of vctrl to vbn and vbp | 72 MHz | 82.7 MHz | 72.8 MHz | 75.5 MHz | cell |
| Pole over the widest loop bandwidth | 4 | 2.44 | 5.92 | 1.50 | model |
| Rise less fall of a line cell, worst | 2 ps | 15.0 ps | 28.9 ps | 34.2 ps | cell |
| Ring half period against its section | 3 % | 9.80 % | 5.03 % | 18.7 % | cell |
| Spread of that ratio across sections | 0.4 % | 1.51 % | 0.71 % | 2.92 % | cell |
| Ring of band 3 at 1.2 V, slowest section | 1200 MHz | 1617 MHz | 1212 MHz | 2184 MHz | cell |
| Gain at the window's ends over gain at vcal | 1/3 | 0.54 | 0.55 | 0.60 | cell |
| Trim step in band 1, and monotonic | | 0.77 %, monotonic | 0.63 %, monotonic | 0.91 %, monotonic | cell |
| Supply sensitivity of the line delay, band 0 | 0.5 | 1.25 | 1.63 | 0.71 | cell |
| Supply sensitivity that the 25 MHz ripple implies | 0.5 | 2.01, 1.96, 2.22 at 400, 500, 600 MHz | no run at 400; 2.24, 2.27 | 2.12 at 400; no run at 500; 2.04 | ripple |
| Tap spacing after trim on nominal devices, 500 MHz | 10 ps | 5.88 ps | 14.31 ps | 17.72 ps | spacing |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | counter |
| FLD flags wrong at the window's edges and outside | 0 | 0 | 0 | 0 | fld |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | pfd |
| PFD input paths | ±5 ps | −0.7 ps | −3.4 ps | −1.9 ps | pfd |
| Last reference edge to reflost, in calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | pfd |
| Pump up and down match, icp from linebias | 4 % | 0.63 % | 1.20 % | 0.48 % | cp |
| vctrl drift over 40 cycles after cp_en | 60 mV | 9.4 mV | 6.7 mV | 45.4 mV | cp |
| bias_en to settled pump, linebias and vcal | 66.7 ns | 34.8 ns | 19.9 ns | 15.4 ns | bias |
| obufi less obuf delay, cell edges | ±2 ps | −1.1 ps | −5.3 ps | +1.1 ps | buffers |
| Window monitor thresholds outside the control window | 50 mV | 117 mV | 52.7 mV | 160 mV | vwin |
| Phase error at which a railed loop rests unflagged | 40 ps | 26.5 ps | 36.4 ps | 16.3 ps | vwin |
| Window monitor supply current | 5 µA | 3.2 µA | 2.8 µA | 4.0 µA | vwin |
| Logic cold starts at 400, 500, 600 MHz failed, codes against the model's calibration | 0 | 0 | | | logic |
| Bands kept at one temperature extreme that miss T at the other | 0 | 1 of 6 | 3 of 6 | 1 of 6 | bands.py --temperature (`make band-temperature`), outside CI, on the line netlists of commit 5ccc36a |

The line's bias is rebuilt (attempt 10 of the line bias attempts). Each rail is fed straight into its own diode, vbp from a degenerated transconductor and vbn from a half-scale copy through a light PMOS reference, the PMOS trim units are 0.42/0.65 µm, and the feed-forward MIM from vctrl to vbn is gone. The rails' pole rose from 16 to 20 MHz to 73 to 83 MHz at every corner. The diodes must keep the legs' current density, so the pole costs about 110 µA more at the lock point at tt and 500 MHz. The FLD's flags became pairs of set-only latches with a smaller sampling driver, div8's release synchroniser stops its clock once the divider runs, and the line's tap dummies became gate capacitors, which together paid that back (the active power attempts). The loop filter's MIM grew to about 0.6 pF to hold the widest bandwidth near 40 MHz, and it misses at ff by 0.66 MHz. The cell bench's supply sensitivity now reads 1.25 at tt instead of 0.35, because the fast rails follow the 2 % step within the cycles that it reads. A static run with vctrl held by a source gives −1.65 to −1.8 with either bias, so the line's real sensitivity did not change. The pump current still ignores the band. A pump of band slices was built and run as a candidate and is recorded with the pump band attempts: it evened the model's loop gain, but slowed the bias start-up past its row and made the pump's benches five to eight times dearer.

The bands bench reads the line at seven control points a band and keeps, for the lock range, only the part of each band whose local gain is at least a third of its gain at vcal. The ripple bench refused its runs at ss 400 and ff 500 MHz, because the line held at the model's lock vctrl sat more than 2 % of T from D = T (+53.8 ps at ss 400), and those points give no figure. The window monitor at ss meets both its rows on nominal devices with 2.7 mV and 3.6 ps to spare. Ten mismatch samples of its threshold at ss put 4 of 10 inside that band, so a die with mismatch can miss one of the two (recorded with the window attempts). The band temperature run and its three attempts are recorded with the band temperature attempts.

The planted faults: the pump with one up-current unit left out is caught by pump_match, the model's MIM at a third of its side would be caught by bandwidth_model but is pending while that row fails on the clean tree, and the logic's turned-round trim comparison by logic_cold_start, whose three cold starts compare the logic's band and trims with the model's calibration and all fail under it (its logic_failures row already fails on the clean tree, so the fault is aimed at the cold starts).

### CPU time of the sign-off run

Each bench prints its CPU time (ngspice's and its own). The table adds them up over every run of the sign-off run, the faults' reruns included. Every run printed its CPU time.

| Bench | Runs | CPU-minutes |
|---|---|---|
| bands | 3 | 9.2 |
| bias | 3 | 1.0 |
| buffers | 3 | 3.6 |
| cell | 3 | 12.5 |
| counter | 3 | 6.4 |
| cp | 3 | 3.5 |
| fld | 3 | 3.9 |
| lane | 3 | 10.1 |
| logic | 1 | 0.5 |
| loop | 9 | 143.1 |
| model | 3 | 13.6 |
| pfd | 3 | 4.2 |
| ripple | 9 | 20.4 |
| spacing | 33 | 90.0 |
| standby | 1 | 1.4 |
| vwin | 3 | 3.4 |
| fault cp_source_unit (cp) | 3 | 3.4 |
| fault logic_trim_compare (logic) | 1 | 0.8 |
| fault model_mim_quarter (model) | 3 | 11.6 |
| total | | 342.7 |

That is over the 240 CPU-minutes that CI may spend on a 2-core machine within its 120 minutes, and the excess is on the pending list (cpu_budget). The loop bench's pump-off runs now use a line deck at about half their former cost, so the loop took 143 CPU-minutes against 172, but the spacing bench rose from 56 to 90, because every ring window now opens five ring periods after the ring starts, so that the fast rails have settled. The closed loop run (440 to 680 CPU-s a point) is now the larger part of each loop point.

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
