#!/usr/bin/env python3
"""Charge pump: up and down currents across the control window, amplifier offset, preset settling and hold,
and the charge per cycle for unequal up and down pulses."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

WINDOW = (0.5, 1.2, 0.05)
VCAL_POINT = 0.85
ICP = 20e-6
STATES = {"up": (1, 0, 0), "dn": (0, 1, 0), "idle": (0, 0, 0), "lost": (1, 0, 1)}
PRESET_START = 5e-9
PRESET_END = 65e-9
FLOAT_END = 1.065e-6
SETTLE = 0.01
CHARGE_POINTS = (0.85, 1.1)
OFFSETS = (-40e-12, -20e-12, 0.0, 20e-12, 40e-12)
OVERLAP = 290e-12
EDGE = 150e-12
CYCLES = 6
SKIPPED = 2


def pins(levels):
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {'{vdd}' if level else 0}")
        lines.append(f"r{name} {name}_src {name} 100")
    return lines


def common(corner):
    return [f".param vdd={corner.vdd}", "vdd vdd 0 {vdd}", "vpump vdd_pump 0 {vdd}", "vss vss 0 0",
            f"iicp vdd icp {ICP:g}", "xbias vdd iamp vcal vdd vss bias",
            "xcp up upb dn dnb en reflost preset vcal icp iamp vctrl vdd_pump vss cp"]


def static_deck(corner):
    lines = common(corner) + pins({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, "preset": 0, "reflost": 0})
    lines += [f"vvctrl vctrl 0 {VCAL_POINT}", ".control"]
    start, stop, step = WINDOW
    for state, (up, dn, lost) in STATES.items():
        lines += [f"alter vreflost dc = {corner.vdd * lost}",
                  f"alter vup dc = {corner.vdd * up}", f"alter vupb dc = {corner.vdd * (1 - up)}",
                  f"alter vdn dc = {corner.vdd * dn}", f"alter vdnb dc = {corner.vdd * (1 - dn)}",
                  f"dc vvctrl {start} {stop + step / 2:.4g} {step}",
                  f"wrdata static_{state}.txt i(vvctrl) v(xcp.dump) i(vpump)",
                  "destroy all"]
    lines.append(".endc")
    return lines


def preset_deck(corner, start):
    lines = common(corner) + pins({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 0, "reflost": 0})
    lines += [f"vpreset preset_src 0 pulse(0 {{vdd}} {PRESET_START - 20e-12:.4g} 40p 40p "
              f"{PRESET_END - PRESET_START:.4g} 1)", "rpreset preset_src preset 100",
              "xlf vctrl vss lf", f".ic v(vctrl)={start}"]
    # a maximum step just off a round figure, because ngspice stops on a vanishing last step after a quiet stretch
    # xmu below one half damps the trap ringing that otherwise shows in the supply current
    lines += [".options method=trap xmu=0.45", ".control", f"tran 50p {FLOAT_END:.4g} 0 0.47n",
              "wrdata preset.txt v(vctrl) v(vcal) v(preset) i(vpump)", ".endc"]
    return lines


def pulses(period, delay):
    """Up and down pulse trains like the pfd's, all ending together, up longer by the offset of each group."""
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    for group, offset in enumerate(OFFSETS):
        for cycle in range(CYCLES):
            end = delay + (group * CYCLES + cycle) * period + OVERLAP + abs(offset)
            for train, width in ((up, OVERLAP + max(offset, 0.0)), (dn, OVERLAP - min(offset, 0.0))):
                start = end - width
                train += [(start - EDGE / 2, 0.0), (start + EDGE / 2, 1.0), (end - EDGE / 2, 1.0), (end + EDGE / 2, 0.0)]
    return up, dn


def pwl(points, vdd, inverted=False):
    return " ".join(f"{time:.6g} {vdd * (1 - level if inverted else level):g}" for time, level in points)


