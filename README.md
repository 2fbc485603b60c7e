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

Every figure below comes from one `.ci/run` (tests, then `signoff run signoff/propel.toml`) of commit 5ccc36a in a fresh clone with an empty HOME on this machine (8 cores), named here the sign-off run, unless its row names another run. It ended SIGNOFF OPEN: 29 of 45 spec items passed, every failing item was on the pending list, and the three planted faults were caught. Figures marked model come from the edge model fitted at that corner by the bench in the same run; all others are schematic simulations of the hand-written netlists in ngspice, with estimated wire loads from the floor plan. Nothing is from an extracted layout, because no block is drawn yet. Rows not met stand in signoff/pending with their reasons and best figures, and the attempts at them are recorded in doc/attempts/. The commit after the sign-off run changes only this README, the datasheet, the architecture's bench table, the design review and the reasons in signoff/pending.

### Rows of the specification

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop locks on transistors, 500 MHz at tt | locks | locks from preset | | | schematic, loop (whole run) |
| Loop locks, 400, 500, 600 MHz | locks everywhere | locks at every rate | locks at every rate | locks at every rate | schematic with the model's settling run, loop (two-run form away from tt 500) |
| Lowest lockable reference | 400 MHz | 300 MHz | 265 MHz | 356 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 811 MHz | 607 MHz | 1093 MHz | schematic, bands |
| Least band overlap | 10 % | 30.0 % | 17.6 % | 40.7 % | schematic, bands |
| Static phase error | 40 ps | 14.2 ps at 500 MHz; not settled at 400 and 600 MHz | 2.90 ps at 400 MHz; not settled at 500 and 600 MHz | not settled | schematic, loop |
| Tap spacing after trim, 10 samples a rate | 10 ps | 11.8 to 19.2 ps at 400, 9.7 to 15.5 at 500, 8.5 to 12.2 at 600 MHz | | | schematic, spacing (mismatch) |
| Tap spacing before trim (reported) | | 11.2 to 20.1 ps at 400, 9.2 to 14.8 at 500, 7.9 to 12.7 at 600 MHz | | | schematic, spacing (mismatch) |
| Supply ripple displacement | 50 ps | 160.8, 129.1, 117.6 ps at 400, 500, 600 MHz | 165.1, 149.6, 132.4 ps | 152.5, 130.3, 106.3 ps | schematic, ripple |
| Random jitter, last tap | 4 ps rms | 2.54 ps | 1.40 ps | 2.84 ps | model estimate from .noise and charge kicks |
| Relock from standby | 200 T | 166 T | 160 T | 164 T | model |
| False locks | 0 | 0 of 108 | 0 of 108 | 0 of 108 | model, with the window monitor's thresholds from the vwin block at the corner |
| Loop bandwidth, widest | 40 MHz | 18.4 MHz | 10.2 MHz | 27.0 MHz | model |
| Loop bandwidth on transistors | 12 to 18 MHz at tt 500, under 40 MHz | 14.9 MHz at 500, 23.3 MHz at 400 | 7.6 MHz at 400 | no fit | schematic, loop; no fit at the other six points |
| Model against transistors on a phase step | 20 % | 12.6 % at 500, 21.1 % at 400 | 11.3 % at 400 | | schematic and model, loop |
| Active power, one lane, 500 MHz | 4 mW | 3.92 mW | | | schematic, loop |
| Standby power | 30 µW | 0.067 µW | | | schematic, standby (leakage only) |
| Logic cases failed | 0 of at least 8 | 2 of 31 | | | cocotb on Icarus against the model at tt |
| Setup, hold, routing of the logic | no negative slack, no violation | not built | | | |
| Interpolator INL (stretch) | 5 ps | 46.3 ps | 137.2 ps | 17.6 ps | schematic, lane (fewer than 96 positions) |

