#!/usr/bin/env python3
"""The whole loop on transistors at one corner and rate."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from propel import bench, kit, measure, spice  # noqa: E402
import bands  # noqa: E402

SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]
CYCLES = 60
ENABLE_CYCLES = 2
OFFSET = 0.10
HOLD_CYCLES = 20
PLOT = kit.ROOT / "doc" / "plots" / "lock_tt_500.png"
CURVE_ENDS = [0.5, 0.85, 1.2]
CURVE_CYCLES = 6
CURVE_SKIP = 2


def source(name, node, level, rise_at=None, edge=100e-12):
    """A control pin from the logic: a level, or a rising step, through 100 ohm."""
    if rise_at is None:
        value = "{vdd}" if level else "0"
        return f"v{name} {name}_src 0 {value}\nr{name} {name}_src {node} 100"
    return (f"v{name} {name}_src 0 pwl(0 0 {rise_at:.4g} 0 {rise_at + edge:.4g} {{vdd}})\n"
            f"r{name} {name}_src {node} 100")


def start_point(curves, band, period):
    """(vctrl at lock, preset vctrl) on the band's curve, preset at least 10 % of T off lock."""
    vctrl, delay = curves[band]
    order = np.argsort(delay)
    lock = float(np.interp(period, delay[order], vctrl[order]))
    for target in (period * (1 + OFFSET + 0.01), period * (1 - OFFSET - 0.01)):
        if delay.min() <= target <= delay.max():
            return lock, float(np.interp(target, delay[order], vctrl[order]))
    raise SystemExit(f"loop: band {band} cannot start 10 % of T off lock within the control window")


def deck_body(corner, period, band, vstart, stop_time, enable_time):
    lines = [f".param vdd={corner.vdd}"]
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {{vdd}}")
    lines.append(f"vref ref_src 0 pulse(0 {{vdd}} 0 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})")
    lines.append("rref ref_src ref 100")

    levels = {"preset": 0, "bias_en": 1, "obuf_en": 1, "cp_en": 1, "fld_rst": 0,
              "cnt_en": 0, "cnt_rst": 1, "lane_en": 1,
              "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0,
              "band0": band & 1, "band1": band >> 1 & 1,
              "sele0": 0, "sele1": 0, "sele2": 0, "selo0": 0, "selo1": 0, "selo2": 0}
    for section in range(4):
        for bit in range(4):
            levels[f"s{section}trim{bit}"] = 1 if bit == 3 else 0
    for bit in range(8):
        levels[f"w{bit}"] = 1 if bit < 4 else 0
    for name, level in levels.items():
        lines.append(source(name, name, level))
    # stop resets refbuf's retiming flop and div8 at the start, as after calibration
    lines.append(f"vstop stop_src 0 pwl(0 {{vdd}} {period / 2:.4g} {{vdd}} {period / 2 + 100e-12:.4g} 0)")
    lines.append("rstop stop_src stop 100")
    for name in ("line_en", "pfd_en", "fld_en"):
        lines.append(source(name, name, 1, rise_at=enable_time))

    ports = ("ref stop line_en pfd_en cp_en preset bias_en obuf_en fld_en fld_rst cnt_en cnt_rst "
             "ring0 ring1 ring2 ring3 band0 band1 "
             + " ".join(f"s{s}trim{b}" for s in range(4) for b in range(4))
             + " lane_en sele0 sele1 sele2 selo0 selo1 selo2 " + " ".join(f"w{b}" for b in range(8))
             + " clk8 " + " ".join(f"q{b}" for b in range(9))
             + " ovf fl_fast fl_slow early late reflost lane0 "
             + " ".join(f"p{k}" for k in range(12)) + " vctrl " + " ".join(SUPPLIES) + " 0")
    lines.append(f"xip {ports} propel")
    for k in range(12):
        lines.append(f"cp{k} p{k} 0 50f")
    lines.append("clane lane0 0 50f")

    lines.append(f".ic v(vctrl)={vstart:.4f}")
    lines.append(".options method=trap")
    step = period / 50
    lines.append(f".tran {step:.4g} {stop_time:.5g}")
    saved = ["v(xip.lin)", "v(xip.t12)", "v(vctrl)", "v(fl_fast)", "v(fl_slow)", "v(reflost)"]
    saved += [f"i(v{supply})" for supply in SUPPLIES]
    lines += [".control", "run", "wrdata loop.txt " + " ".join(saved), ".endc"]
    return "\n".join(lines), ["lin", "t12", "vctrl", "fl_fast", "fl_slow", "reflost"] + SUPPLIES