def charge_deck(corner, period, vctrl):
    delay = period / 2
    up, dn = pulses(period, delay)
    stop = delay + len(OFFSETS) * CYCLES * period
    lines = common(corner) + pins({"en": 1, "preset": 0, "reflost": 0})
    lines += [f"vup up_src 0 pwl({pwl(up, corner.vdd)})", "rup up_src up 100",
              f"vupb upb_src 0 pwl({pwl(up, corner.vdd, True)})", "rupb upb_src upb 100",
              f"vdn dn_src 0 pwl({pwl(dn, corner.vdd)})", "rdn dn_src dn 100",
              f"vdnb dnb_src 0 pwl({pwl(dn, corner.vdd, True)})", "rdnb dnb_src dnb 100",
              f"vvctrl vctrl 0 {vctrl}", ".options method=trap", ".control",
              f"tran 10p {stop:.6g} 0 10p", "wrdata charge.txt i(vvctrl) i(vpump)", ".endc"]
    return lines, delay


def charge_per_cycle(time, current, start, period, cycles):
    """Charge a current carries per cycle, integrated over whole cycles from start."""
    end = start + cycles * period
    if time.size < 2 or start < time[0] or end > time[-1]:
        raise measure.MeasureError(f"the run does not cover {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / cycles)
    if not np.isfinite(charge):
        raise measure.MeasureError("the current holds values that are not numbers")
    return charge


def settle_time(time, value, begin, end, band):
    """Time after begin at which value enters and stays within band of its value at end."""
    final = float(np.interp(end, time, value))
    window = (time >= begin) & (time <= end)
    outside = np.nonzero(np.abs(value[window] - final) > band)[0]
    if outside.size == 0:
        raise measure.MeasureError("the value was already settled when the step began")
    last = outside[-1]
    if last + 1 >= np.count_nonzero(window):
        raise measure.MeasureError("the value never settled within the window")
    return float(time[window][last + 1] - begin), final


def main():
    options = bench.arguments(__doc__).parse_args()
    corner, fref, _, folder = bench.setup("cp", options)
    note = functools.partial(bench.note, folder)
    note(f"icp from a {ICP * 1e6:g} uA source standing for linebias, iamp and vcal from the bias block")

    # static currents from the held vctrl
    deck = spice.deck(f"propel cp static at {corner.name}", corner, "\n".join(static_deck(corner)),
                      blocks=["cp", "bias"])
    _, _, cpu = spice.run(deck, folder, "static")
    note(f"cpu time, static: {cpu:.1f} s")
    names = ["i", "dump", "supply"]
    runs = {state: spice.wrdata(folder / f"static_{state}.txt", names) for state in STATES}
    vctrl = runs["up"]["time"]
    if vctrl.size < 10 or not np.allclose(vctrl, runs["dn"]["time"]):
        raise measure.MeasureError("the static sweeps hold different or too few points")
    current_up = runs["up"]["i"]
    current_dn = -runs["dn"]["i"]
    if np.any(current_up <= 0) or np.any(current_dn <= 0):
        raise SystemExit("cp: a pump current flows the wrong way")
    mean = (current_up + current_dn) / 2
    mismatch = np.abs(current_up - current_dn) / mean
    for point, up, dn in zip(vctrl, current_up, current_dn):
        note(f"vctrl {point:.2f} V: up {up * 1e6:.2f} uA, down {dn * 1e6:.2f} uA")
    note(f"idle leakage into vctrl: {np.max(np.abs(runs['idle']['i'])) * 1e9:.2f} nA at worst")
    note(f"up on with reflost high: {np.max(np.abs(runs['lost']['i'])) * 1e9:.2f} nA into vctrl at worst")
    note(f"pump supply when idle: {-float(np.interp(VCAL_POINT, vctrl, runs['idle']['supply'])) * 1e6:.1f} uA at "
         f"{VCAL_POINT} V, besides icp")
    for state in ("up", "dn", "idle"):
        offset = runs[state]["dump"] - vctrl
        worst = int(np.argmax(np.abs(offset)))
        note(f"amplifier offset with {state}: {offset[worst] * 1e3:+.1f} mV at worst (vctrl {vctrl[worst]:.2f} V), "
             f"{float(np.interp(VCAL_POINT, vctrl, offset)) * 1e3:+.1f} mV at {VCAL_POINT} V")

    # preset from each rail, then the float with en low
    settle = []
    for start in (0.0, corner.vdd):
        run = f"preset_{'low' if start == 0 else 'high'}"
        deck = spice.deck(f"propel cp preset at {corner.name}", corner, "\n".join(preset_deck(corner, start)),
                          blocks=["cp", "bias", "lf"])
        _, _, cpu = spice.run(deck, folder / run, run)
        note(f"cpu time, {run}: {cpu:.1f} s")
        data = spice.wrdata(folder / run / "preset.txt", ["vctrl", "vcal", "preset", "supply"])
        time = data["time"]
        began = measure.crossings(time, data["preset"], corner.vdd / 2, "rise")
        ended = measure.crossings(time, data["preset"], corner.vdd / 2, "fall")
        if began.size != 1 or ended.size != 1:
            raise measure.MeasureError("preset did not rise and fall once")
        vcal = float(np.interp(ended[0] - 2e-9, time, data["vcal"]))
        taken, final = settle_time(time, data["vctrl"], began[0], ended[0] - 1e-9, SETTLE * vcal)
        settle.append(taken)
        released = float(np.interp(ended[0] + 5e-9, time, data["vctrl"]))
        droop = data["vctrl"][-1] - released
        note(f"{run}: vctrl settles to {final:.4f} V (vcal {vcal:.4f} V) in {taken * 1e9:.1f} ns, "
             f"steps {(released - final) * 1e3:+.2f} mV as preset falls, drifts {droop * 1e3:+.2f} mV in "
             f"{(time[-1] - ended[0] - 5e-9) * 1e9:.0f} ns with en low, pump supply then "
             f"{-data['supply'][-1] * 1e9:.2f} nA")

    # charge per cycle against the pulse width difference
    period = 1 / fref
    worst = 0.0
    for point in CHARGE_POINTS:
        run = f"charge_{point:g}"
        lines, delay = charge_deck(corner, period, point)
        deck = spice.deck(f"propel cp charge at {corner.name}", corner, "\n".join(lines), blocks=["cp", "bias"])
        _, _, cpu = spice.run(deck, folder / run, run)
        note(f"cpu time, {run}: {cpu:.1f} s")
        data = spice.wrdata(folder / run / "charge.txt", ["i", "supply"])
        pump = float(np.interp(point, vctrl, mean))
        scale = pump * max(abs(offset) for offset in OFFSETS)
        for group, offset in enumerate(OFFSETS):
            start = delay + (group * CYCLES + SKIPPED) * period - period / 4
            charge = charge_per_cycle(data["time"], data["i"], start, period, CYCLES - SKIPPED)
            supply = -charge_per_cycle(data["time"], data["supply"], start, period, CYCLES - SKIPPED) / period
            error = abs(charge - pump * offset) / scale
            worst = max(worst, error)
            note(f"vctrl {point} V, offset {offset * 1e12:+.0f} ps: {charge * 1e15:+.3f} fC per cycle against "
                 f"{pump * offset * 1e15:+.3f} fC, error {error * 100:.1f} %, pump supply {supply * 1e6:.1f} uA")

    bench.figure("mismatch_pct", float(np.max(mismatch)) * 100)
    bench.figure("icp_ua", float(np.interp(VCAL_POINT, vctrl, mean)) * 1e6)
    bench.figure("preset_ns", max(settle) * 1e9)
    bench.figure("charge_error_pct", worst * 100)


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"cp: {error}")
