#!/usr/bin/env python3
"""The whole loop on transistors at one corner and rate, calibrated by the edge model."""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]
CONTROL_EDGE = 100e-12
REFERENCE_EDGE = 40e-12
STEP = 20e-12
CLK8 = 8
HOLD = measure.HOLD_CYCLES
STEPS_PER_CYCLE = 50

# device bypass skips the evaluation of devices whose terminals have not moved, which saves about 13 % here,
# and it moved lin and t12 by at most 4 ps in a short run against the default
# klu ran a short tt deck in 58 CPU-s against 141 s with the default solver, and moved D by at most 0.04 ps
OPTIONS = "method=trap bypass=1 klu"
FLAGS = ["fl_fast", "fl_slow", "early", "late", "reflost"]
MONITOR = ["vlow", "vhigh"]
FIGURES = ["locked", "static_error_ps", "bandwidth_mhz", "power_mw", "model_error_pct"]

# lock entry, as the logic makes it after calibration
LINE_ON = 1.25
PUMP_DELAY_CLK8 = 1

# whole run
SETTLE_LEAST = 6
SETTLE_MOST = 16
SETTLE_RESIDUE = 2e-12
STEP_CYCLES = 8

# short run started in lock
# the flags are cleared and the fit begins four cycles after cp_en, because a line just enabled moves by 60 to
# 100 ps while its bias rails take up the activity, and the FLD's samples of those cycles still set its flags
LOCKED_OPEN = 2
LOCKED_SETTLE = 4
LOCKED_CYCLES = 28

# the steps are twice the whole run's, because at 50 time steps a cycle the short runs scatter by 1 to 3 ps from
# one cycle to the next
LOCKED_STEP = 2 * STEP
LOCKED_STEPS = [(12, LOCKED_STEP), (20, -LOCKED_STEP)]

# the bandwidths of the fits with the pole fitted and with it held must agree this closely
BANDWIDTH_AGREEMENT = 0.2

# the pump's correction is shown when the slope of vctrl's change on the PFD's error stands this many standard
# errors clear of zero
PUMP_SIGNIFICANCE = 3

# the rest of the 50 fF phase load beside the 29 fF wire in the top level, and the three lanes not placed
PHASE_LOAD = 27e-15

# a correction is read from the mean of its first cycles, and only above the fit's residual
CORRECTION_CYCLES = 3
CORRECTION_FLOOR = 0.5e-12

# settling run of the edge model
MODEL_SETTLE_CYCLES = 600

FULL_RUN = {("tt", 500e6)}


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Schedule:
    """Event times of one transistor run, in reference cycles from the first reference edge."""
    form: str
    enable: float
    pump_on: float
    hold: tuple
    steps: list
    cycles: int

    def seconds(self, cycle, period):
        return self.start(period) + cycle * period

    @staticmethod
    def start(period):
        return period / 2


def whole_schedule(settle=SETTLE_LEAST):
    """Lock entry from preset as the logic makes it, settle, hold, then a phase step each way."""
    enable = LINE_ON
    pump_on = enable + PUMP_DELAY_CLK8 * CLK8
    first = math.ceil(pump_on)
    hold = (first + settle, first + settle + HOLD)
    up = hold[1]
    down = up + STEP_CYCLES
    return Schedule("whole", enable, pump_on, hold, [(up, STEP), (down, -STEP)], down + STEP_CYCLES + 1)


def locked_schedule():
    """Bias and vctrl at lock from the operating point, line and PFD enabled with the pump off, the pump on a few
    cycles later, then a phase step each way."""
    enable = LINE_ON
    pump_on = enable + LOCKED_OPEN
    first = math.ceil(pump_on) + LOCKED_SETTLE
    return Schedule("locked", enable, pump_on, (first, LOCKED_STEPS[0][0]), list(LOCKED_STEPS), LOCKED_CYCLES)


