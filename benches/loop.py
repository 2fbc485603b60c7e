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
# its step is 100 ps, because at loop gains of 0.05 to 0.1 a cycle a 20 ps step moves D - T by only 1 to 2 ps,
# under the scatter of these runs
LOCKED_STEP = 100e-12
LOCKED_STEP_AT = 5
LOCKED_CYCLES = 12

# the rest of the 50 fF phase load beside the 29 fF wire in the top level, and the three lanes not placed
PHASE_LOAD = 27e-15

# a correction is read from the mean of its first cycles, and only above the scatter of the cycles before it
CORRECTION_CYCLES = 3
CORRECTION_FLOOR = 0.5e-12

# a straight trend is drawn through the last cycles before a step only, because a long window bends
TREND_CYCLES = 6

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
    """Bias, pump and vctrl at lock from the operating point, line and PFD enabled, then one phase step."""
    enable = LINE_ON
    first = math.ceil(enable)
    return Schedule("locked", enable, -1, (first, LOCKED_STEP_AT), [(LOCKED_STEP_AT, LOCKED_STEP)], LOCKED_CYCLES)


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


def connections(levels):
    """Nodes of the top level's ports: the logic's pins, the observed outputs and the supplies."""
    pins = ["ref", "stop", "line_en", "pfd_en", "fld_en", "fld_rst", "cp_en", "preset", "bias_en", *levels]
    outputs = ["clk8", *(f"q{bit}" for bit in range(9)), "ovf", "fl_fast", "fl_slow", "early", "late", "reflost",
               "lane0", *(f"p{k}" for k in range(12)), "vctrl"]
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
        lines.append(control("cp_en", [(0, 1)]))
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
    saved += [f"v({flag})" for flag in FLAGS]
    saved += [f"i(v{supply})" for supply in SUPPLIES]
    lines.append(".save " + " ".join(saved))
    lines.append(f".tran {period / STEPS_PER_CYCLE:.4g} {stop_time:.6g}")
    lines += [".control", "run", "rusage all", "wrdata loop.txt " + " ".join(saved), ".endc"]
    return "\n".join(lines), ["lin", "t12", "vctrl", "up", "dn", "vbn", "vbp"] + FLAGS + SUPPLIES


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


def window(index, first, last):
    inside = (index >= first) & (index < last)
    if inside.sum() != last - first:
        raise BenchError(f"cycles {first} to {last - 1} are not all in the run (found {int(inside.sum())})")
    return inside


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
    return {flag: int(np.max(data[flag][inside]) > corner.vdd / 2) for flag in FLAGS}


def model_runs(p, fref, band, trims, schedule, first, vctrl0, cycles):
    """The edge model from the transistor run's start, with and without its steps, from cycle `first` on."""
    from model import loop as model_loop

    steps = [(at - first, size) for at, size in schedule.steps]
    pump = max(math.floor(schedule.pump_on) - first, 0)
    stepped = model_loop.simulate(p, fref, band, trims, vctrl0, cycles - first, phase_steps=steps, cp_on_cycle=pump)
    steady = model_loop.simulate(p, fref, band, trims, vctrl0, cycles - first, cp_on_cycle=pump)
    return stepped, steady


def trend(error, index, begin, at, end, gain=None):
    """D - T that the run would have followed from cycle begin to end without the step at cycle at: the fitted
    baseline with the decay of its start at the given gain, or else a straight line through the cycles before
    the step."""
    inside = (index >= begin) & (index < end)
    cycle = index[inside].astype(float)
    before = cycle < at
    if before.sum() < 2:
        raise BenchError(f"cycles {begin} to {at - 1} hold fewer than two cycles before the step at cycle {at}")
    if gain is None:
        slope, intercept = np.polyfit(cycle[before], error[inside][before], 1)
        return intercept + slope * cycle
    ratio = 1 - gain
    basis = np.column_stack([np.ones_like(cycle), ratio ** (cycle - begin),
                             np.where(cycle >= at, ratio ** np.clip(cycle - at, 0, None), 0.0)])
    coefficients = np.linalg.lstsq(basis, error[inside], rcond=None)[0]
    return basis[:, :2] @ coefficients[:2]


