#!/usr/bin/env python3
"""Tuning curves of the line in each band across the control window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

FREF = 500e6
BANDS = range(4)
VCTRL = np.round(np.linspace(0.5, 1.2, 6), 3)
VCAL = 0.85
CYCLES = 8
SKIP_CYCLES = 3
TAPS = ["lin"] + [f"t{k}" for k in range(1, 14)]
PLOT = kit.ROOT / "doc" / "plots" / "bands_tt.png"


def buffers_ready():
    return all((kit.ROOT / "spice" / f"{name}.sp").exists() for name in ("obuf", "obufi"))


def pin(name, level):
    value = "{vdd}" if level else "0"
    return f"v{name} {name}_src 0 {value}\nr{name} {name}_src {name} 100"


def testbench(corner):
    period = 1 / FREF
    lines = [f".param vdd={corner.vdd}", "vline vdd_line 0 {vdd}", "vbuf vdd_buf 0 {vdd}"]

    # reference into cell0
    lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {period / 4:.4g} 40p 40p {period / 2 - 40e-12:.4g} {period:.4g})")
    lines.append("rref ref_src lout 100")

    # logic pins
    levels = {"en": 1, "band0": 0, "band1": 0, "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0}
    for section in range(4):
        for bit in range(4):
            levels[f"s{section}trim{bit}"] = 1 if bit == 3 else 0
    lines += [pin(name, level) for name, level in levels.items()]
    lines.append(f"vvctrl vctrl 0 {VCAL}")

    ports = ("lout " + " ".join(TAPS) + " ring0 ring1 ring2 ring3 rout0 rout1 rout2 rout3 ringclk band0 band1 "
             + " ".join(f"s{s}trim{b}" for s in range(4) for b in range(4)) + " vctrl en vbn vbp icp vdd_line 0")
    lines.append(f"xline {ports} line")

    # pump diode on icp, counter input on ringclk
    lines.append("xcpd icp icp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines.append("cringclk ringclk 0 5f")

    # pfd inputs on lin and t12
    for tap in ("lin", "t12"):
        lines.append(f"xpfd{tap}n pfd{tap} {tap} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
        lines.append(f"xpfd{tap}p pfd{tap} {tap} vdd_line vdd_line sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 "
                     "ad=0.2436 as=0.2436 pd=2.26 ps=2.26")

    # phase buffers, or their input capacitance until they exist
    for index, tap in enumerate(TAPS):
        inverting = index % 2 == 1
        if buffers_ready():
            lines.append(f"xbuf{tap} {tap} vdd_buf p{tap} vdd_buf 0 {'obufi' if inverting else 'obuf'}")
            lines.append(f"cload{tap} p{tap} 0 50f")
        else:
            lines.append(f"cbuf{tap} {tap} 0 4f")
    return lines


def control(corner, bands=BANDS, points=VCTRL, cycles=CYCLES):
    period = 1 / FREF
    stop = cycles * period + period / 4
    lines = [".options method=trap", ".control"]
    for band in bands:
        lines.append(f"alter vband0 dc = {corner.vdd if band & 1 else 0}")
        lines.append(f"alter vband1 dc = {corner.vdd if band & 2 else 0}")
        for index, vctrl in enumerate(points):
            lines.append(f"alter vvctrl dc = {vctrl}")
            lines.append(f"tran 20p {stop:.4g}")
            lines.append(f"wrdata band{band}_{index}.txt v(lin) v(t4) v(t8) v(t12) i(vline)")
            lines.append("destroy all")
    lines.append(".endc")
    return lines


def line_delay(data, level, start):
    """Mean of t12 - lin over the lin rising edges after start, following the edge through t4 and t8."""
    time = data["time"]
    origin = measure.crossings(time, data["lin"], level, "rise")
    origin = origin[origin > start]
    edge = origin
    for tap in ("t4", "t8", "t12"):
        edge = measure.following(edge, measure.crossings(time, data[tap], level, "rise"))
    delay = (edge - origin)[np.isfinite(edge)]
    if delay.size < 3:
        raise measure.MeasureError(f"only {delay.size} edges reached t12 after {start:.3g} s")
    return float(np.mean(delay)), float(np.ptp(delay))


def curves(corner, folder, seed=None, log=None, bands=BANDS, points=VCTRL, cycles=CYCLES, skip=SKIP_CYCLES):
    """{band: (vctrl, line delay D)} at trims mid code, from one ngspice run."""
    folder = spice.folder(folder)
    blocks = ["endcell", "section", "linebias"] + (["obuf", "obufi"] if buffers_ready() else [])
    body = [f".include {kit.ROOT / 'spice' / 'line.sp'}"] + testbench(corner) + control(corner, bands, points, cycles)
    deck = spice.deck(f"propel bands at {corner.name}", corner, "\n".join(body), blocks=blocks, seed=seed)
    _, _, cpu = spice.run(deck, folder, "bands", minutes=60)
    note = log or (lambda text: bench.note(folder, text))
    note(f"cpu time: {cpu:.0f} s")
    if not buffers_ready():
        note("tap loads: 4 fF for each phase buffer input, spice/obuf.sp or obufi.sp is missing")

    period = 1 / FREF
    start = skip * period
    result = {}
    for band in bands:
        delays = []
        for index, vctrl in enumerate(points):
            data = spice.wrdata(folder / f"band{band}_{index}.txt", ["lin", "t4", "t8", "t12", "iline"])
            delay, spread = line_delay(data, corner.vdd / 2, start)
            window = data["time"] > start
            current = -np.mean(data["iline"][window])
            note(f"band {band} vctrl {vctrl:.2f} V: D {delay * 1e12:.1f} ps, spread {spread * 1e12:.1f} ps, "
                 f"line current {current * 1e6:.1f} uA")
            delays.append(delay)
        result[band] = (np.asarray(points, dtype=float), np.asarray(delays))
    return result


def ranges(table):
    """(low, high) frequency reached by each band, in Hz."""
    return {band: (1 / delay.max(), 1 / delay.min()) for band, (_, delay) in table.items()}


def overlap(first, second):
    """Overlap of two frequency ranges as a share of the narrower one (negative for a gap)."""
    shared = min(first[1], second[1]) - max(first[0], second[0])
    return shared / min(first[1] - first[0], second[1] - second[0])


def choose(table, period):
    """The band whose delay at vcal is nearest the period, the slower on a tie, among bands that reach it."""
    best = None
    for band in sorted(table):
        vctrl, delay = table[band]
        if not delay.min() <= period <= delay.max():
            continue
        error = abs(float(np.interp(VCAL, vctrl, delay)) - period)
        if best is None or error < best[0]:
            best = (error, band)
    if best is None:
        raise SystemExit(f"bands: no band reaches a line delay of {period * 1e9:.3f} ns")
    return best[1]


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    for band, (vctrl, delay) in table.items():
        axes.plot(vctrl, 1e-6 / delay, marker=".", label=f"band {band}")
    for limit in (400, 600):
        axes.axhline(limit, color="grey", linewidth=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("1/D (MHz)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    options = bench.arguments("Tuning curves of the line in each band at trims mid code.", rate=False).parse_args()
    corner, _, seed, folder = bench.setup("bands", options)
    try:
        table = curves(corner, folder, seed)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"bands: {error}")

    spans = ranges(table)
    for band, (vctrl, delay) in table.items():
        low, high = spans[band]
        gain = (np.interp(VCAL + 0.07, vctrl, delay) - np.interp(VCAL - 0.07, vctrl, delay)) / 0.14
        bench.note(folder, f"band {band}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz, "
                           f"K_D at {VCAL} V {gain * 1e9:.3f} ns/V")
    shares = [overlap(spans[band], spans[band + 1]) for band in list(BANDS)[:-1]]
    for band, share in enumerate(shares):
        bench.note(folder, f"overlap of bands {band} and {band + 1}: {share:.1%}")
    if corner.name == "tt" and seed is None:
        plot(table, PLOT)

    bench.figure("f_low_mhz", min(low for low, _ in spans.values()) / 1e6)
    bench.figure("f_high_mhz", max(high for _, high in spans.values()) / 1e6)
    bench.figure("overlap_pct", 100 * min(shares))


if __name__ == "__main__":
    main()