def reference(schedule, period):
    """The reference as a PWL with its rising edges at T/2 + nT, shifted by the phase steps from their cycle on."""
    points = []
    for cycle in range(schedule.cycles + 2):
        shift = sum(size for at, size in schedule.steps if cycle >= at)
        rise = schedule.seconds(cycle, period) + shift - REFERENCE_EDGE / 2
        fall = rise + period / 2
        points += [(rise, 0), (rise + REFERENCE_EDGE, 1), (fall, 1), (fall + REFERENCE_EDGE, 0)]
    text = " ".join(f"{t:.6e} {'{vdd}' if level else 0}" for t, level in [(0, 0)] + points)
    return f"vref ref_src 0 pwl({text})\nrref ref_src ref 100"


def control(name, changes):
    """A logic output through 100 ohm: a list of (time, level), starting at its level at time zero."""
    level = changes[0][1]
    value = "{vdd}" if level else "0"
    if len(changes) == 1:
        return f"v{name} {name}_src 0 {value}\nr{name} {name}_src {name} 100"
    points = [f"0 {value}"]
    for moment, new in changes[1:]:
        points.append(f"{moment:.6e} {value}")
        value = "{vdd}" if new else "0"
        points.append(f"{moment + CONTROL_EDGE:.6e} {value}")
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} 100"


def flags():
    """The flags that the top level has: the FLD's, the guard's and the window monitor's where it is placed."""
    ports = kit.ports("propel")
    return FLAGS + [name for name in MONITOR if name in ports]


def connections(levels):
    """Nodes of the top level's ports: the logic's pins, the observed outputs and the supplies."""
    pins = ["ref", "stop", "line_en", "pfd_en", "fld_en", "fld_rst", "cp_en", "preset", "bias_en", *levels]
    outputs = ["clk8", *(f"q{bit}" for bit in range(9)), "ovf", *flags(), "lane0", *(f"p{k}" for k in range(12)),
               "vctrl"]
    nodes = {name: name for name in pins + outputs + SUPPLIES}
    nodes["vss"] = "0"
    return nodes


def testbench(corner, period, band, trims, schedule, vctrl0):
    """Deck body of one transistor run, and the names of the vectors it writes."""
    at = lambda cycle: schedule.seconds(cycle, period)  # noqa: E731
    lines = [f".param vdd={corner.vdd}"]
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {{vdd}}")
    lines.append(reference(schedule, period))

    # fixed codes
    levels = {"cnt_en": 0, "cnt_rst": 1, "lane_en": 1, "obuf_en": 1,
              "ring0": 0, "ring1": 0, "ring2": 0, "ring3": 0,
              "band0": band & 1, "band1": band >> 1 & 1,
              "sele0": 0, "sele1": 0, "sele2": 0, "selo0": 0, "selo1": 0, "selo2": 0}
    for section, code in enumerate(trims):
        for bit in range(4):
            levels[f"s{section}trim{bit}"] = code >> bit & 1
    for bit in range(8):
        levels[f"w{bit}"] = 1 if bit < 4 else 0
    for name, level in levels.items():
        lines.append(control(name, [(0, level)]))

    # stop clears refbuf's line flop and div8 for the first half cycle, as after calibration
    lines.append(control("stop", [(0, 1), (period / 4, 0)]))

    # lock entry, from bias settled and vctrl preset to vcal as calibration leaves them
    enable = at(schedule.enable)
    if schedule.form == "whole":
        lines.append(control("bias_en", [(0, 1)]))
        lines.append(control("preset", [(0, 1), (enable, 0)]))
        lines.append(control("cp_en", [(0, 0), (at(schedule.pump_on), 1)]))
    else:
        lines.append(control("bias_en", [(0, 1)]))
        lines.append(control("preset", [(0, 0)]))
        lines.append(control("cp_en", [(0, 0), (at(schedule.pump_on), 1)]))
    for name in ("line_en", "pfd_en", "fld_en"):
        lines.append(control(name, [(0, 0), (enable, 1)]))

    # the flags are cleared at the start of the hold window, as the logic reads and clears them
    clear = at(schedule.hold[0]) - period / 4
    lines.append(control("fld_rst", [(0, 0), (clear, 1), (clear + period / 4, 0)]))

    lines.append(kit.instance("xip", "propel", connections(levels)))
    for k in range(12):
        lines.append(f"cp{k} p{k} 0 {PHASE_LOAD:g}")
    lines.append("clane lane0 0 50f")

    stop_time = at(schedule.cycles)
    if vctrl0 is not None:
        lines.append(f".ic v(vctrl)={vctrl0:.4f}")

    # the reference stands still in the operating point, so the PFD's missing-edge guard would start tripped
    # with bias_en high; its timers and flop start clear, as after bias_en rises with the reference running.
    # Raising bias_en after the first reference edges would need no .ic, but the bias then takes up to 60 ns
    # (30 cycles) to settle.
    lines.append(".ic v(reflost)=0 v(xip.xpfd.lowtimer)=0 v(xip.xpfd.hightimer)=0")

    # quiet line for the operating point, which at ff otherwise ends its gmin stepping with every line node and
    # linebias's enable near mid-supply
    quiet = ["v(xip.xrefbuf.lineon)=0", "v(xip.lout)=0", "v(xip.lin)={vdd}"]
    quiet += [f"v(xip.t{k})={'0' if k % 2 else '{vdd}'}" for k in range(1, 14)]
    lines.append(".nodeset " + " ".join(quiet))
    lines.append(f".options {OPTIONS}")
    saved = ["v(xip.lin)", "v(xip.t12)", "v(vctrl)", "v(xip.up)", "v(xip.dn)", "v(xip.vbn)", "v(xip.vbp)"]
    saved += [f"v({flag})" for flag in flags()]
    saved += [f"i(v{supply})" for supply in SUPPLIES]
    lines.append(".save " + " ".join(saved))
    lines.append(f".tran {period / STEPS_PER_CYCLE:.4g} {stop_time:.6g}")
    lines += [".control", "run", "rusage all", "wrdata loop.txt " + " ".join(saved), ".endc"]
    return "\n".join(lines), ["lin", "t12", "vctrl", "up", "dn", "vbn", "vbp"] + flags() + SUPPLIES