def plot(delay, period, hold, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    error = (np.asarray(delay) - period) * 1e12
    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    axes.plot(np.arange(error.size), error, marker=".", linewidth=0.8)
    axes.axhspan(-20, 20, color="grey", alpha=0.2, linewidth=0)
    axes.axvline(error.size - hold, color="grey", linewidth=0.5)
    axes.set_xlabel("reference cycle after release")
    axes.set_ylabel("D - T (ps)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    options = bench.arguments("Whole loop on transistors, released off lock at one corner and rate.").parse_args()
    corner, fref, seed, folder = bench.setup("loop", options)
    period = 1 / fref

    # the band from coarse curves of every band, then the kept band's curve in full
    coarse = bands.curves(corner, folder / "bands", seed=seed, points=CURVE_ENDS, cycles=CURVE_CYCLES, skip=CURVE_SKIP)
    band = bands.choose(coarse, period)
    curves = bands.curves(corner, folder / "band", seed=seed, bands=[band], cycles=CURVE_CYCLES, skip=CURVE_SKIP)
    lock, vstart = start_point(curves, band, period)
    bench.note(folder, f"band: {band}, vctrl at lock from the curve: {lock:.3f} V, preset: {vstart:.3f} V")

    enable_time = ENABLE_CYCLES * period + period / 4
    stop_time = enable_time + CYCLES * period
    body, names = deck_body(corner, period, band, vstart, stop_time, enable_time)
    deck = spice.deck(f"propel loop at {corner.name} {fref / 1e6:g} MHz", corner, body, assemblies=True, seed=seed)
    _, _, cpu = spice.run(deck, folder, "loop", minutes=40)
    bench.note(folder, f"cpu time of the transistor run: {cpu:.0f} s")
    data = spice.wrdata(folder / "loop.txt", names)
    time = data["time"]

    half = corner.vdd / 2
    lin = measure.crossings(time, data["lin"], half, "rise")
    out = measure.crossings(time, data["t12"], half, "rise")
    # edges left over from the operating point, before the line is enabled, are not part of the run
    lin = lin[lin > enable_time]
    out = out[out > lin[0]]
    delay = measure.line_delays(lin, out, period)
    figures = measure.lock_figures(delay, period, fref, HOLD_CYCLES)

    hold_start = lin[len(delay) - HOLD_CYCLES]
    window = time >= hold_start
    power = {}
    for supply in SUPPLIES:
        current = -np.trapezoid(data[supply][window], time[window]) / (time[window][-1] - time[window][0])
        power[supply] = current * corner.vdd * 1e3
        bench.note(folder, f"power of {supply}: {power[supply]:.3f} mW")
    fast_flag = float(np.max(data["fl_fast"][time > enable_time]) > half)
    bench.note(folder, f"fl_fast raised during the run: {int(fast_flag)}")
    for index, value in enumerate(delay):
        bench.note(folder, f"cycle {index}: D - T {1e12 * (value - period):.1f} ps")

    if corner.name == "tt" and fref == 500e6 and seed is None:
        plot(delay, period, HOLD_CYCLES, PLOT)

    bench.figure("locked", figures["locked"])
    # the row bounds the size of the error, so its sign goes to the log
    bench.note(folder, f"static error, signed: {figures['static_error'] * 1e12:+.2f} ps")
    bench.figure("static_error_ps", abs(figures["static_error"]) * 1e12)
    bench.figure("bandwidth_mhz", figures["bandwidth"] / 1e6)
    bench.figure("power_mw", sum(power.values()))
    bench.figure("fl_fast_seen", fast_flag)
    bench.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