def correction(deviation, after, base):
    """Mean departure from the trend over the first cycles after a step, and the least departure that counts:
    three times the scatter about the trend before the step, and twice the trend's own change a cycle there,
    because a trend still moving fast is a poor guess of where the run would have gone."""
    deviation = np.asarray(deviation, dtype=float)
    base = np.asarray(base, dtype=float)
    if after.all() or not after.any():
        raise BenchError("a correction needs cycles both before and after the step")
    scatter = float(np.sqrt(np.mean(deviation[~after] ** 2)))
    first = int(np.argmax(after))
    slope = abs(base[first] - base[first - 1]) if first > 0 else 0.0
    floor = max(CORRECTION_FLOOR, 3 * scatter, 2 * slope)
    return float(np.mean(deviation[after][:CORRECTION_CYCLES])), floor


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


def run(corner, fref, seed, folder, form, figures, missing):
    from model import calibrate as model_calibrate
    from model import fit as model_fit
    from model import loop as model_loop

    period = 1 / fref
    note = lambda text: bench.note(folder, text)  # noqa: E731

    # calibration by the model
    p = model_fit.fit(corner, folder / "fit", seed)
    band, trims, fails = model_calibrate.calibrate(p, fref)
    note(f"model fit: cpu {getattr(p, 'cpu_s', math.nan):.1f} s, vcal {p.vcal:.4f} V")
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

    # transistors
    data, used = simulate(corner, period, band, trims, schedule, vctrl0, folder, seed, "loop")
    times = ngspice_times(folder, "loop")
    split = f" (parse {times[0]:.0f} s, operating point {times[1]:.0f} s, transient {times[2]:.0f} s)" if times else ""
    note(f"{schedule.form} run on transistors: {schedule.cycles} reference cycles, cpu {used:.0f} s{split}")
    quiet_start(data, corner)
    index, lin, _, delay = cycles_of(data, corner, period, schedule)
    error = delay - period
    vctrl = np.interp(lin, data["time"], data["vctrl"])
    bias = {name: np.interp(lin, data["time"], data[name]) for name in ("vbn", "vbp")}
    hold = window(index, *schedule.hold)
    flags = lock_flags(data, corner, period, schedule)
    if form == "locked":
        note(f"started at the model's lock vctrl: D - T {error[0] * 1e12:+.2f} ps in cycle {index[0]} and "
             f"{error[index < schedule.steps[0][0]][-1] * 1e12:+.2f} ps before the step (transistors)")
    note("flags in the hold window: " + ", ".join(f"{name} {value}" for name, value in flags.items()))

    # the model on the same start and steps, its response taken against its own run without the steps
    first = int(index[0])
    stepped, steady = model_runs(p, fref, band, trims, schedule, first, vctrl0 if form == "locked" else p.vcal,
                                 int(index[-1]) + 1)
    modelled = stepped.error[index - first]
    response = (stepped.error - steady.error)[index - first]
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

    # static error of the whole run from the settled window before the first step
    held = error[hold]
    if form == "whole":
        try:
            static = measure.static_error(held, cycles=held.size, tolerance=measure.SETTLE_SPREAD)
            note(f"static error on transistors over cycles {schedule.hold[0]} to {schedule.hold[1] - 1}: "
                 f"{static * 1e12:+.2f} ps")
            figures["static_error_ps"] = abs(static) * 1e12
        except measure.MeasureError as problem:
            missing["static_error_ps"] = str(problem)

    # lock
    if form == "whole":
        held_lock = measure.lock(delay[index < schedule.hold[1]], period, hold=held.size)
        locked = int(held_lock.locked and not any(flags.values()))
        note(f"locked: from the whole run on transistors, D - T {'within' if held_lock.locked else 'outside'} "
             f"{measure.LOCK_TOLERANCE * 1e12:.0f} ps over the hold window, flags {'clear' if not any(flags.values()) else 'raised'}")
    else:
        settling = model_loop.simulate(p, fref, band, trims, p.vcal, MODEL_SETTLE_CYCLES, cp_on_cycle=CLK8)
        tail = measure.lock(settling.error + period, period, hold=measure.HOLD_CYCLES)
        false = settling.flags.get("fl_fast", 0) or settling.flags.get("fl_slow", 0)
        locked = int(tail.locked and not false and not any(flags.values()))
        note(f"locked: from the model's settling run from vcal ({MODEL_SETTLE_CYCLES} cycles, last D - T "
             f"{settling.error[-1] * 1e12:+.2f} ps, flags {settling.flags}) and the run started in lock on transistors "
             f"(no slip, flags {'clear' if not any(flags.values()) else 'raised'})")
    figures["locked"] = locked

    # phase steps, each fitted over the cycles since the previous event
    ends = [at for at, _ in schedule.steps[1:]] + [int(index[-1]) + 1]
    starts = [int(index[0]) if form == "locked" else schedule.hold[0]] + [at for at, _ in schedule.steps[:-1]]
    bandwidths, worst = [], None
    for (at, size), end, begin in zip(schedule.steps, ends, starts):
        inside = (index >= begin) & (index < end)
        after = (index >= at) & (index < end)
        try:
            fit = measure.step_fit(error[inside], int(np.count_nonzero(inside & (index < at))), size, fref)
            note(f"step of {size * 1e12:+.0f} ps at cycle {at} (transistors): fitted response {fit.amplitude * 1e12:+.2f} ps, "
                 f"gain {fit.gain:.3f}, bandwidth {fit.bandwidth / 1e6:.2f} MHz, baseline {fit.baseline * 1e12:+.2f} ps, "
                 f"rms {fit.rms * 1e12:.2f} ps over {fit.cycles} cycles")
            bandwidths.append(fit.bandwidth)
            if form == "locked" and begin == starts[0]:
                figures["static_error_ps"] = abs(fit.baseline) * 1e12
                note(f"static error on transistors: {fit.baseline * 1e12:+.2f} ps, the fitted baseline of the "
                     f"run started in lock")
        except measure.MeasureError as problem:
            fit = None
            missing["bandwidth_mhz"] = f"step at cycle {at}: {problem}"
            if form == "locked":
                missing["static_error_ps"] = f"no baseline, the step fit at cycle {at} was refused: {problem}"
            note(f"step of {size * 1e12:+.0f} ps at cycle {at} (transistors): no fit, {problem}")

        # the correction against the trend, fitted or straight, that the run followed before the step
        if fit is None:
            begin = max(begin, at - TREND_CYCLES)
            inside = (index >= begin) & (index < end)
        try:
            base = trend(error, index, begin, at, end, fit.gain if fit else None)
        except BenchError as problem:
            missing["model_error_pct"] = str(problem)
            continue
        deviation = error[inside] - base
        moved = deviation[index[inside] >= at]
        shown, floor = correction(deviation, index[inside] >= at, base)
        if abs(shown) < floor:
            note(f"step at cycle {at}: {shown * 1e12:+.2f} ps from the trend over {CORRECTION_CYCLES} cycles, under "
                 f"the {floor * 1e12:.2f} ps that the scatter and slope before the step allow, so the correction's sign "
                 "is not shown")
            reason = (f"the correction of the step at cycle {at} ({shown * 1e12:+.2f} ps) is under the "
                      f"{floor * 1e12:.2f} ps that the run's scatter and slope before it allow")
            missing["model_error_pct"] = f"{reason}, so the response is not separated from the run's own course"
            if form == "locked":
                figures.pop("locked", None)
                missing["locked"] = f"{reason}, so its sign is not shown"
            continue
        sign = "right" if np.sign(shown) == np.sign(size) else "wrong"
        note(f"step at cycle {at}: {shown * 1e12:+.2f} ps from the trend over {CORRECTION_CYCLES} cycles, a "
             f"correction of the {sign} sign")
        if sign == "wrong":
            locked = figures["locked"] = 0
        difference = float(np.max(np.abs(response[after] - moved)))
        note(f"step at cycle {at}: model against transistors at most {difference * 1e12:.2f} ps")
        worst = difference if worst is None else max(worst, difference)
    if worst is not None and "model_error_pct" not in missing:
        figures["model_error_pct"] = 100 * worst / max(abs(size) for _, size in schedule.steps)
    if bandwidths and "bandwidth_mhz" not in missing:
        figures["bandwidth_mhz"] = float(np.mean(bandwidths)) / 1e6

    # the model's own bandwidth from a long run with the same step, for reference
    if vlock is not None:
        try:
            long = model_loop.simulate(p, fref, band, trims, vlock, 60, phase_steps=[(20, STEP)])
            model_fit = measure.step_fit(long.error, 20, STEP, fref)
            note(f"model bandwidth from a {STEP * 1e12:+.0f} ps step: {model_fit.bandwidth / 1e6:.2f} MHz, gain "
                 f"{model_fit.gain:.3f} (model, for reference only)")
        except (measure.MeasureError, model_loop.LoopError) as problem:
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