def simulate(corner, period, band, trims, schedule, vctrl0, folder, seed, name):
    body, names = testbench(corner, period, band, trims, schedule, vctrl0)
    title = f"propel loop at {corner.name} {1e-6 / period:g} MHz, {schedule.form} run"
    deck = spice.deck(title, corner, body, assemblies=True, seed=seed)
    (folder / "loop.txt").unlink(missing_ok=True)
    _, _, cpu = spice.run(deck, folder, name, minutes=30)
    return spice.wrdata(folder / "loop.txt", names, stop=schedule.seconds(schedule.cycles, period)), cpu


def cycles_of(data, corner, period, schedule):
    """Per reference cycle after the line's start: index, lin and t12 edge times, D."""
    half = corner.vdd / 2
    time = data["time"]
    enable = schedule.seconds(schedule.enable, period)
    lin = measure.crossings(time, data["lin"], half, "rise")
    t12 = measure.crossings(time, data["t12"], half, "rise")

    # edges left over from the operating point are not part of the run
    lin = lin[lin > enable]
    if lin.size < 4:
        raise BenchError(f"lin has only {lin.size} rising edges after line_en, so the line did not start")
    t12 = t12[t12 > lin[0]]
    delay = measure.line_delays(lin, t12, period)
    lin = lin[:delay.size]

    # lin rises on the reference's falling edge, so cycle n's edge comes within half a period of T/2 + nT
    position = (lin - schedule.start(period)) / period - 0.5
    index = np.floor(position).astype(int)
    if np.any(position - index > 0.5) or np.any(np.diff(index) != 1):
        raise BenchError("the lin edges do not follow the reference one a cycle, so a cycle slipped or a pulse was lost")
    return index, lin, lin + delay, delay


def pulse_widths(data, corner, lin, period):
    """Time (s) that up and dn are high in the period centred on each lin edge, as the pump sees them."""
    time = data["time"]
    widths = {}
    for name in ("up", "dn"):
        high = (data[name] > corner.vdd / 2).astype(float)
        total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (high[1:] + high[:-1]) / 2)])
        widths[name] = np.interp(lin + period / 2, time, total) - np.interp(lin - period / 2, time, total)
    return widths


def average_power(data, corner, start, end):
    time = data["time"]
    keep = (time >= start) & (time <= end)
    if keep.sum() < 10:
        raise BenchError("the hold window holds too few time points for the supply currents")
    power = {}
    for supply in SUPPLIES:
        charge = np.trapezoid(data[supply][keep], time[keep])
        power[supply] = -charge / (time[keep][-1] - time[keep][0]) * corner.vdd
    return power


