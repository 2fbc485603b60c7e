#!/usr/bin/env python3
"""Section calibration from ring periods, then tap and phase spacing before and after trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, calibration, kit, measure, spice  # noqa: E402

BLOCKS = ["refbuf", "endcell", "section", "linebias", "pfd", "obuf", "obufi", "fld", "interp"]

VCAL = 0.85
RING_CYCLES = 2
RING_START = 0.3e-9
RING_SETTLE = 10e-9
RING_SKIP = 1
RING_SWEEP = [0.5, 1.2]
SWEEP_CYCLES = 6
TRIM_CYCLES = 1.25
TRIM_PERIODS = 3.0
TRIM_SLOWEST = 1.2
SAME_SAMPLE_V = 1e-4
BIAS = ["vbn", "vbp"]
LINE_CYCLES = 7
LINE_SKIP_CYCLES = 2
TAPS = ["lin"] + [f"t{k}" for k in range(1, 14)]


def pin(name, value):
    """A logic pin: a level, or (time, level) steps, through 100 ohm."""
    if isinstance(value, (int, float)):
        text = "{vdd}" if value else "0"
        return f"v{name} {name}_src 0 {text}\nr{name} {name}_src {name} 100"
    points = []
    level = value[0][1]
    points.append(f"0 {{{level}*vdd}}")
    for time, new in value[1:]:
        points.append(f"{time - 50e-12:.5g} {{{level}*vdd}} {time + 50e-12:.5g} {{{new}*vdd}}")
        level = new
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} 100"


def testbench(levels):
    """The line as it sits in the IP: refbuf ahead, PFD inputs on lin and t12, buffered phases with the FLD
    and one lane on them, and the pump's diode on icp."""
    lines = ["vdd vdd 0 {vdd}"]
    for name, value in levels.items():
        lines.append(pin(name, value))
    lines.append("xrefbuf ref 0 line_en rout lout vdd 0 refbuf")
    ports = ("lout " + " ".join(TAPS) + " ring0 ring1 ring2 ring3 rout0 rout1 rout2 rout3 ringclk band0 band1 "
             + " ".join(f"s{s}trim{b}" for s in range(4) for b in range(4)) + " vctrl vdd vbn vbp icp vdd 0")
    lines.append(f"xline {ports} line")
    lines.append("xpfd lin t12 0 up upb dn dnb reflost vdd 0 pfd")
    lines.append("xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58")
    lines.append("cringclk ringclk 0 5f")
    for tap in range(1, 13):
        kind = "obufi" if tap % 2 else "obuf"
        lines.append(f"xb{tap % 12} t{tap} vdd p{tap % 12} vdd 0 {kind}")
    lines += [f"cp{k} p{k} 0 50f" for k in range(12)]
    lines.append("xfld lin " + " ".join(f"p{k}" for k in range(12)) + " t13 0 vdd fast slow early late vdd 0 fld")
    lines.append("xlane " + " ".join(f"p{k}" for k in range(12)) + " 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd lane vdd 0 interp")
    lines.append("clane lane 0 50f")
    return lines


