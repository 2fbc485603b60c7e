#!/usr/bin/env python3
"""vctrl window monitor: where its flags switch, their margins to the control window and to the pump's limits,
its supply current with en high and low, and the capacitance it adds to vctrl."""

import functools
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, pump, spice, window  # noqa: E402

WINDOW = (0.5, 1.2)
FREF = 500e6
ERROR = 40e-12
EDGE = 40e-12
REST_STEP = 0.05
FURTHER_ROUNDS = 3
CHARGE_STEP = 20e-12
LOCKED_CYCLES = (2, 3)
ERROR_CYCLES = (5, 6)
SUPPLY_POINTS = (0.2, 0.5, 0.85, 1.2, 1.5)
CAP_POINTS = (0.5, 0.85, 1.2)
AC_HZ = 1e6
FIGURES = ("window_low_v", "window_high_v", "window_margin_mv")


def pin(name, level):
    return [f"v{name} {name}_src 0 {'{vdd}' if level else 0}", f"r{name} {name}_src {name} 100"]


def clock(name, period, offsets):
    """A clock through 100 ohm, rising at T/4 of each cycle plus that cycle's offset, with 40 ps edges."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = (cycle + 0.25) * period + offset
        fall = rise + period / 2
        points.append(f"{rise - EDGE / 2:.6g} 0 {rise + EDGE / 2:.6g} {{vdd}} {fall - EDGE / 2:.6g} {{vdd}} "
                      f"{fall + EDGE / 2:.6g} 0")
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 100"]


def charge_deck(corner, error, points):
    """bias, linebias, the PFD and the pump as in the IP, vctrl held at each point in turn, fb in phase with ref
    and then off by error (s)."""
    period = 1 / FREF
    linebias = {"vctrl": "vctrl", "en": "bias_en", "vbn": "vbn", "vbp": "vbp", "icp": "icp", "vdd": "vdd_line",
                "vss": "0"}
    extra = {port: "0" for port in kit.ports("linebias") if port.startswith("band")}
    pump = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "cp_en", "reflost": "reflost",
            "preset": "preset", "vcal": "vcal", "icp": "icp", "iamp": "iamp", "vctrl": "vctrl", "vdd": "vdd_loop",
            "vss": "0"}
    pfd = {"ref": "ref", "fb": "fb", "clk": "ref", "en": "pfd_en", "guard": "bias_en", "up": "up", "upb": "upb",
           "dn": "dn", "dnb": "dnb", "reflost": "reflost", "vdd": "vdd_loop", "vss": "0"}
    cycles = LOCKED_CYCLES[-1] + 1 + len(ERROR_CYCLES) + 1
    offsets = [error if cycle > LOCKED_CYCLES[-1] + 1 else 0.0 for cycle in range(cycles + 1)]
    lines = [f".param vdd={corner.vdd}", "vloop vdd_loop 0 {vdd}", "vline vdd_line 0 {vdd}", "vvctrl vctrl 0 0.85"]
    for name, level in {"bias_en": 1, "cp_en": 1, "preset": 0}.items():
        lines += pin(name, level)
    lines += clock("ref", period, [0.0] * (cycles + 1)) + clock("fb", period, offsets)

    # the PFD discards the first ref edge after pfd_en, so the first comparison is at cycle 2
    lines += [f"vpfden pfd_en_src 0 pwl(0 0 {period - EDGE:.6g} 0 {period:.6g} {{vdd}})", "rpfden pfd_en_src pfd_en 100",
              kit.instance("xbias", "bias", {"en": "bias_en", "iamp": "iamp", "vcal": "vcal", "vdd": "vdd_loop",
                                             "vss": "0"}),
              kit.instance("xlinebias", "linebias", linebias, extra), kit.instance("xcp", "cp", pump),
              kit.instance("xpfd", "pfd", pfd)]

    # the reference stands still in the operating point, so the missing-edge guard starts clear as it does once
    # the reference runs
    lines += [".ic v(reflost)=0 v(xpfd.lowtimer)=0 v(xpfd.hightimer)=0", ".options method=trap", ".control"]
    stop = (cycles - 0.25) * period + 2 * CHARGE_STEP
    for index, point in enumerate(points):
        lines += [f"alter vvctrl dc = {point:.4f}", f"tran {CHARGE_STEP:.4g} {stop:.6g} 0 {CHARGE_STEP:.4g}",
                  f"wrdata charge_{index}.txt i(vvctrl)", "destroy all"]
    lines.append(".endc")
    return lines


def charges(corner, folder, name, error, points):
    """(outward charge a cycle in phase, with error) at each vctrl point, and cpu seconds."""
    period = 1 / FREF
    outward = 1 if error > 0 else -1
    deck = spice.deck(f"propel vwin {name} rest at {corner.name}", corner,
                      "\n".join(charge_deck(corner, error, points)), blocks=["bias", "linebias", "cp", "pfd"])
    _, _, cpu = spice.run(deck, folder, name, minutes=10)
    found = []
    for index, point in enumerate(points):
        data = spice.wrdata(folder / f"charge_{index}.txt", ["i"])
        each = {}
        for regime, cycles in (("locked", LOCKED_CYCLES), ("error", ERROR_CYCLES)):
            start = (cycles[0] - 0.25) * period
            each[regime] = outward * pump.charge_per_cycle(data["time"], data["i"], start, period, len(cycles))
        found.append(each)
    return found, cpu


def railed(corner, folder, name, threshold, outward):
    """(blind error in s, rest point in V, cpu seconds) on one side: the largest phase error that leaves vctrl
    resting short of the threshold, and where a loop off by ERROR rests."""
    points = [threshold + outward * step * REST_STEP for step in (-1, 0, 1)]
    found, cpu = charges(corner, folder / name, name, outward * ERROR, points)
    error = window.blind_error(found[1]["locked"], found[1]["error"], ERROR)

    # where the points do not bracket the rest point, three more at a time further on in its direction
    for attempt in range(FURTHER_ROUNDS):
        further = window.further_points(threshold, outward, [each["error"] for each in found], attempt, REST_STEP,
                                        corner.vdd)
        if not further:
            break
        label = f"{name}_further{attempt + 1 if attempt else ''}"
        extra, more = charges(corner, folder / label, label, outward * ERROR, further)
        points, found, cpu = points + further, found + extra, cpu + more
    order = sorted(range(len(points)), key=lambda index: outward * points[index])
    points, found = [points[index] for index in order], [found[index] for index in order]
    for point, each in zip(points, found):
        bench.note(folder, f"{name}: vctrl {point:.4f} V, outward charge {each['locked'] * 1e15:+.3f} fC a cycle in "
                           f"phase, {each['error'] * 1e15:+.3f} fC with {ERROR * 1e12:.0f} ps of error")
    rest = window.rest_point(points, [each["error"] for each in found])
    return error, rest, cpu


def supply_deck(corner):
    """vwin alone: supply current at points across vctrl with en high and low, and its capacitance on vctrl."""
    lines = [f".param vdd={corner.vdd}", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}", "vvctrl vctrl 0 dc 0.85 ac 1",
             kit.instance("xwin", "vwin", {"vctrl": "vctrl", "en": "en", "low": "low", "high": "high", "vdd": "vdd",
                                           "vss": "0"}), "vlogic vdd_logic 0 {vdd}"]
    for name in window.FLAGS:
        lines += window.flag_load(name)
    lines.append(".control")
    for enable in (1, 0):
        lines.append(f"alter ven dc = {corner.vdd * enable}")
        for index, point in enumerate(SUPPLY_POINTS):
            lines += [f"alter vvctrl dc = {point}", "op", f"let supply_{enable}_{index} = -i(vsupply)",
                      f"print supply_{enable}_{index}"]
    lines.append(f"alter ven dc = {corner.vdd}")
    for index, point in enumerate(CAP_POINTS):
        lines += [f"alter vvctrl dc = {point}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let cap_{index} = abs(imag(i(vvctrl))) / (2 * pi * {AC_HZ:g})", f"print cap_{index}"]
    lines.append(".endc")
    return lines


def supply(corner, folder):
    """({'on': A, 'off': A}, worst capacitance in F, cpu seconds)."""
    expect = [f"supply_{enable}_{index}" for enable in (1, 0) for index in range(len(SUPPLY_POINTS))]
    expect += [f"cap_{index}" for index in range(len(CAP_POINTS))]
    deck = spice.deck(f"propel vwin supply at {corner.name}", corner, "\n".join(supply_deck(corner)),
                      blocks=["vwin"])
    _, values, cpu = spice.run(deck, folder, "supply", minutes=5, expect=expect)
    currents = {state: [values[f"supply_{enable}_{index}"] for index in range(len(SUPPLY_POINTS))]
                for state, enable in (("on", 1), ("off", 0))}
    capacitance = [values[f"cap_{index}"] for index in range(len(CAP_POINTS))]
    return currents, capacitance, cpu


def main():
    options = bench.arguments(__doc__, rate=False).parse_args()
    corner, _, seed, folder = bench.setup("vwin", options)
    note = functools.partial(bench.note, folder)

    points, cpu = window.measure_window(corner, folder, seed)
    note(f"cpu time, window ramp: {cpu:.1f} s")
    note(f"high rises at {points['high_rise']:.4f} V and falls at {points['high_fall']:.4f} V, low rises at "
         f"{points['low_rise']:.4f} V and falls at {points['low_fall']:.4f} V, on a ramp of "
         f"{corner.vdd / window.RAMP_TIME * 1e-6:.2f} V/us")
    low, high = points["low_rise"], points["high_rise"]
    bench.figure("window_low_v", low)
    bench.figure("window_high_v", high)
    bench.figure("hysteresis_high_mv", (points["high_rise"] - points["high_fall"]) * 1e3)
    bench.figure("hysteresis_low_mv", (points["low_fall"] - points["low_rise"]) * 1e3)

    blind = {}
    rest = {}
    for name, threshold, outward in (("low", low, -1), ("high", high, 1)):
        blind[name], rest[name], cpu = railed(corner, folder, name, threshold, outward)
        note(f"cpu time, {name} rest: {cpu:.1f} s")
        note(f"{name}: a loop {ERROR * 1e12:.0f} ps off T rests at {rest[name]:.4f} V, and one off by less than "
             f"{blind[name] * 1e12:.1f} ps rests short of the threshold")
    bench.figure("pump_low_v", rest["low"])
    bench.figure("pump_high_v", rest["high"])
    bench.figure("blind_error_ps", max(blind.values()) * 1e12)

    margins = {"window bottom": WINDOW[0] - low, "window top": high - WINDOW[1],
               "pump low limit": low - rest["low"], "pump high limit": rest["high"] - high}
    for name, margin in margins.items():
        note(f"margin to the {name}: {margin * 1e3:.1f} mV")
    bench.figure("margin_window_mv", min(margins["window bottom"], margins["window top"]) * 1e3)
    bench.figure("margin_pump_mv", min(margins["pump low limit"], margins["pump high limit"]) * 1e3)
    bench.figure("window_margin_mv", min(margins.values()) * 1e3)

    currents, capacitance, cpu = supply(corner, folder)
    note(f"cpu time, supply and capacitance: {cpu:.1f} s")
    for state in ("on", "off"):
        note(f"supply with en {state}: " + ", ".join(f"{current * 1e6:.4g} uA at {point} V"
                                                     for point, current in zip(SUPPLY_POINTS, currents[state])))
    note("capacitance on vctrl: " + ", ".join(f"{value * 1e15:.2f} fF at {point} V"
                                              for point, value in zip(CAP_POINTS, capacitance)))
    if min(currents["on"]) <= 0:
        raise measure.MeasureError("the supply current with en high is not positive")
    bench.figure("supply_ua", max(currents["on"]) * 1e6)
    bench.figure("off_na", max(abs(value) for value in currents["off"]) * 1e9)
    bench.figure("vctrl_cap_ff", max(capacitance) * 1e15)
    bench.report_cpu()


if __name__ == "__main__":
    bench.run("vwin", main, FIGURES)