def plot(cycles, error, schedule, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(cycles, np.asarray(error) * 1e12, marker=".", linewidth=0.8)
    axes.axvspan(*schedule.hold, color="grey", alpha=0.2, linewidth=0)
    for at, _ in schedule.steps:
        axes.axvline(at, color="grey", linewidth=0.5)
    axes.axvline(schedule.pump_on, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("D - T (ps)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def settle_cycles(p, fref, band, trims, schedule):
    """Cycles from cp_en until the model's D - T stays within a few ps, within the run's limits."""
    from model import loop as model_loop

    first = math.ceil(schedule.enable)
    pump = math.floor(schedule.pump_on) - first
    run = model_loop.simulate(p, fref, band, trims, p.vcal, pump + SETTLE_MOST + 4, cp_on_cycle=pump)
    outside = np.nonzero(~(np.abs(run.error[pump:]) <= SETTLE_RESIDUE))[0]
    needed = int(outside[-1]) + 1 if outside.size else 0
    return min(max(needed, SETTLE_LEAST), SETTLE_MOST)


def lock_flags(data, corner, period, schedule):
    """FLD and guard flags raised inside the hold window, after the clear at its start."""
    time = data["time"]
    start, end = (schedule.seconds(cycle, period) for cycle in schedule.hold)
    inside = (time >= start) & (time <= end)
    return {flag: int(np.max(data[flag][inside]) > corner.vdd / 2) for flag in FLAGS + MONITOR if flag in data}


def model_runs(p, fref, band, trims, schedule, first, vctrl0, cycles):
    """The edge model from the transistor run's start, with and without its steps, from cycle `first` on."""
    from model import loop as model_loop

    steps = [(at - first, size) for at, size in schedule.steps]
    pump = max(math.floor(schedule.pump_on) - first, 0)
    stepped = model_loop.simulate(p, fref, band, trims, vctrl0, cycles - first, phase_steps=steps, cp_on_cycle=pump)
    steady = model_loop.simulate(p, fref, band, trims, vctrl0, cycles - first, cp_on_cycle=pump)
    return stepped, steady


def quiet_start(data, corner):
    """Refuse a run whose operating point left the line's input near mid-supply."""
    level = data["lin"][0]
    if abs(level - corner.vdd / 2) < 0.3 * corner.vdd:
        raise BenchError(f"lin starts at {level:.3f} V, so the operating point did not leave the line quiet")


def ngspice_times(folder, name):
    """Parse, operating point and transient seconds from an ngspice log's rusage."""
    text = (folder / f"{name}.log").read_text()
    found = {}
    for key, label in (("elapsed", "Total elapsed time"), ("analysis", "Total analysis time"),
                       ("transient", "Transient analysis time")):
        hits = re.findall(rf"{label}(?: \(seconds\))? = ([0-9.eE+-]+)", text)
        if hits:
            found[key] = float(hits[-1])
    if len(found) < 3:
        return None
    return found["elapsed"] - found["analysis"], found["analysis"] - found["transient"], found["transient"]


def response(p, fref, error, index, schedule, note):
    """The DLL fitted to the closed-loop cycles and their phase steps, once with the pole fitted and once held at
    the bias pole of the fit's ac run. Where both pass, their bandwidths must agree, and the fitted pole is kept.
    Returns the fit and the first cycle of its window, or None and the reasons."""
    from model import loop as model_loop

    begin = schedule.hold[0]
    inside = index >= begin
    window_error = error[inside]
    if np.any(np.diff(index[inside]) != 1) or index[inside][0] != begin:
        raise BenchError(f"the closed-loop cycles from cycle {begin} on are not all in the run")
    steps = [(at - begin, size) for at, size in schedule.steps]
    passed, reasons = [], []
    for pole, origin in ((None, "fitted"), (p.bias_pole, "held at the ac run's bias pole")):
        try:
            found = model_loop.fit_response(window_error, steps, fref, pole)
        except model_loop.ResponseError as problem:
            note(f"DLL with one pole, pole {origin}: refused, {problem}")
            reasons.append(f"pole {origin}: {problem}")
            continue
        note(f"DLL with one pole in the control path, pole {origin}, fitted over cycles {begin} to {index[-1]} "
             f"(transistors): gain {found.gain:.3f} a cycle (standard error {found.spread:.3f}), pole "
             f"{found.pole_hz / 1e6:.1f} MHz, baseline {found.baseline * 1e12:+.2f} ps, rms {found.rms * 1e12:.2f} ps, "
             f"-3 dB bandwidth {found.bandwidth / 1e6:.2f} MHz (g Fref / 2 pi = {found.gain * fref / 2e6 / math.pi:.2f} MHz)")
        passed.append(found)
    if len(passed) == 2:
        low, high = sorted(found.bandwidth for found in passed)
        if high > (1 + BANDWIDTH_AGREEMENT) * low:
            return None, begin, (f"the fits with the pole fitted and held give {passed[0].bandwidth / 1e6:.2f} and "
                                 f"{passed[1].bandwidth / 1e6:.2f} MHz, more than {100 * BANDWIDTH_AGREEMENT:g} % "
                                 "apart, so the run does not pin the loop")
    if passed:
        return passed[0], begin, None
    return None, begin, "; ".join(reasons)


def static_error(error, index, schedule, found, begin):
    """D - T over the run's last HOLD cycles, or all of them from 16 up, refused unless they pass the settling
    test. Where the steps' response was fitted it is taken out, else the window ends before the first step.
    Returns the static error and the window's first and last cycle."""
    if found is not None:
        inside = index >= begin
        values, cycles = error[inside] - found.response, index[inside]
    else:
        inside = index < schedule.steps[0][0]
        values, cycles = error[inside], index[inside]
    if values.size < measure.SETTLE_CYCLES:
        raise BenchError(f"{values.size} cycles " + ("from the fit's start" if found is not None else
                         "before the first step, the steps' response not being fitted,")
                         + f" are fewer than the {measure.SETTLE_CYCLES} that the settling test takes")
    window = min(values.size, HOLD)
    value = measure.static_error(values, cycles=window, tolerance=measure.SETTLE_SPREAD)
    return value, (int(cycles[-window]), int(cycles[-1]))


def step_corrections(error, index, begin, found, schedule):
    """For each step, the mean departure of the transistors from the fitted course and the other steps' response
    over its first cycles, and the least departure that counts (three rms residuals)."""
    own = error[index >= begin] - found.course
    result = []
    for number, (at, size) in enumerate(schedule.steps):
        others = own.copy()
        for other in range(len(schedule.steps)):
            if other != number:
                others -= step_part(found, schedule, begin, other, index[-1] + 1)
        after = slice(at - begin, at - begin + CORRECTION_CYCLES)
        result.append((at, size, float(np.mean(others[after])), max(CORRECTION_FLOOR, 3 * found.rms)))
    return result


def step_part(found, schedule, begin, number, end):
    """The fitted response to one of the steps alone, over the window from begin to end."""
    from model import loop as model_loop

    at, size = schedule.steps[number]
    return model_loop.dll_response(found.gain, found.ratio, end - begin, [(at - begin, size)])


def pump_correction(index, error, before, steps, first):
    """Slope (V/s) of vctrl's change across each cycle on the error the PFD sees in it, and its standard error.

    before: vctrl just ahead of each cycle's lin edge. The PFD compares the previous edge's t12 with this lin
    edge, so it sees e(n - 1) - s(n), s(n) being the reference phase step made in cycle n. A loop that corrects
    the right way raises vctrl, and so shortens the line, for a positive error. Cycles from first on are used.
    """
    index = np.asarray(index)
    error = np.asarray(error, dtype=float)
    before = np.asarray(before, dtype=float)
    if not (index.shape == error.shape == before.shape) or np.any(np.diff(index) != 1):
        raise BenchError("the pump's correction needs one error and one vctrl for every cycle, in order")
    moves = np.zeros(index.size)
    for at, size in steps:
        moves[index == at] += size
    seen = (error[:-1] - moves[1:])
    change = np.diff(before)
    keep = index[1:-1] >= first
    seen, change = seen[:-1][keep], change[1:][keep]
    if seen.size < 4 or np.ptp(seen) <= 0:
        raise BenchError(f"{seen.size} cycles with the pump on are too few, or too alike, to show its correction")
    basis = np.column_stack([seen, np.ones_like(seen)])
    coefficients, *_ = np.linalg.lstsq(basis, change, rcond=None)
    residual = change - basis @ coefficients
    covariance = residual @ residual / max(seen.size - 2, 1) * np.linalg.inv(basis.T @ basis)
    return float(coefficients[0]), float(math.sqrt(covariance[0, 0]))


def run(corner, fref, seed, folder, form, figures, missing):
    from model import calibrate as model_calibrate
    from model import fit as model_fit
    from model import loop as model_loop

    period = 1 / fref
    note = lambda text: bench.note(folder, text)  # noqa: E731

    # calibration by the model
    p = model_fit.fit(corner, folder / "fit", seed, fref_hz=fref)
    band, trims, fails = model_calibrate.calibrate(p, fref)
    note(f"model fit for the loop: cpu {getattr(p, 'cpu_s', math.nan):.1f} s, vcal {p.vcal:.4f} V, bias pole "
         f"{p.bias_pole / 1e6:.1f} MHz")
    note(f"calibration on the model's ring counts: band {band}, trims {trims}, sect_fail {fails}")
    note(f"model: D - T at vcal {(p.line_delay(band, trims, p.vcal) - period) * 1e12:+.1f} ps")
    vlock = None
    try:
        vlock = model_loop.lock_vctrl(p, fref, band, trims)
        note(f"model: vctrl at lock {vlock:.4f} V, gain a cycle {model_loop.loop_gain(p, fref, band, trims, vlock):.3f}")
    except model_loop.LoopError as problem:
        # the whole run starts from preset, so it still shows what the transistors do
        if form == "locked":
            raise
        note(f"model: no lock in the kept band ({problem}); the transistor run goes on from preset")

    if form == "whole":
        schedule = whole_schedule(settle_cycles(p, fref, band, trims, whole_schedule()))
        note(f"lock entry: bias_en high and vctrl preset to vcal from the operating point, line_en, pfd_en and "
             f"fld_en at cycle {schedule.enable:g} as preset falls, cp_en at {schedule.pump_on:g}, hold window from "
             f"cycle {schedule.hold[0]}")
        vctrl0 = None
    else:
        schedule = locked_schedule()
        vctrl0 = vlock
        note(f"run started in lock: vctrl {vlock:.4f} V from the operating point, line_en, pfd_en and fld_en at cycle "
             f"{schedule.enable:g} with the pump off, cp_en at {schedule.pump_on:g}, steps "
             + ", ".join(f"{size * 1e12:+.0f} ps at cycle {at}" for at, size in schedule.steps))

    # transistors
    data, used = simulate(corner, period, band, trims, schedule, vctrl0, folder, seed, "loop")
    times = ngspice_times(folder, "loop")
    split = f" (parse {times[0]:.0f} s, operating point {times[1]:.0f} s, transient {times[2]:.0f} s)" if times else ""
    note(f"{schedule.form} run on transistors: {schedule.cycles} reference cycles, cpu {used:.0f} s{split}")
    quiet_start(data, corner)
    index, lin, _, delay = cycles_of(data, corner, period, schedule)
    error = delay - period
    vctrl = np.interp(lin, data["time"], data["vctrl"])
    ahead = np.interp(lin - period / 4, data["time"], data["vctrl"])
    bias = {name: np.interp(lin, data["time"], data[name]) for name in ("vbn", "vbp")}
    flags = lock_flags(data, corner, period, schedule)
    note("flags in the hold window: " + ", ".join(f"{name} {value}" for name, value in flags.items()))

    # the model on the same start and steps, its response taken against its own run without the steps
    first = int(index[0])
    stepped, steady = model_runs(p, fref, band, trims, schedule, first, vctrl0 if form == "locked" else p.vcal,
                                 int(index[-1]) + 1)
    modelled = stepped.error[index - first]
    model_response = (stepped.error - steady.error)[index - first]
    widths = pulse_widths(data, corner, lin, period)
    for cycle, value, level, vbn, vbp, up, down, model_value in zip(index, error, vctrl, bias["vbn"], bias["vbp"],
                                                                    widths["up"], widths["dn"], modelled):
        note(f"cycle {cycle}: D - T {value * 1e12:+.2f} ps, vctrl {level:.4f} V, vbn {vbn:.4f} V, vbp {vbp:.4f} V, "
             f"up {up * 1e12:.0f} ps, dn {down * 1e12:.0f} ps (transistors), D - T {model_value * 1e12:+.2f} ps (model)")
    if form == "whole":
        path = folder / f"lock_{corner.name}_{fref / 1e6:g}.png"
        try:
            plot(index, error, schedule, path)
            note(f"lock transient plot: {path}")
        except ImportError as problem:
            note(f"no lock transient plot: {problem}")
    else:
        opened = error[index < math.ceil(schedule.pump_on)]
        note(f"pump off: D - T {opened[0] * 1e12:+.2f} ps in the first cycle and {opened[-1] * 1e12:+.2f} ps in the "
             f"last, at the model's lock vctrl (transistors)")

    # loop gain, pole and bandwidth from the closed-loop cycles
    found, begin, refused = response(p, fref, error, index, schedule, note)
    if found is not None:
        figures["bandwidth_mhz"] = found.bandwidth / 1e6
    else:
        missing["bandwidth_mhz"] = f"no fit of the DLL passed its tests ({refused})"

    # static error from a settled window
    try:
        static, (start, end) = static_error(error, index, schedule, found, begin)
        less = ", less the fitted response to the steps" if found is not None else ""
        note(f"static error on transistors over cycles {start} to {end}{less}: {static * 1e12:+.2f} ps")
        figures["static_error_ps"] = abs(static) * 1e12
    except (BenchError, measure.MeasureError) as problem:
        missing["static_error_ps"] = str(problem)
        note(f"no static error: {problem}")

    # correction by the pump: vctrl against the error the PFD saw
    signs = []
    try:
        slope, spread = pump_correction(index, error, ahead, schedule.steps, math.ceil(schedule.pump_on) + 1)
        shown = abs(slope) >= PUMP_SIGNIFICANCE * spread
        note(f"pump correction: vctrl moves {slope * 1e-12 * 1e3:+.3f} mV a cycle for each ps of error the PFD sees "
             f"(standard error {spread * 1e-12 * 1e3:.3f}), "
             + (f"a correction of the {'right' if slope > 0 else 'wrong'} sign" if shown else "not shown"))
        signs.append(bool(slope > 0) if shown else None)
    except BenchError as problem:
        note(f"no pump correction: {problem}")
        signs.append(None)

    # correction of each step against the run's own course
    if found is not None:
        for at, size, shown, floor in step_corrections(error, index, begin, found, schedule):
            if abs(shown) < floor:
                note(f"step at cycle {at}: {shown * 1e12:+.2f} ps from the fitted course over {CORRECTION_CYCLES} "
                     f"cycles, under the {floor * 1e12:.2f} ps that the fit's residual allows")
                continue
            right = np.sign(shown) == np.sign(size)
            note(f"step of {size * 1e12:+.0f} ps at cycle {at}: {shown * 1e12:+.2f} ps from the fitted course over "
                 f"{CORRECTION_CYCLES} cycles, a correction of the {'right' if right else 'wrong'} sign (transistors)")
            signs.append(bool(right))
        transistor_response = error[index >= begin] - found.course
        after = index[index >= begin] >= schedule.steps[0][0]
        difference = float(np.max(np.abs(model_response[index >= begin][after] - transistor_response[after])))
        largest = max(abs(size) for _, size in schedule.steps)
        note(f"model against transistors over the steps' response: at most {difference * 1e12:.2f} ps")
        figures["model_error_pct"] = 100 * difference / largest
    else:
        missing["model_error_pct"] = "the transistors' response to the steps was not fitted, so it cannot be compared"

    # lock
    if form == "whole":
        held_lock = measure.lock(delay[index < schedule.hold[1]], period, hold=schedule.hold[1] - schedule.hold[0])
        locked = int(held_lock.locked and not any(flags.values()) and False not in signs)
        note(f"locked: from the whole run on transistors, D - T {'within' if held_lock.locked else 'outside'} "
             f"{measure.LOCK_TOLERANCE * 1e12:.0f} ps over the hold window, flags "
             f"{'clear' if not any(flags.values()) else 'raised'}")
        figures["locked"] = locked
    else:
        settling = model_loop.simulate(p, fref, band, trims, p.vcal, MODEL_SETTLE_CYCLES, cp_on_cycle=CLK8)
        tail = measure.lock(settling.error + period, period, hold=measure.HOLD_CYCLES)
        false = settling.flags.get("fl_fast", 0) or settling.flags.get("fl_slow", 0)
        closed = delay[index >= math.ceil(schedule.pump_on)]
        count = bool(np.all((closed > 12 * period / 13) & (closed < 12 * period / 11)))
        note(f"settling run on the model from vcal: {MODEL_SETTLE_CYCLES} cycles, last D - T "
             f"{settling.error[-1] * 1e12:+.2f} ps, {'locked' if tail.locked else 'not locked'}, FLD flags "
             f"{settling.flags}")
        note(f"run started in lock on transistors: D {'inside' if count else 'outside'} the FLD's lock window "
             f"(12T/13 to 12T/11) on every cycle with the pump on, flags "
             f"{'clear' if not any(flags.values()) else 'raised'}, corrections {signs}")
        if None in signs[:1]:
            missing["locked"] = "the pump's correction was not shown above the run's scatter"
        else:
            figures["locked"] = int(tail.locked and not false and count and not any(flags.values())
                                    and False not in signs)

    # the model's own bandwidth from a long run with the same step, for reference
    if vlock is not None:
        try:
            long = model_loop.simulate(p, fref, band, trims, vlock, 80, phase_steps=[(20, STEP)])
            modelled_fit = model_loop.fit_response(long.error[10:], [(10, STEP)], fref, p.bias_pole)
            note(f"model bandwidth from a {STEP * 1e12:+.0f} ps step: {modelled_fit.bandwidth / 1e6:.2f} MHz, gain "
                 f"{modelled_fit.gain:.3f} (model, for reference only)")
        except (model_loop.ResponseError, model_loop.LoopError) as problem:
            note(f"no model bandwidth: {problem}")

    # power over the hold window
    start, end = (schedule.seconds(cycle, period) for cycle in schedule.hold)
    power = average_power(data, corner, start, end)
    for supply, value in power.items():
        note(f"power of {supply}: {value * 1e3:.3f} mW over the hold window ({schedule.form} run, transistors)")
    figures["power_mw"] = sum(power.values()) * 1e3


def main():
    parser = bench.arguments("Whole loop on transistors at one corner and rate, calibrated by the edge model.")
    parser.add_argument("--form", choices=["whole", "locked"],
                        help="transistor run: the whole start (default at tt and 500 MHz) or a short run started in lock")
    options = parser.parse_args()

    def body():
        try:
            corner, fref, seed, folder = bench.setup("loop", options)
        except kit.KitError as error:
            raise SystemExit(f"loop: {error}") from None
        form = options.form or ("whole" if (corner.name, fref) in FULL_RUN else "locked")
        bench.note(folder, f"loop at {corner.name}, {fref / 1e6:g} MHz: {form} run on transistors")

        from model import calibrate as model_calibrate
        from model import fit as model_fit
        from model import loop as model_loop
        from model import params as model_params
        failures = (BenchError, measure.MeasureError, spice.SimulationError, kit.KitError, model_fit.FitError,
                    model_calibrate.CalibrationError, model_loop.LoopError, model_params.ParameterError)
        figures, missing = {}, {}
        try:
            run(corner, fref, seed, folder, form, figures, missing)
        except failures as error:
            missing["run"] = str(error)

        # the figures measured are printed even when others are missing, so the log shows how far the run came
        for name in FIGURES:
            if name in figures:
                bench.figure(name, figures[name])
        bench.report_cpu(folder)
        if missing:
            reasons = [f"stopped: {reason}" if name == "run" else f"no {name}: {reason}" for name, reason in missing.items()]
            message = "loop: " + "; ".join(reasons)
            if "run" in missing:
                raise SystemExit(message)

            # a figure that could not be measured stays unprinted, so signoff reads its row as given no value,
            # while the figures that were measured are still judged
            bench.note(folder, message)

    bench.run("loop", body, figures=["cpu_s"])


if __name__ == "__main__":
    main()
