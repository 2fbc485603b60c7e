#!/usr/bin/env python3
"""Behavioural delay-locked loop, its settling set against the bandwidth formula."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice

DECK = Path(__file__).with_name("behavioural.sp")
NAMES = ("fref", "kd", "icp", "cfilter")
THRESHOLD = 0.9


def parameters(text, changes):
    """The deck with its .param lines changed, and the value of every loop parameter."""
    values = {}
    for name in NAMES:
        pattern = re.compile(rf"^\.param {name}=(\S+)$", re.M)
        found = pattern.findall(text)
        if len(found) != 1:
            raise SystemExit(f"behavioural: {DECK.name} has {len(found)} lines '.param {name}=...', not one")
        if name in changes:
            text = pattern.sub(f".param {name}={changes[name]:.9g}", text)
            values[name] = changes[name]
        else:
            try:
                values[name] = float(found[0])
            except ValueError:
                raise SystemExit(f"behavioural: .param {name}={found[0]} is not a plain number") from None
    return text, values


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--kd-ns", type=float, help="line gain K_D in ns/V, negative (default from the deck, -1)")
    parser.add_argument("--icp-ua", type=float, help="pump current in uA (default from the deck, 100)")
    parser.add_argument("--cap-pf", type=float, help="loop capacitor in pF (default from the deck, 1.5)")
    options = parser.parse_args()

    try:
        corner, fref, _, folder = bench.setup("behavioural", options)
    except kit.KitError as error:
        raise SystemExit(f"behavioural: {error}") from None
    if not DECK.exists():
        raise SystemExit(f"behavioural: {DECK} is missing")

    changes = {"fref": fref}
    if options.kd_ns is not None:
        changes["kd"] = options.kd_ns * 1e-9
    if options.icp_ua is not None:
        changes["icp"] = options.icp_ua * 1e-6
    if options.cap_pf is not None:
        changes["cfilter"] = options.cap_pf * 1e-12
    deck, values = parameters(DECK.read_text(), changes)

    # a positive gain turns the pump's correction into positive feedback
    if values["kd"] >= 0:
        raise SystemExit(f"behavioural: K_D must be negative, not {values['kd'] * 1e9:g} ns/V")
    if values["icp"] <= 0 or values["cfilter"] <= 0:
        raise SystemExit("behavioural: Icp and C must be positive")

    # run
    result = folder / "behavioural.txt"
    result.unlink(missing_ok=True)
    try:
        _, _, cpu = spice.run(deck, folder, "behavioural", minutes=5)
        data = spice.wrdata(result, ["lin", "t12"])
    except spice.SimulationError as error:
        raise SystemExit(f"behavioural: {error}") from None

    # measure
    period = 1 / fref
    try:
        lin = measure.crossings(data["time"], data["lin"], THRESHOLD, "rise")
        t12 = measure.crossings(data["time"], data["t12"], THRESHOLD, "rise")
        delay = measure.line_delays(lin, t12, period)
        lock = measure.lock(delay, period)
        fit = measure.settling(delay, period)
    except measure.MeasureError as error:
        raise SystemExit(f"behavioural: {error}") from None

    # the cycle gain is 2 pi f_BW / Fref
    predicted = values["icp"] * abs(values["kd"]) * fref / (2 * math.pi * values["cfilter"])
    gain = 2 * math.pi * predicted / fref
    notes = [
        ("corner", f"{corner.name} (the deck uses no device models)"),
        ("fref_mhz", f"{fref / 1e6:g}"),
        ("kd_ns_per_v", f"{values['kd'] * 1e9:g}"),
        ("icp_ua", f"{values['icp'] * 1e6:g}"),
        ("cap_pf", f"{values['cfilter'] * 1e12:g}"),
        ("cycles_measured", f"{delay.size}"),
        ("preset_error_ps", f"{(delay[0] - period) * 1e12:.1f}"),
        ("final_error_ps", f"{(delay[-1] - period) * 1e12:.1f}"),
        ("tau_cycles", f"{fit.tau:.3f}"),
        ("fit_amplitude_ps", f"{fit.amplitude * 1e12:.1f}"),
        ("fit_offset_ps", f"{fit.offset * 1e12:.2f}"),
        ("predicted_bandwidth_mhz", f"{predicted / 1e6:.3f}"),
        ("predicted_tau_cycles", f"{-1 / math.log(1 - gain):.3f}" if gain < 1 else "none, the cycle gain is 1 or more"),
        ("bandwidth_ratio", f"{fit.bandwidth_mhz * 1e6 / predicted:.3f}"),
        ("cpu_s", f"{cpu:.1f}"),
    ]
    for name, text in notes:
        bench.note(folder, f"{name}: {text}")

    bench.figure("locked", lock.locked)
    bench.figure("static_error_ps", lock.static_error * 1e12)
    bench.figure("bandwidth_mhz", fit.bandwidth_mhz)


if __name__ == "__main__":
    main()