def base_levels(band, trims):
    levels = {"line_en": 0, "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0}
    levels.update(band_levels(band))
    levels.update(trim_levels(trims))
    return levels


def band_levels(band):
    if isinstance(band, int):
        return {"band0": band & 1, "band1": band >> 1 & 1}
    return {f"band{bit}": [(time, code >> bit & 1) for time, code in band] for bit in range(2)}


def trim_levels(trims):
    """trims: one code per section, or per section a list of (time, code) steps."""
    levels = {}
    for section, code in enumerate(trims):
        for bit in range(4):
            if isinstance(code, int):
                levels[f"s{section}trim{bit}"] = code >> bit & 1
            else:
                levels[f"s{section}trim{bit}"] = [(time, value >> bit & 1) for time, value in code]
    return levels


def simulate(name, corner, seed, folder, levels, vctrl, stop_time, step, saved, period=None):
    lines = testbench(levels)
    if isinstance(vctrl, (int, float)):
        lines.append(f"vvctrl vctrl 0 {vctrl:.4f}")
    else:
        points = " ".join(f"{time:.5g} {value:.4f}" for time, value in vctrl)
        lines.append(f"vvctrl vctrl 0 pwl({points})")
    if period is None:
        lines.append("vref ref_src 0 0")
    else:
        lines.append(f"vref ref_src 0 pulse(0 {{vdd}} 0 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})")
    lines.append("rref ref_src ref 100")
    lines += [".options method=trap", f".tran {step:.4g} {stop_time:.5g}", ".control", "run",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in saved), ".endc"]
    body = f".include {kit.ROOT / 'spice' / 'line.sp'}\n" + "\n".join(lines)
    deck = spice.deck(f"propel spacing {name}", corner, body, blocks=BLOCKS, seed=seed)
    _, _, cpu = spice.run(deck, folder, name)
    return spice.wrdata(folder / f"{name}.txt", saved), cpu


def ring_periods(data, corner, windows):
    """Ring period of each section (rout rising edges) inside each (start, end) window."""
    table = []
    for start, end in windows:
        row = []
        for section in range(4):
            edges = measure.crossings(data["time"], data[f"rout{section}"], corner.vdd / 2, "rise")
            edges = edges[(edges > start) & (edges < end)][RING_SKIP:]
            if edges.size < 2:
                raise SystemExit(f"spacing: section {section} gave {edges.size} ring edges in {start:.3g} to {end:.3g} s")
            row.append((edges[-1] - edges[0]) / (edges.size - 1))
        table.append(row)
    return np.asarray(table)


def counts(periods, period):
    found = [[measure.ring_count(value, period) for value in row] for row in periods]
    return np.array([[count for count, _ in row] for row in found]), np.array([[over for _, over in row] for row in found])


def tap_times(data, corner, start, end, edge_kind="rise"):
    """Crossings of lin and t1..t12 for lin edges of one kind inside the window, one row a cycle."""
    half = corner.vdd / 2
    other = {"rise": "fall", "fall": "rise"}[edge_kind]
    lin = measure.crossings(data["time"], data["lin"], half, edge_kind)
    lin = lin[(lin > start) & (lin < end)]
    rows = []
    for edge in lin:
        row = [edge]
        for tap in range(1, 13):
            kind = other if tap % 2 else edge_kind
            found = measure.following([edge], measure.crossings(data["time"], data[f"t{tap}"], half, kind))[0]
            row.append(found)
        rows.append(row)
    rows = np.asarray(rows)
    return rows[np.all(np.isfinite(rows), axis=1)]


def phase_times(data, corner, taps):
    """Rising crossings of p0..p11 that follow each row of tap crossings, p0 after t12 and p_k after t_k."""
    half = corner.vdd / 2
    rows = []
    for row in taps:
        found = []
        for phase in range(12):
            edges = measure.crossings(data["time"], data[f"p{phase}"], half, "rise")
            found.append(measure.following([row[12 if phase == 0 else phase]], edges)[0])
        rows.append(found)
    return np.asarray(rows)


def mean_ring_lock(periods, vctrl, period):
    """vctrl at which the sections' mean ring period is T/2, from rings at a few vctrl values."""
    mean = periods.mean(axis=1)
    order = np.argsort(mean)
    if not mean.min() <= period / 2 <= mean.max():
        raise SystemExit(f"spacing: the rings span {2 * mean.min() * 1e9:.3f} to {2 * mean.max() * 1e9:.3f} ns of line delay "
                         f"over vctrl {min(vctrl)} to {max(vctrl)} V, not T")
    return float(np.interp(period / 2, mean[order], np.asarray(vctrl)[order]))