A blank cell is a point that no row asks for or that gave no figure. The static error at tt and 500 MHz is the mean of D − T over the whole run's last 20 cycles with the fitted response to the bench's phase steps taken out. The short runs at the other points have too few settled cycles before their first step, and where the steps' response cannot be fitted no static error is taken. At tt and 500 MHz the active power splits into the line with linebias 0.88 mW, the twelve phase buffers 1.48 mW, the lane 0.40 mW, the PFD with pump and bias 0.67 mW and refbuf, div8, FLD and counter 0.49 mW (the split is from commit 1788abb, whose total was the same 3.92 mW). The lock transient is in doc/plots/lock_tt_500.png, the tuning curves in doc/plots/bands_tt.png and the phase noise by source, a model estimate at tt, in doc/plots/phase_noise_tt.png, all made by `make plots` on commit 1788abb with the time-out changes.

### Rows of the design's own

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Pole of vctrl to vbn and vbp | 72 MHz | 16.3 MHz | 19.5 MHz | 20.1 MHz | cell |
| Pole over the widest loop bandwidth | 4 | 0.69 | 1.15 | 0.60 | model |
| Rise less fall of a line cell, worst | 2 ps | 11.9 ps | 32.8 ps | 35.3 ps | cell |
| Ring half period against its section | 3 % | 10.2 % | 5.6 % | 17.9 % | cell |
| Spread of that ratio across sections | 0.4 % | 1.23 % | 0.66 % | 2.11 % | cell |
| Gain at the window's ends over gain at vcal | 1/3 | 0.55 | 0.60 | 0.57 | cell |
| Trim step in band 1, and monotonic | | 0.88 %, monotonic | 0.74 %, monotonic | 1.06 %, monotonic | cell |
| Supply sensitivity of the line delay, band 0 | 0.5 | 0.35 | 1.32 | 0.80 | cell |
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
| Bands kept at one temperature extreme that miss T at the other | 0 | 1 of 6 | 3 of 6 | 1 of 6 | bands.py --temperature (`make band-temperature`), outside CI, on the line netlists of the sign-off run |

The window monitor at ss meets both its rows with 2.7 mV and 2 mV to spare on nominal devices. Ten mismatch samples of its threshold at ss put 4 of 10 inside that band, so a die with mismatch can miss one of the two (recorded with the window attempts). The band temperature run is described in doc/failures/line-bands-temperature.md and its three attempts in doc/attempts/band-temperature.md.

The planted faults: the pump with one up-current unit left out is caught by pump_match, the model's quarter-size MIM by bandwidth_model, and the logic's turned-round trim comparison by logic_cold_start, whose three cold starts compare the logic's band and trims with the model's calibration and all fail under it (its logic_failures row already fails on the clean tree with the two out-of-range cases, so the fault is aimed at the cold starts).

### CPU time of the sign-off run

Each bench prints its CPU time (ngspice's and its own). The table adds them up over every run of the sign-off run, the faults' reruns included. Every run printed its CPU time.

| Bench | Runs | CPU-minutes |
|---|---|---|
| bands | 3 | 6.4 |
| bias | 3 | 1.5 |
| buffers | 3 | 3.9 |
| cell | 3 | 7.4 |
| counter | 3 | 7.4 |
| cp | 3 | 4.2 |
| fld | 3 | 4.9 |
| lane | 3 | 12.4 |
| logic | 1 | 0.8 |
| loop | 9 | 50.9 |
| model | 3 | 11.1 |
| pfd | 3 | 4.4 |
| ripple | 9 | 22.6 |
| spacing | 30 | 54.8 |
| standby | 1 | 1.6 |
| vwin | 3 | 5.0 |
| fault cp_source_unit (cp) | 3 | 4.5 |
| fault logic_trim_compare (logic) | 1 | 0.8 |
| fault model_mim_quarter (model) | 3 | 13.0 |
| total | | 217.5 |

That is under the 240 CPU-minutes that CI may spend on a 2-core machine, with about 10 % to spare. A spacing sample takes 92 to 134 CPU-s, a ripple run 110 to 190 CPU-s and a loop point 240 to 470 CPU-s. `.ci/run` took 36 minutes on 8 cores.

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
