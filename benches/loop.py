#!/usr/bin/env python3
"""The whole loop on transistors at one corner and rate, calibrated by the edge model."""

import dataclasses
import math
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
OPTIONS = "method=trap bypass=1"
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
LOCKED_BASELINE = 4
LOCKED_STEP_CYCLES = 8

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
    first = math.ceil(enable) + 1
    up = first + LOCKED_BASELINE
    return Schedule("locked", enable, -1, (first, up), [(up, STEP)], up + LOCKED_STEP_CYCLES + 1)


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
        lines.append(f"cp{k} p{k} 0 50f")
    lines.append("clane lane0 0 50f")

    stop_time = at(schedule.cycles)
    if vctrl0 is not None:
        lines.append(f".ic v(vctrl)={vctrl0:.4f}")

    # the reference stands still in the operating point, so the PFD's missing-edge guard would start tripped
    # with bias_en high; its timers and flop start clear, as after bias_en rises with the reference running
    lines.append(".ic v(reflost)=0 v(xip.xpfd.lowtimer)=0 v(xip.xpfd.hightimer)=0")
    lines.append(f".options {OPTIONS}")
    saved = ["v(xip.lin)", "v(xip.t12)", "v(vctrl)", "v(xip.up)", "v(xip.dn)"] + [f"v({flag})" for flag in FLAGS]
    saved += [f"i(v{supply})" for supply in SUPPLIES]
    lines.append(".save " + " ".join(saved))
    lines.append(f".tran {period / STEPS_PER_CYCLE:.4g} {stop_time:.6g}")
    lines += [".control", "run", "rusage all", "wrdata loop.txt " + " ".join(saved), ".endc"]
    return "\n".join(lines), ["lin", "t12", "vctrl", "up", "dn"] + FLAGS + SUPPLIES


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


def baseline(error, index, at, cycles):
    """Settled mean of D - T over the cycles before a step; refused if that window has not settled."""
    before = error[index < at]
    return measure.static_error(before, cycles=min(cycles, before.size))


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
    note(f"{schedule.form} run on transistors: {schedule.cycles} reference cycles, cpu {used:.0f} s")
    index, lin, _, delay = cycles_of(data, corner, period, schedule)
    error = delay - period
    vctrl = np.interp(lin, data["time"], data["vctrl"])
    hold = window(index, *schedule.hold)
    flags = lock_flags(data, corner, period, schedule)
    note("flags in the hold window: " + ", ".join(f"{name} {value}" for name, value in flags.items()))

    # the model on the same start and steps, its response taken against its own run without the steps
    first = int(index[0])
    stepped, steady = model_runs(p, fref, band, trims, schedule, first, vctrl0 if form == "locked" else p.vcal,
                                 int(index[-1]) + 1)
    modelled = stepped.error[index - first]
    response = (stepped.error - steady.error)[index - first]
    widths = pulse_widths(data, corner, lin, period)
    for cycle, value, level, up, down, model_value in zip(index, error, vctrl, widths["up"], widths["dn"], modelled):
        note(f"cycle {cycle}: D - T {value * 1e12:+.2f} ps, vctrl {level:.4f} V, up {up * 1e12:.0f} ps, "
             f"dn {down * 1e12:.0f} ps (transistors), D - T {model_value * 1e12:+.2f} ps (model)")
    if form == "whole":
        path = folder / f"lock_{corner.name}_{fref / 1e6:g}.png"
        try:
            plot(index, error, schedule, path)
            note(f"lock transient plot: {path}")
        except ImportError as problem:
            note(f"no lock transient plot: {problem}")

    # static error from the settled window before the first step
    held = error[hold]
    try:
        static = measure.static_error(held, cycles=held.size)
        note(f"static error on transistors over cycles {schedule.hold[0]} to {schedule.hold[1] - 1}: {static * 1e12:+.2f} ps")
        figures["static_error_ps"] = abs(static) * 1e12
    except measure.MeasureError as error_text:
        missing["static_error_ps"] = str(error_text)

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

    # phase steps
    ends = [at for at, _ in schedule.steps[1:]] + [int(index[-1]) + 1]
    starts = [schedule.hold[0]] + [at for at, _ in schedule.steps[:-1]]
    bandwidths, worst = [], None
    for (at, size), end, begin in zip(schedule.steps, ends, starts):
        inside = (index >= at) & (index < end)

        # a later step's baseline is the tail of the response before it
        settled = held.size if begin == schedule.hold[0] else max((at - begin) // 2, 4)
        try:
            base = baseline(error, index, at, settled)
        except measure.MeasureError as problem:
            missing["model_error_pct"] = missing["bandwidth_mhz"] = f"step at cycle {at}: {problem}"
            continue
        moved = error[inside] - base
        sign = "right" if np.sign(moved[0]) == np.sign(size) else "wrong"
        note(f"step of {size * 1e12:+.0f} ps at cycle {at} (transistors): first cycle {moved[0] * 1e12:+.2f} ps, "
             f"a correction of the {sign} sign")
        if sign == "wrong":
            locked = figures["locked"] = 0
        difference = float(np.max(np.abs(response[inside] - moved)))
        note(f"step at cycle {at}: model against transistors at most {difference * 1e12:.2f} ps")
        worst = difference if worst is None else max(worst, difference)
        try:
            fit = measure.step_fit(error[index < end], int(np.nonzero(index == at)[0][0]), size, fref,
                                   baseline_cycles=settled)
        except measure.MeasureError as problem:
            missing["bandwidth_mhz"] = f"step at cycle {at}: {problem}"
            continue
        note(f"step at cycle {at}: fitted e0 {fit.amplitude * 1e12:+.2f} ps, gain {fit.gain:.3f}, "
             f"bandwidth {fit.bandwidth / 1e6:.2f} MHz, rms {fit.rms * 1e12:.2f} ps over {fit.cycles} cycles")
        bandwidths.append(fit.bandwidth)
    if worst is not None and "model_error_pct" not in missing:
        figures["model_error_pct"] = 100 * worst / STEP
    if bandwidths and "bandwidth_mhz" not in missing:
        figures["bandwidth_mhz"] = float(np.mean(bandwidths)) / 1e6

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
            raise SystemExit("loop: " + "; ".join(reasons))

    bench.run("loop", body, figures=FIGURES + ["cpu_s"])


if __name__ == "__main__":
    main()
