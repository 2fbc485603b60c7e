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

The loop locks on transistors at tt and 500 MHz, from band 0 and mid-code trims with vctrl preset 10 % of T off lock. Every figure below is from the schematic netlists in ngspice, run by the bench named, and none is from an extracted layout or the edge model, which are not built yet. Rows that are not met stand in signoff/pending with their reasons.

| Figure | Limit | Result | Run |
|---|---|---|---|
| loop locked | 1 at every corner and rate | 1 at tt 400, 500, 600 MHz, ss 400 MHz, ff 500, 600 MHz; not at ff 400, ss 500, ss 600 MHz | loop, each corner and rate |
| static phase error of the last tap | 40 ps | 1.4 ps at tt, 500 MHz (D − T = −1.4 ps), 13.7 ps at most where locked | loop, each corner and rate |
| loop bandwidth | 12 to 18 MHz at tt and 500 MHz, under 40 MHz | 5.5 MHz at tt, 500 MHz (not met), 1.4 to 12.0 MHz where locked | loop, each corner and rate |
| active power, one lane | 4 mW | 4.09 mW, not met | loop, tt, 500 MHz |
| lowest lockable reference | 400 MHz | 396 MHz at tt, 354 at ss, 473 at ff (not met) | bands, each corner |
| highest lockable reference | 600 MHz | 763 MHz at tt, 579 at ss (not met), 1019 at ff | bands, each corner |
| least band overlap | 10 % | 18.8 % at tt, 10.7 % at ss, 21.3 % at ff | bands, each corner |
| tap spacing after trim | 10 ps | 20.0 ps, not met | spacing, tt, 500 MHz, sample 1 |
| tap spacing before trim | reported | 18.0 ps | spacing, tt, 500 MHz, sample 1 |
| phase spacing at the buffers | 10 ps (stretch) | 19.5 ps | spacing, tt, 500 MHz, sample 1 |
| ring half period against the line | own check | rings 4.3 to 7.0 % fast | spacing, tt, 500 MHz, sample 1 |
| ring count against 64 T over the ring period | ±1 | +0.36, −0.88, −0.50 at tt, ss, ff | counter |
| counts missed at 1.6 GHz | 0 | 0 at tt, ss and ff | counter |
| FLD flags wrong, D from 0.7T to 1.3T | 0 | 0 at tt; fl_fast never rises at ss and 600 MHz (not met) | fld, 400 and 600 MHz |
| PFD reset pulse | 0.15 to 0.5 ns | 0.27, 0.37, 0.20 ns at tt, ss, ff | pfd, 500 MHz |
| pump up and down match | 4 % | 1.9, 2.6, 2.0 % at tt, ss, ff | cp |
| bias start-up | 66.7 ns (40 T at 600 MHz) | 8.7, 11.6, 6.4 ns at tt, ss, ff | bias |
| obufi less obuf delay | ±2 ps | 0.54, −0.31, 0.32 ps at tt, ss, ff | buffers, 500 MHz |
| interpolator INL over 17 positions | 5 ps (stretch) | 0.61, 2.26, 4.46 ps at tt, ss, ff | lane, 500 MHz |
| supply ripple, random jitter, relock, false lock, standby power | see the specification | not built | none |

The spacing figures come from one run of the spacing bench at tt, 500 MHz and mismatch sample 1, made with ring windows of two reference periods. The bench's windows have since been resized for the mismatch run in CI, and at 400 MHz it now stops because the rings disagree with the running line (doc/failures/line-bias-activity.md).

At tt and 500 MHz the active power splits into the line with linebias 0.89 mW, the twelve phase buffers 1.34 mW, the lane 0.40 mW, the PFD with pump and bias 0.88 mW and refbuf, div8, FLD and counter 0.59 mW. The lock transient is in doc/plots/lock_tt_500.png and the tuning curves in doc/plots/bands_tt.png.

One loop run at tt and 500 MHz takes 932 s of CPU on one thread: 303 s for the band curves and 629 s for 60 reference cycles of the whole IP on transistors. A spacing sample takes about 10 to 17 min, the bands bench about 8 min a corner and the FLD bench about 13 min a corner. `signoff run` runs them on every core of the machine.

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
