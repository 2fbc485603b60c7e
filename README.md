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

RESULTS_TABLE

## Use

Two commands do the whole set-up on a fresh machine with the tools below:

```
make          # the whole loop on transistors at tt and 500 MHz, printing its figures
make test     # the measurement tests, then signoff run on each configuration in signoff/
```

Both install the Python packages of requirements.txt (numpy, scipy, matplotlib, pytest) from PyPI when they are missing. `make bands`, `make spacing`, `make counter`, `make fld`, `make pfd`, `make cp`, `make bias`, `make buffers`, `make interp` and `make behavioural` run one bench at tt, and `CORNER=ss` or `FREF_MHZ=400` change the corner and rate. Runs are written under build/.

## Tools

| Tool | Use |
|---|---|
| ngspice | every bench, one thread a run |
| sky130A under $PDK_ROOT | device models, res_high_po, cap_mim_m3_1 and the sky130_fd_sc_hd flip-flops |
| python3 with numpy, scipy, matplotlib, pytest | benches, measurements and their tests |
| signoff | the project's sign-off |

`signoff run signoff/propel.toml` runs every bench at the tt, ss and ff corners of the locked limits file and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, line.sp (cell0, four sections, cell13, linebias, ring gate) and propel.sp (the IP with one lane) |
| benches/ | command benches and the behavioural loop deck |
| propel/ | corners and model headers, ngspice runs, measurements, calibration |
| signoff/ | propel.limits.toml (locked copy), propel.toml, pending |
| doc/ | architecture, design review, failure notes, plots |
| tests/ | measurement and calibration tests, with their inputs in cases/ |
