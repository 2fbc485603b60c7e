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
              │        linebias ─ icp ─ cp (unity-gain amplifier) ─ vctrl ─ lf
              │          │  └─ vbn, vbp ─ cell0, sections, cell13     │
              │          └──────────────────────────────────────────── vctrl
              │        bias (res_high_po) ─ amplifier current, vcal
              └─ div8 ─ clk8 ─ logic
```

The architecture, with the changes made since the design review and their reasons, is in doc/architecture.md. The review's findings and what covers each are in doc/design_review.rst, and every design failure met on the way has a note under doc/failures/.

## Results

Every figure below comes from one `signoff run signoff/propel.toml` of commit 742797d on this machine (8 cores), named here the sign-off run, unless its row names another run. `.ci/run` in a fresh clone of commit 51074c2 repeated the whole run afterwards with the same figures, apart from the rows that its two changed benches (below) produce, and its CPU times are the ones tabled. Figures marked model come from the edge model fitted at that corner by the model bench; all others are schematic simulations of the hand-written netlists in ngspice, with estimated wire loads. Nothing is from an extracted layout, because no block is drawn yet. Rows not met stand in signoff/pending with their reasons. Two benches changed after the sign-off run: the loop bench now prints the figures it measured and exits 0 when only some could not be measured (each missing one is named in its log and on stderr, and signoff reads its row as given no value), so the lock at tt and 500 MHz is judged on its printed figure, and the ripple bench finds D = T without the model and runs one ripple period.

### Rows of the specification

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop locks on transistors, 500 MHz at tt | locks | locks from preset, D − T +1.71 ps over the hold window | | | schematic, loop (whole run) |
| Loop locks, 400, 500, 600 MHz | locks everywhere | 500 and 600 MHz | 400 MHz (600 MHz does not lock) | not shown | schematic and model, loop (two-run form away from tt 500) |
| Lowest lockable reference | 400 MHz | 299 MHz | 263 MHz | 356 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 811 MHz | 606 MHz | 1093 MHz | schematic, bands |
| Least band overlap | 10 % | 30.6 % | 16.3 % | 39.6 % | schematic, bands |
| Static phase error | 40 ps | 1.71 ps at 500 MHz | | | schematic, loop |
| Tap spacing after trim | 10 ps | 10.2 to 15.0 ps in the 5 of 30 samples that gave a figure | | | schematic, spacing (mismatch) |
| Supply ripple displacement | 50 ps | 187 ps at 400 MHz (sign-off run); 121 ps at 600 MHz (.ci/run) | 150 ps at 500 MHz (.ci/run) | | schematic, ripple |
| Random jitter, last tap | 4 ps rms | 2.57 ps | 1.38 ps | 2.68 ps | model estimate from .noise and charge kicks |
| Relock from standby | 200 T | 166 T | 160 T | 163 T | model |
| False locks | 0 | 15 of 108 | 18 of 108 | 9 of 108 | model |
| Loop bandwidth, widest | 40 MHz | 19.0 MHz | 10.2 MHz | 28.1 MHz | model |
| Loop bandwidth on transistors | 12 to 18 MHz at tt 500, under 40 MHz | no figure | no figure | no figure | schematic, loop |
| Model against transistors on a phase step | 20 % | 22.7 % at 500 MHz (.ci/run), 10.4 % at 600 MHz | 18.3 % at 400 MHz, 6.2 % at 600 MHz | no figure | schematic and model, loop |
| Active power, one lane, 500 MHz | 4 mW | 4.07 mW | | | schematic, loop |
| Standby power | 30 µW | 115 µW | | | schematic, standby |
| Logic cases failed | 0 of at least 8 | 2 of 22 | | | cocotb on Icarus against the model at tt |
| Setup, hold, routing of the logic | no negative slack, no violation | not built | | | |
| Interpolator INL (stretch) | 5 ps | 45.1 ps | 135.8 ps | 16.9 ps | schematic, lane (fewer than 96 positions) |

A blank cell is a point that no row asks for. At tt and 500 MHz the active power splits into the line with linebias 0.88 mW, the twelve phase buffers 1.48 mW, the lane 0.40 mW, the PFD with pump and bias 0.67 mW and refbuf, div8, FLD and counter 0.63 mW. The loop's bandwidth on transistors is not given, because the response to a 20 ps reference phase step does not decay as a first-order loop within the run, and the bias pole sits at or below the loop bandwidth (pole_ratio below). The lock transient is in doc/plots/lock_tt_500.png, the tuning curves in doc/plots/bands_tt.png and the phase noise by source, a model estimate at 400 MHz and tt, in doc/plots/phase_noise_tt.png, all from the sign-off run.

### Rows of the design's own

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Pole of vctrl to vbn and vbp | 72 MHz | 16.0 MHz | 13.9 MHz | stops | cell |
| Pole over the widest loop bandwidth | 4 | 0.68 | 1.04 | 0.59 | model |
| Rise less fall of a line cell, worst | 2 ps | 11.8 ps | 32.7 ps | stops | cell |
| Ring half period against its section | 3 % | 10.5 % | 6.0 % | stops | cell |
| Spread of that ratio across sections | 0.4 % | 1.40 % | 0.52 % | stops | cell |
| Gain at the window's ends over gain at vcal | 1/3 | 0.55 | 0.60 | stops | cell |
| Trim step, and monotonic | | 0.92 %, monotonic | 0.77 %, monotonic | stops | cell |
| Supply sensitivity of the line delay | 0.5 | 1.09 | 1.32 | stops | cell |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | counter |
| Counts missed at 1.6 GHz | 0 | 0 | 0 | 0 | counter |
| FLD flags wrong at the window's edges and outside | 0 | 0 | 0 | 0 | fld |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | pfd |
| PFD input paths | ±5 ps | −0.7 ps | −3.4 ps | −1.9 ps | pfd |
| Last reference edge to reflost, in calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | pfd |
| Pump up and down match, icp from linebias | 4 % | 0.64 % | 1.53 % | 0.49 % | cp |
| vctrl drift over 40 cycles after cp_en | 60 mV | 6.8 mV | 9.2 mV | 46.3 mV | cp |
| bias_en to settled pump, linebias and vcal | 66.7 ns | 44.3 ns | 59.5 ns | 34.1 ns | bias |
| obufi less obuf delay, cell edges | ±2 ps | −1.0 ps | −8.2 ps | +1.7 ps | buffers |

The cell bench stops at ff because the ring output gate of a section cannot follow the ring near 1.8 GHz at the top of the control window (doc/failures/line-ring-output-ff.md).

### CPU time of the sign-off run

Each bench prints its CPU time (ngspice's and its own). The table adds them up over every run that signoff makes of the bench in the sign-off run. A run that stopped before printing its CPU time is counted as missing.

| Bench | Runs | CPU-minutes | Runs that printed no CPU time |
|---|---|---|---|
| bands | 3 | 7.5 | 0 |
| bias | 3 | 1.8 | 0 |
| buffers | 3 | 3.8 | 0 |
| cell | 3 | 14.5 | 1 |
| counter | 3 | 7.3 | 0 |
| cp | 3 | 3.4 | 0 |
| fld | 3 | 4.5 | 0 |
| lane | 3 | 10.9 | 0 |
| logic | 1 | 0.5 | 0 |
| loop | 9 | 36.5 | 0 |
| model | 3 | 14.0 | 0 |
| pfd | 3 | 3.7 | 0 |
| ripple | 9 | 5.3 | 7 |
| spacing | 30 | 86.3 | 0 |
| standby | 1 | 1.7 | 0 |
| total | | 201.6 | |

The faults reran the cp bench and the model bench at every corner and the logic bench once, 445 s of wall time on top of this. The seven ripple runs that printed no CPU time stopped on the bench's own settling checks before printing it; a ripple run takes 105 to 170 CPU-s, so they add about 15 CPU-minutes. With them and the faults the whole is close to the 240 CPU-minutes that CI may spend on a 2-core machine, so the benches' time is still open (spacing, loop and the cell bench first). `.ci/run` took 42 minutes on 8 cores.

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
