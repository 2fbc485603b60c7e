#!/usr/bin/env python3
"""Section calibration from ring periods, then tap and phase spacing before and after trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, calibration, measure, spice  # noqa: E402

SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]
VCAL = 0.85
RING_WINDOW = 6e-9
RING_SKIP = 2
LINE_SWEEP = [0.55, 0.7, 0.85, 1.0, 1.15]
LINE_WINDOW_CYCLES = 8
LINE_SKIP_CYCLES = 3
RING_MATCH_SAMPLES = 3


def pin(name, value):
    """A logic pin: a level, or (time, level) steps, through 100 ohm."""
    if isinstance(value, (int, float)):
        text = "{vdd}" if value else "0"
        return f"v{name} {name}_src 0 {text}\nr{name} {name}_src {name} 100"
    points = []
    level = value[0][1]
    points.append(f"0 {level}*{{vdd}}")
    for time, new in value[1:]:
        points.append(f"{time - 50e-12:.5g} {level}*{{vdd}} {time + 50e-12:.5g} {new}*{{vdd}}")
        level = new
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} 100"


def ip(levels):
    """The IP with every logic pin from `levels` and its phases loaded."""
    ports = ("ref stop line_en pfd_en cp_en preset bias_en obuf_en fld_en fld_rst cnt_en cnt_rst "
             "ring0 ring1 ring2 ring3 band0 band1 "
             + " ".join(f"s{s}trim{b}" for s in range(4) for b in range(4))
             + " lane_en sele0 sele1 sele2 selo0 selo1 selo2 " + " ".join(f"w{b}" for b in range(8))
             + " clk8 " + " ".join(f"q{b}" for b in range(9))
             + " ovf fl_fast fl_slow early late reflost lane0 "
             + " ".join(f"p{k}" for k in range(12)) + " vctrl " + " ".join(SUPPLIES) + " 0")
    lines = [f"v{supply} {supply} 0 {{vdd}}" for supply in SUPPLIES]
    for name, value in levels.items():
        lines.append(pin(name, value))
    lines.append(f"xip {ports} propel")
    lines += [f"cp{k} p{k} 0 50f" for k in range(12)]
    lines.append("clane lane0 0 50f")
    return lines


def base_levels(band, trims):
    levels = {"stop": 0, "preset": 0, "bias_en": 1, "obuf_en": 1, "cp_en": 0, "pfd_en": 0, "fld_en": 0, "fld_rst": 0,
              "cnt_en": 0, "cnt_rst": 1, "lane_en": 1, "line_en": 0,
              "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0,
              "sele0": 0, "sele1": 0, "sele2": 0, "selo0": 0, "selo1": 0, "selo2": 0}
    levels.update(band_levels(band))
    levels.update(trim_levels(trims))
    for bit in range(8):
        levels[f"w{bit}"] = 1 if bit < 4 else 0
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
    lines = ip(levels)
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
    deck = spice.deck(f"propel spacing {name}", corner, "\n".join(lines), assemblies=True, seed=seed)
    _, _, cpu = spice.run(deck, folder, name)
    return spice.wrdata(folder / f"{name}.txt", saved), cpu


def ring_periods(data, corner, windows):
    """Ring period of each section (rout rising edges) inside each (start, end) window."""
    table = []
    for start, end in windows:
        row = []
        for section in range(4):
            edges = measure.crossings(data["time"], data[f"xip.rout{section}"], corner.vdd / 2, "rise")
            edges = edges[(edges > start) & (edges < end)][RING_SKIP:]
            if edges.size < 3:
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
    lin = measure.crossings(data["time"], data["xip.lin"], half, edge_kind)
    lin = lin[(lin > start) & (lin < end)]
    rows = []
    for edge in lin:
        row = [edge]
        for tap in range(1, 13):
            kind = other if tap % 2 else edge_kind
            found = measure.following([edge], measure.crossings(data["time"], data[f"xip.t{tap}"], half, kind))[0]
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


def main():
    options = bench.arguments("Section calibration and tap spacing at one corner, rate and mismatch sample.").parse_args()
    corner, fref, seed, folder = bench.setup("spacing", options)
    period = 1 / fref
    cpu_total = 0.0
    taps = [f"xip.t{tap}" for tap in range(1, 13)]
    routs = [f"xip.rout{section}" for section in range(4)]

    # rings in each band at mid trim, vctrl at vcal
    windows = [(band * RING_WINDOW, (band + 1) * RING_WINDOW) for band in range(4)]
    levels = base_levels([(start, band) for band, (start, _) in enumerate(windows)], [calibration.TRIM_MID] * 4)
    levels.update({f"ring{section}": 1 for section in range(4)})
    data, cpu = simulate("bands", corner, seed, folder, levels, VCAL, 4 * RING_WINDOW, 10e-12, routs)
    cpu_total += cpu
    band_periods = ring_periods(data, corner, windows)
    band_counts, band_overflow = counts(band_periods, period)
    band = calibration.choose_band(band_counts, band_overflow)
    for index in range(4):
        bench.note(folder, f"band {index} counts: {' '.join(str(value) for value in band_counts[index])}")
    bench.note(folder, f"band kept: {band}")

    # rings over every trim code in the kept band
    windows = [(code * RING_WINDOW, (code + 1) * RING_WINDOW) for code in range(calibration.TRIM_CODES)]
    steps = [(start, code) for code, (start, _) in enumerate(windows)]
    levels = base_levels(band, [steps] * 4)
    levels.update({f"ring{section}": 1 for section in range(4)})
    data, cpu = simulate("trims", corner, seed, folder, levels, VCAL, calibration.TRIM_CODES * RING_WINDOW, 10e-12, routs)
    cpu_total += cpu
    trim_periods = ring_periods(data, corner, windows)
    drift = np.max(np.abs(trim_periods[calibration.TRIM_MID] / band_periods[band] - 1))
    if drift > 2e-3:
        raise SystemExit(f"spacing: the mid-code rings moved by {drift:.2%} between runs, so the sample is not the same")
    trim_counts, _ = counts(trim_periods, period)
    trims, failed = calibration.choose_trims(trim_counts)
    bench.note(folder, f"trim codes: {' '.join(map(str, trims))}, failed sections: {failed or 'none'}")
    for section in range(4):
        bench.note(folder, f"section {section} counts by code: {' '.join(str(value) for value in trim_counts[:, section])}")

    # vctrl for lock with the chosen trims
    window = LINE_WINDOW_CYCLES * period
    sweep = []
    for index, value in enumerate(LINE_SWEEP):
        sweep += [(index * window + 1e-12, value), ((index + 1) * window, value)]
    sweep[0] = (0, LINE_SWEEP[0])
    levels = base_levels(band, trims)
    levels["line_en"] = 1
    data, cpu = simulate("sweep", corner, seed, folder, levels, sweep, len(LINE_SWEEP) * window, period / 50,
                         ["xip.lin", "xip.t12"], period)
    cpu_total += cpu
    delays = []
    for index in range(len(LINE_SWEEP)):
        start = index * window + LINE_SKIP_CYCLES * period
        lin = measure.crossings(data["time"], data["xip.lin"], corner.vdd / 2, "rise")
        out = measure.crossings(data["time"], data["xip.t12"], corner.vdd / 2, "rise")
        lin = lin[(lin > start) & (lin < (index + 1) * window - 2 * period)]
        # the line holds one edge at a time near lock, so each lin edge pairs with the next t12 edge past T/2
        ends = measure.following(lin + period / 2, out)
        delays.append(np.nanmean(ends - lin))
    delays = np.asarray(delays)
    order = np.argsort(delays)
    if not delays.min() <= period <= delays.max():
        raise SystemExit(f"spacing: band {band} spans {delays.min() * 1e9:.3f} to {delays.max() * 1e9:.3f} ns, not T")
    vlock = float(np.interp(period, delays[order], np.asarray(LINE_SWEEP)[order]))
    bench.note(folder, f"vctrl for lock: {vlock:.4f} V")

    # line at lock, mid trims then chosen trims, then the rings at the same vctrl
    window = 12 * period
    levels = base_levels(band, [[(0, calibration.TRIM_MID), (window, code)] for code in trims])
    levels["line_en"] = [(0, 1), (2 * window - period / 2, 0)]
    levels.update({f"ring{section}": [(0, 0), (2 * window + 2 * period, 1)] for section in range(4)})
    stop_time = 2 * window + 2 * period + RING_WINDOW
    saved = ["xip.lin"] + taps + routs + [f"p{phase}" for phase in range(12)]
    data, cpu = simulate("lock", corner, seed, folder, levels, vlock, stop_time, period / 100, saved, period)
    cpu_total += cpu

    results = {}
    for name, start, end in (("untrimmed", LINE_SKIP_CYCLES * period, window), ("trimmed", window + LINE_SKIP_CYCLES * period, 2 * window - period)):
        rows = tap_times(data, corner, start, end)
        if rows.shape[0] < 3:
            raise SystemExit(f"spacing: only {rows.shape[0]} whole cycles in the {name} window")
        errors = np.array([measure.tap_spacing_errors(row) for row in rows]).mean(axis=0)
        results[name] = (rows, errors)
        bench.note(folder, f"{name} spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in errors))
        bench.note(folder, f"{name} tap 1 error: {1e12 * errors[0]:.2f} ps")

    rows, _ = results["trimmed"]
    phases = phase_times(data, corner, rows)
    delay = float(np.mean(rows[:, 12] - rows[:, 0]))
    output = np.array([measure.phase_spacing_errors(row, delay) for row in phases if np.all(np.isfinite(row))]).mean(axis=0)
    worst = measure.worst_spacing(output)
    even_to_odd, odd_to_even = worst.even_to_odd, worst.odd_to_even
    bench.note(folder, "output spacing errors, ps: " + " ".join(f"{1e12 * value:.2f}" for value in output))
    bench.note(folder, f"output spacing even to odd: {1e12 * even_to_odd:.2f} ps")
    bench.note(folder, f"output spacing odd to even: {1e12 * odd_to_even:.2f} ps")

    # each ring's half period against its section's delay in the line
    ring = ring_periods(data, corner, [(2 * window + 2 * period, stop_time)])[0]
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
