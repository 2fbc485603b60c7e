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

Every figure below comes from one `.ci/run` (tests, then `signoff run signoff/propel.toml`) of commit 2d5929b in a fresh clone with an empty HOME on this machine (8 cores, 27 minutes), named here the sign-off run, unless its row names another run. It ended SIGNOFF FAIL on one item that had no pending line: line_pole at ss (71.2 MHz against 72). The cell bench read the rails against its AC source behind the hold switch, and with the band-switched loop filter on vctrl that source no longer sets vctrl at high frequency. Commit 8510af7 reads the rails against vctrl itself, which gives 74.6 MHz at ss (note on the cell bench's pole read against its source). Its own `.ci/run` in a fresh clone ended SIGNOFF OPEN with every failing item on the pending list, with line_pole at 83.8, 74.6 and 75.6 MHz and every other figure as in the sign-off run, in 194.0 CPU-minutes while another job shared the machine. Every other failing item was on the pending list, 29 of 50 spec items passed, and the three planted faults were caught. Figures marked model come from the edge model fitted at that corner by the bench in the same run. All others are schematic simulations of the hand-written netlists in ngspice, with estimated wire loads from the floor plan. The section is drawn, and its extracted ring in band 3 at 1.2 V runs at 883, 666 and 1190 MHz at tt, ss and ff (section ring bench). With the drawn section the line fails to reach 600 MHz at any corner or 400 MHz at ss, and the loop fails to lock at tt and 500 MHz. Every lock, phase error, relock and power figure below is from the schematic section. Rows not met stand in signoff/pending with their reasons and best figures, and the attempts at them are recorded in doc/attempts/.

### Rows of the specification

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Loop locks on transistors, 500 MHz at tt | locks | locks, +7.5 ps static | | | schematic, loop |
| Loop locks, 400, 500, 600 MHz | locks everywhere | locks at 400, 500 and 600 MHz | not counted at 400 and 500 (no step fit passed), 600 (run under five time constants) | locks at 400, 500 and 600 MHz | schematic, loop |
| Lowest lockable reference | 400 MHz | 271.8 MHz | 235.5 MHz | 332.6 MHz | schematic, bands |
| Highest lockable reference | 600 MHz | 805.8 MHz | 603.8 MHz | 1087.3 MHz | schematic, bands |
| Least band overlap | 10 % | 29.0 % | 19.2 % | 37.5 % | schematic, bands |
| Static phase error | 40 ps | +12.9, +7.5, +1.1 ps | +14.3, +18.5 ps; no figure at 600 MHz | +7.6, +10.5, +5.0 ps | schematic, loop |
| Tap spacing after trim, 10 samples a rate | 10 ps | 6.7 to 14.1 ps at 400, 5.9 to 12.4 at 500, 7.2 to 12.6 at 600 MHz | | | schematic, spacing (mismatch) |
| Tap spacing before trim (reported) | | 6.7 to 15.7 ps over the 30 samples | | | schematic, spacing (mismatch) |
| Supply ripple displacement | 50 ps | 173.5, 131.8, 126.1 ps | 193.1, 162.9, 134.0 ps | 178.7, 142.9, 111.7 ps | schematic, ripple |
| Random jitter, last tap | 4 ps rms | 2.10 ps | 1.25 ps | 2.87 ps | model estimate from .noise and charge kicks |
| Relock from standby | 200 T | 144 T | 173 T | 141 T | model |
| False locks | 0 | 0 of 108 | 0 of 108 | 0 of 108 | model, with the window monitor's thresholds from the vwin block at the corner |
| Loop bandwidth, widest over bands and rates | 40 MHz | 22.6 MHz | 14.5 MHz | 38.3 MHz | model |
| Loop bandwidth on transistors | 12 to 18 MHz at tt 500, under 40 MHz | 15.5, 11.4, 9.2 MHz | no fit at 400 and 500; 5.5 MHz at 600 | 28.7, 30.0, 24.1 MHz | schematic, loop |
| Model against transistors on a phase step | 20 % | 5.8, 4.0, 3.1 % | no fit at 400 and 500; 5.1 % at 600 | 5.5, 6.7, 4.4 % | schematic and model, loop |
| Active power, one lane, 500 MHz | 4 mW | 3.98 mW without the logic, whose power is not measured; the logic's 0.3 mW budget would give 4.28 mW, over the limit | | | schematic, loop |
| Standby power | 30 µW | 0.072 µW | | | schematic, standby (leakage only), run alone on commit 8a77630 |
| Logic cases failed | 0 of at least 8 | 3 of 33 | | | cocotb on Icarus against the model at tt, run alone on commit 8a77630 |
| Setup, hold, routing of the logic | no negative slack, no violation | not built | | | |
| Interpolator INL (stretch) | 5 ps | 52.7 ps | 141.3 ps | 23.2 ps | schematic, lane (fewer than 96 positions) |

A blank cell is a point that no row asks for or that gave no figure. Where a cell holds three figures they are at 400, 500 and 600 MHz.

The loop bench releases the loop off lock at every corner and rate. The model is fitted to the blocks at the corner, calibrates the band and trims, and is then refitted to the running line from pump-off runs at three control points in the kept band. Those runs use a line deck (refbuf, the line with linebias, the phase buffers, the quiet pump and its bias, and the input gates of the PFD, FLD and div8 as loads, with vctrl from a source). A closed run of the whole loop on transistors starts with vctrl where that model puts the line 8 % of T slow, runs with the pump off for six cycles, and then closes the loop, with one 175 ps reference step after the hold. The step's answer is fitted by a DLL with one pole in the control path, once with the pole fitted and once held at the model's bias pole, and the two must agree within 20 %. A point is locked only when D − T comes within 20 ps and stays there for 16 cycles, the run lasts five time constants of the fitted gain, and the line's gain at the lock point is at least a third of its gain at vcal. At tt and 500 MHz the transistors close a 149 ps offset in about 14 cycles and hold +7.5 ps, and the step's answer gives 0.134 a cycle against the model's 0.142 (doc/plots/lock_tt_500.png). The decks run with trtol=1, because with ngspice's default tolerance the PFD's pulses moved in whole time steps and gave the loop a dead band (note on the PFD pulses resolved to one time step). At ss the loop is slow: at 600 MHz in band 3 it closes a 115 ps offset to within 20 ps in about 50 cycles, and the run of 100 cycles is too short for five time constants of the gain that the lock test takes. Power at tt is 3.13 mW at 400 and 4.42 mW at 600 MHz, and 3.03, 3.61 and 4.00 mW at ss and 3.32, 4.15 and 5.02 mW at ff (loop bench, printed at every point). At tt and 500 MHz the active power splits into the line with linebias 1.052 mW, the twelve phase buffers 1.479 mW, the lane 0.404 mW, the PFD with pump, loop filter and bias 0.673 mW and refbuf, div8, FLD and counter 0.376 mW. The lock transient is in doc/plots/lock_tt_500.png, the tuning curves in doc/plots/bands_tt.png and the phase noise by source, a model estimate at tt, in doc/plots/phase_noise_tt.png, all copied from the sign-off run's loop, bands and model folders at tt.

### Rows of the design's own

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Pump-off D − T at the model's lock vctrl | 20 ps | 0.3, 1.5, 1.1 ps | 2.2, 1.6, 1.2 ps | 4.0, 0.5, 0.8 ps | loop |
| Loop gain a cycle, from the 175 ps step | 0.05 | 0.195, 0.134, 0.085 | no fit at 400 and 500; 0.052 at 600 | 0.312, 0.273, 0.199 | loop |
| Pole of vctrl to vbn and vbp | 72 MHz | 83.8 MHz (81.7 against the source) | 71.2 MHz against the source; 74.6 MHz against vctrl | 75.6 MHz (75.5 against the source) | cell |
| Pole over the widest loop bandwidth | 4 | 2.34 | 3.30 | 1.60 | model |
| Rise less fall of a line cell, worst | 2 ps | 15.0 ps | 28.9 ps | 34.2 ps | cell |
| Ring half period against its section | 3 % | 9.80 % | 5.03 % | 18.7 % | cell |
| Spread of that ratio across sections | 0.4 % | 1.51 % | 0.71 % | 2.92 % | cell |
| Ring of band 3 at 1.2 V, slowest section | 1200 MHz | 1617 MHz | 1212 MHz | 2184 MHz | cell |
| Gain at the window's ends over gain at vcal | 1/3 | 0.54 | 0.55 | 0.60 | cell |
| Trim step in band 1, and monotonic | | 0.77 %, monotonic | 0.63 %, monotonic | 0.91 %, monotonic | cell |
| Supply sensitivity of the line delay, band 0 | 0.5 | 1.26 | 1.64 | 0.79 | cell |
| Supply sensitivity that the 25 MHz ripple implies | 0.5 | 2.09, 1.99, 2.27 | 2.21, 2.33, 2.30 | 2.25, 2.26, 2.12 | ripple |
| Tap spacing after trim on nominal devices, 500 MHz | 10 ps | 5.88 ps | 14.31 ps | 17.72 ps | spacing |
| Ring count error, 64 T window | 0 | 0 | 0 | 0 | counter |
| FLD flags wrong at the window's edges and outside | 0 | 0 | 0 | 0 | fld |
| PFD reset pulse | 0.15 to 0.5 ns | 0.266 ns | 0.362 ns | 0.200 ns | pfd |
| PFD input paths | ±5 ps | −0.7 ps | −3.4 ps | −1.9 ps | pfd |
| Last reference edge to reflost, in calibration | 5 ns | 3.1 ns | 4.5 ns | 2.2 ns | pfd |
| Pump up and down match, icp from linebias | 4 % | 0.63 % | 1.20 % | 0.48 % | cp |
| vctrl drift over 40 cycles after cp_en, bands 0 and 3 | 60 mV | 25.6 mV | 54.8 mV | 47.5 mV | cp |
| bias_en to settled pump, linebias and vcal, bands 0 and 3 | 66.7 ns | 35.0 ns | 38.3 ns | 23.2 ns | bias |
| obufi less obuf delay, cell edges | ±2 ps | −1.1 ps | −5.3 ps | +1.1 ps | buffers |
| Window monitor thresholds outside the control window | 50 mV | 117 mV | 52.7 mV | 160 mV | vwin |
| Phase error at which a railed loop rests unflagged | 40 ps | 26.5 ps | 36.4 ps | 16.3 ps | vwin |
| Window monitor supply current | 5 µA | 3.2 µA | 2.8 µA | 4.0 µA | vwin |
| Logic cold starts at 400, 500, 600 MHz failed, codes against the model's calibration | 0 | 0 | | | logic |
| Standby power after a reference loss cut an odd count, counter held 20 µs | 30 µW | 0.079 µW | | | standby, run alone on commit 8a77630 |
| Bands kept at one temperature extreme that miss T at the other | 0 | 0 of 6 | 0 of 6 | 0 of 6 | bands.py --temperature (`make band-temperature`), outside CI, on the line netlists of commit 4f8b678, which the line still uses |

The pole row's figures against vctrl come from the cell bench of commit 8510af7, run alone at each corner and again in its `.ci/run`. The sign-off run read 81.7 and 75.5 MHz at tt and ff against the source.

The line's bias is rebuilt (attempt 10 of the line bias attempts). Each rail is fed straight into its own diode, vbp from a degenerated transconductor and vbn from a half-scale copy through a light PMOS reference, the PMOS trim units are 0.42/0.65 µm, and the feed-forward MIM from vctrl to vbn is gone. The rails' pole rose from 16 to 20 MHz to more than 72 MHz at every corner, and the diodes' current, about 110 µA more at the lock point at tt and 500 MHz, was paid back in the FLD, div8 and the tap dummies (the active power attempts). The line's gain at vcal falls about 13-fold from band 0 to band 3, because the wide band legs leave the cells nearly unstarved, and the pump current ignores the band. The loop filter's MIM is therefore split into three plates that are switched off as the band rises (0.739, 0.482, 0.180 and 0.112 pF on vctrl in bands 0 to 3 at tt, with the gates on it), which lifts the model's narrowest kept gain from 0.0117 to 0.053 a cycle while the widest bandwidth stays at 38.3 MHz (third pump band attempt). An idle plate floats at the voltage it had when the band changed, which calibration holds at vcal. At ss and 105 °C its leakage may take it down over milliseconds, which is on the pending list. The cell bench's supply sensitivity reads 1.26 at tt because the fast rails follow the 2 % step within the cycles that it reads, and a static run with vctrl held by a source gives −1.65 to −1.8 with either bias. With the rails held ideal the cells alone give −0.5 to −1.4, so the row and the 25 MHz ripple rows are judged out of reach with this line (supply sensitivity attempts).

The bands bench reads the line at seven control points a band and keeps, for the lock range, only the part of each band whose local gain is at least a third of its gain at vcal. The ripple bench holds vctrl where the line is within 1.5 % of T of D = T and reads one period of a 30 mV, 25 MHz tone on every supply. The window monitor at ss meets both its rows on nominal devices with 2.7 mV and 3.6 ps to spare. Ten mismatch samples of its threshold at ss put 4 of 10 inside that band, so a die with mismatch can miss one of the two (recorded with the window attempts). The band temperature run and its attempts are recorded with the band temperature attempts.

The planted faults: the pump with one up-current unit left out is caught by pump_match (40.7 % at ss), the loop filter's three plates at a third of their side by bandwidth_model (90.1 MHz at ff), and the logic's turned-round trim comparison by logic_cold_start, whose three cold starts compare the logic's band and trims with the model's calibration and all fail under it.

### CPU time of the sign-off run

Each bench prints its CPU time (ngspice's and its own). The table adds them up over every run of the sign-off run, the faults' reruns included. Every run printed its CPU time.

| Bench | Runs | CPU-minutes |
|---|---|---|
| bands | 3 | 4.4 |
| bias | 3 | 1.2 |
| buffers | 3 | 2.3 |
| cell | 3 | 5.4 |
| counter | 3 | 2.6 |
| cp | 3 | 3.7 |
| fld | 3 | 1.6 |
| lane | 3 | 4.6 |
| logic | 1 | 0.3 |
| loop | 9 | 84.2 |
| model | 3 | 6.1 |
| pfd | 3 | 1.9 |
| ripple | 9 | 12.2 |
| spacing | 33 | 31.0 |
| standby | 1 | 0.8 |
| vwin | 3 | 1.9 |
| fault cp_source_unit (cp) | 3 | 2.7 |
| fault logic_trim_compare (logic) | 1 | 0.3 |
| fault model_mim_quarter (model) | 3 | 5.8 |
| total | | 172.9 |

That is within the 240 CPU-minutes that CI may spend on a 2-core machine in its 120 minutes. The standby bench has since added a counter held 20 µs after a cut count, and took 1.2 CPU-minutes at tt run alone on commit 8a77630. The `.ci/run` of commit d515c09 in a fresh clone with an empty HOME (8 cores) ended SIGNOFF OPEN, with 31 of 51 spec items passed, every failing item on the pending list and the three planted faults caught, in 163.2 CPU-minutes, the standby bench 1.1 of them. It gave the standby and logic figures above. The loop bench's nine points took 491 to 650 CPU-s each, of which the closed run with trtol=1 is the larger part. The spacing bench opens each ring window at the first edge at least 4 ns after the ring's kick once two periods agree, and counts two periods.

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
| KLayout (the klayout module of $PYTHON_EXE), Magic, Netgen | the section's drawing, and its DRC, extraction and LVS through signoff (outside CI until the drawing meets its ring row) |
| signoff | the project's sign-off |

`signoff run signoff/propel.toml` runs every bench at the tt, ss and ff corners of the locked limits file and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, line.sp (cell0, four sections, cell13, linebias, ring gate) and propel.sp (the IP with one lane) |
| benches/ | command benches, one a file |
| propel/ | corners and model headers, ngspice runs, measurements, calibration |
| model/ | the edge model, its fitting to the block benches and the typical parameter set |
| rtl/, tb/ | the SystemVerilog logic, its cocotb bench and reset test, and the trace of its counter pins into standby that the standby bench reads |
| layout/ | section.py, the klayout.db script that draws the line section (`make layout`, into build/gds) |
| signoff/ | propel.limits.toml and section.limits.toml (locked copies), propel.toml, section.toml.draft (the drawn section's configuration, not yet in CI), pending |
| doc/ | architecture, design review, datasheet, floor plan, failure notes, attempts, plots |
| tests/ | measurement, model and calibration tests, inputs in cases/, planted faults in faults/ |