def main():
    options = bench.arguments("Section calibration and tap spacing at one corner, rate and mismatch sample.").parse_args()
    corner, fref, seed, folder = bench.setup("spacing", options)
    period = 1 / fref
    cpu_total = 0.0
    routs = [f"rout{section}" for section in range(4)]
    window = RING_CYCLES * period
    # the rings start after the operating point, from a quiet line, so none waits on numerical noise
    ringing = {f"ring{section}": [(0, 0), (RING_START, 1)] for section in range(4)}

    # rings in each band at mid trim, vctrl at vcal
    # the rings pull vbn and vbp when they start, and the bias takes about 10 ns to come back
    origin = RING_START + RING_SETTLE
    windows = [(origin + band * window, origin + (band + 1) * window) for band in range(4)]
    levels = base_levels([(0, 0)] + [(start, band) for band, (start, _) in enumerate(windows)][1:], [calibration.TRIM_MID] * 4)
    levels.update(ringing)
    data, cpu = simulate("bands", corner, seed, folder, levels, VCAL, windows[-1][1], 20e-12, routs + BIAS)
    bias_point = [data[node][0] for node in BIAS]
    cpu_total += cpu
    band_periods = ring_periods(data, corner, windows)
    band_counts, band_overflow = counts(band_periods, period)
    band = calibration.choose_band(band_counts, band_overflow)
    for index in range(4):
        bench.note(folder, f"band {index} counts: {' '.join(str(value) for value in band_counts[index])}")
    bench.note(folder, f"band kept: {band}")

    # rings over every trim code in the kept band, then at mid trim across vctrl
    codes = calibration.TRIM_CODES
    # a vctrl step moves the bias slowly, so each sweep window is longer and only its end is measured
    # long enough for two whole periods of the slowest code after the skipped edge
    trim_window = max(TRIM_CYCLES * period, TRIM_PERIODS * TRIM_SLOWEST * band_periods[band].max())
    windows = [(origin + index * trim_window, origin + (index + 1) * trim_window) for index in range(codes)]
    sweep_window = SWEEP_CYCLES * period
    for index in range(len(RING_SWEEP)):
        start = windows[codes - 1][1] + index * sweep_window
        windows.append((start + sweep_window - window, start + sweep_window))
    steps = [(0, 0)] + [(windows[code][0], code) for code in range(1, codes)] + [(windows[codes - 1][1], calibration.TRIM_MID)]
    vctrl = [(0, VCAL)]
    for index, value in enumerate(RING_SWEEP):
        start = windows[codes - 1][1] + index * sweep_window
        vctrl += [(start, vctrl[-1][1]), (start + 100e-12, value)]
    levels = base_levels(band, [steps] * 4)
    levels.update(ringing)
    data, cpu = simulate("trims", corner, seed, folder, levels, vctrl, windows[-1][1], 20e-12, routs + BIAS)
    cpu_total += cpu
    periods = ring_periods(data, corner, windows)
    trim_periods, sweep_periods = periods[:codes], periods[codes:]
    # vbn and vbp at the operating point depend on linebias's mismatch alone, so equal values show the same sample
    moved = max(abs(data[node][0] - value) for node, value in zip(BIAS, bias_point))
    if moved > SAME_SAMPLE_V:
        raise SystemExit(f"spacing: vbn or vbp moved by {moved * 1e3:.3f} mV at the operating point between runs, "
                         "so the mismatch sample is not the same")
    drift = np.max(np.abs(trim_periods[calibration.TRIM_MID] / band_periods[band] - 1))
    bench.note(folder, f"mid-code rings, second run against first: {drift:.3%} (bias history, see ring_match_pct)")
    trim_counts, _ = counts(trim_periods, period)
    trims, failed = calibration.choose_trims(trim_counts)
    bench.note(folder, f"trim codes: {' '.join(map(str, trims))}, failed sections: {failed or 'none'}")
    for section in range(4):
        bench.note(folder, f"section {section} counts by code: {' '.join(str(value) for value in trim_counts[:, section])}")
    # the mid-code window at vcal is the middle point of the sweep
    vlock = mean_ring_lock(np.vstack([sweep_periods, trim_periods[calibration.TRIM_MID]]), RING_SWEEP + [VCAL], period)
    bench.note(folder, f"vctrl for lock from the rings: {vlock:.4f} V")

    # line at that vctrl with mid trims, then the chosen trims, then the rings again
    window = LINE_CYCLES * period
    ring_window = RING_CYCLES * period
    levels = base_levels(band, [[(0, calibration.TRIM_MID), (window, code)] for code in trims])
    levels["line_en"] = [(0, 1), (2 * window, 0)]
    ring_start = 2 * window + 2 * period
    levels.update({f"ring{section}": [(0, 0), (ring_start, 1)] for section in range(4)})
    stop_time = ring_start + RING_SETTLE + 2 * ring_window
    saved = TAPS[:13] + routs + [f"p{phase}" for phase in range(12)]
    data, cpu = simulate("lock", corner, seed, folder, levels, vlock, stop_time, period / 100, saved, period)
    cpu_total += cpu

    results = {}
    for name, start, end in (("untrimmed", LINE_SKIP_CYCLES * period, window - period),
                             ("trimmed", window + LINE_SKIP_CYCLES * period, 2 * window - period)):
        rows = tap_times(data, corner, start, end)
        if rows.shape[0] < 3:
            raise SystemExit(f"spacing: only {rows.shape[0]} whole cycles in the {name} window")
        errors = np.array([measure.tap_spacing_errors(row) for row in rows]).mean(axis=0)
        delay = float(np.mean(rows[:, 12] - rows[:, 0]))
        results[name] = (rows, errors)
        bench.note(folder, f"{name} line delay less T: {1e12 * (delay - period):+.1f} ps")
        bench.note(folder, f"{name} spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in errors))
        bench.note(folder, f"{name} tap 1 error: {1e12 * errors[0]:+.2f} ps")

    rows, _ = results["trimmed"]
    phases = phase_times(data, corner, rows)
    delay = float(np.mean(rows[:, 12] - rows[:, 0]))
    output = np.array([measure.phase_spacing_errors(row, delay) for row in phases if np.all(np.isfinite(row))]).mean(axis=0)
    worst = measure.worst_spacing(output)
    bench.note(folder, "output spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in output))
    bench.note(folder, f"output spacing even to odd: {1e12 * worst.even_to_odd:.2f} ps")
    bench.note(folder, f"output spacing odd to even: {1e12 * worst.odd_to_even:.2f} ps")

    # each ring's half period against its section's delay in the line, both edges
    ring = ring_periods(data, corner, [(ring_start + RING_SETTLE, stop_time)])[0]
    falling = tap_times(data, corner, window + LINE_SKIP_CYCLES * period, 2 * window - period, "fall")
    mismatch = []
    for section in range(4):
        both = [np.mean(table[:, 3 * section + 3] - table[:, 3 * section]) for table in (rows, falling)]
        mismatch.append(ring[section] / 2 / np.mean(both) - 1)
    bench.note(folder, "ring half period over line delay, less one: " + " ".join(f"{value:+.3%}" for value in mismatch))
    bench.note(folder, f"cpu time of the runs: {cpu_total:.0f} s")

    bench.figure("untrimmed_ps", 1e12 * np.max(np.abs(results["untrimmed"][1])))
    bench.figure("trimmed_ps", 1e12 * np.max(np.abs(results["trimmed"][1])))
    bench.figure("outputs_ps", 1e12 * worst.worst)
    bench.figure("ring_match_pct", 100 * np.max(np.abs(mismatch)))
    bench.figure("band", band)
    bench.figure("failed_sections", len(failed))


if __name__ == "__main__":
    main()
