#!/usr/bin/env python3
"""The whole loop on transistors at one corner and rate, calibrated by the edge model."""

import dataclasses
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402

SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]
CONTROL_EDGE = 100e-12
REFERENCE_EDGE = 40e-12

# largest time step and truncation tolerance. With ngspice's default trtol the step never shrank below the
# largest step, so the PFD's pulses were resolved to one step and its charge came in whole steps, which gave
# the closed loop a dead band and a step answer that no linear loop fits. trtol=1 lets the error control place
# points on every edge, and the largest step then hardly matters (T/25, T/50 and T/75 within about 1 ps)
STEPS_PER_CYCLE = 50

# klu ran a short tt deck in 58 CPU-s against 141 s with the default solver, and moved D by at most 0.04 ps
OPTIONS = "method=trap bypass=1 klu trtol=1"
FLAGS = ["fl_fast", "fl_slow", "early", "late", "reflost"]
MONITOR = ["vlow", "vhigh"]
FIGURES = ["locked", "static_error_ps", "bandwidth_mhz", "gain_per_cycle", "open_error_ps", "power_mw",
           "model_error_pct"]

# release, as the logic leaves the loop after calibration: bias settled, line, PFD and FLD on, the pump some
# cycles later, once the rails have taken up the running line's activity. With the rails' pole at 50 to 75 MHz,
# D came within 3 ps of its pump-off value by the fifth cycle after line_en at tt 500, ff 400 and ff 500
LINE_ON = 1.25
PUMP_OPEN = 6

# start off lock on the slow side, where the line's gain is larger. The transistors start below the model's
# offset because the rails have not taken up the line's activity when the pump starts: 7 % in the model gave
# 5.4 % at tt and 500 MHz against the 5 % that the lock asks, so the model's start is 8 %
START_OFFSET = 0.08

# the FLD's flags are cleared this many cycles after the pump's first cycle
CLEAR_AFTER = 4

# one reference phase step, far above the run's scatter of 1 to 3 ps from cycle to cycle
STEP = 175e-12
STEP_AHEAD = 10
STEP_AFTER = 12

# cycles of the closed run in time constants, planned on 0.7 of the model's gain at lock, because the step fits
# of the sign-off run of 7a62431 gave 0.68 to 1.37 of the model's gain: three to lock, the hold, one and a half
# after the step, and five at least in all
PLAN_SHARE = 0.7
ACQUIRE_CONSTANTS = 3
AFTER_CONSTANTS = 1.5
RUN_MOST = 100

# a point whose five time constants at 1.5 times the model's gain do not fit in RUN_MOST cannot show lock, so
# it runs only long enough to fit its gain: the flags' clear, the fit's cycles ahead of the step, and WEAK_AFTER
WEAK_SHARE = 1.5
WEAK_AFTER = 40

# pump-off runs of the line deck: D is the mean of the last cycles of each. Each point keeps its own run from
# the operating point, because a step of vctrl in a running line settles through the rails as slowly as the
# start. With the rails' pole at 50 to 75 MHz the last three of 20 cycles moved by 0.2 ps or less at most points
OPEN_CYCLES = 12
OPEN_MEAN = 3
OPEN_SPAN = 0.05
OPEN_ERROR_LIMIT = 20e-12

# the loop's own limits, reported at every point
GAIN_LEAST = 0.05
BANDWIDTH_MOST = 40e6

# the bandwidths of the fits with the pole fitted and with it held must agree this closely
BANDWIDTH_AGREEMENT = 0.2

# the fit with the answer's size tied to the gain is not used where the size fitted free lies further than
# this share and this many of its standard errors from g times the step
SHARE_SLACK = 0.2
SHARE_APART = 3

# the rest of the 50 fF phase load beside the 29 fF wire in the top level, and the three lanes not placed
PHASE_LOAD = 27e-15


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
    short: bool = False

    def seconds(self, cycle, period):
        return self.start(period) + cycle * period

    @staticmethod
    def start(period):
        return period / 2

    @property
    def closed(self):
        """First cycle whose lin edge the pump acts on."""
        return math.ceil(self.pump_on)


def closed_schedule(gain):
    """Release off lock with the pump off, the pump on a few cycles later, then one phase step. gain is the
    model's loop gain a cycle at lock, which sets the run's length in time constants. The hold ends ahead of
    the cycles that the step disturbs."""
    enable = LINE_ON
    pump_on = enable + PUMP_OPEN
    first = math.ceil(pump_on)
    short = first + measure.LOCK_TIME_CONSTANTS / (WEAK_SHARE * gain) > RUN_MOST
    if short:
        step = first + max(measure.LOCK_HOLD + 1, CLEAR_AFTER + 2 + STEP_AHEAD)
        end = step + WEAK_AFTER
    else:
        constant = 1 / (PLAN_SHARE * gain)
        step = first + math.ceil(ACQUIRE_CONSTANTS * constant) + measure.LOCK_HOLD + 1
        end = max(step + max(math.ceil(AFTER_CONSTANTS * constant), STEP_AFTER),
                  first + math.ceil(measure.LOCK_TIME_CONSTANTS * constant) + 2)
        if end > RUN_MOST:
            end = RUN_MOST
            step = min(step, RUN_MOST - WEAK_AFTER)
    ahead = min(disturbed_by(step))
    return Schedule("closed", enable, pump_on, (ahead - measure.LOCK_HOLD, ahead), [(step, STEP)], end, short)


def open_schedule():
    """The line running with vctrl held, the PFD and FLD as loads."""
    return Schedule("open", LINE_ON, math.inf, (OPEN_CYCLES - OPEN_MEAN, OPEN_CYCLES), [], OPEN_CYCLES)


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


def subcircuit(block):
    """Lines of a subcircuit's definition, from signoff's netlist or from spice/, continuation lines joined."""
    return definition(block)[1]


@functools.lru_cache(maxsize=None)
def definition(block):
    """Ports and lines of a subcircuit, from signoff's netlist, spice/ or the kit's cell library."""
    paths = [Path(os.environ["SIGNOFF_NETLIST"])] if "SIGNOFF_NETLIST" in os.environ else []
    paths.append(kit.ROOT / "spice" / f"{block}.sp")
    if block.startswith("sky130_fd_sc_hd__"):
        paths.append(kit.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for path in paths:
        if not path.exists():
            continue
        text = re.sub(r"\n\+", " ", path.read_text())
        match = re.search(rf"^\.subckt\s+{re.escape(block)}\s([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
        if match:
            ports = [word for word in match[1].split() if "=" not in word]
            lines = [line for line in match[2].split("\n") if line.strip() and not line.startswith("*")]
            return ports, lines
    raise BenchError(f"no subcircuit {block} in {', '.join(str(path) for path in paths)}")


def gated(block, nets, inputs, ground, prefix):
    """The devices of a block, at any depth, whose gates hang on the nets in inputs, and the capacitors on those
    nets. nets maps the block's ports to outer nets.

    The devices that share an inner net with them and have their gates on the block's ports (enables) are kept
    too, and an inner net that two or more kept devices share stays, so an input gate still switches and its
    input sees its Miller charge. A kept device's other inner nets go to its body."""
    lines, devices, others = [], [], []
    for line in subcircuit(block):
        words = line.split(" $")[0].split()
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            ends = [nets.get(word) for word in words[1:3]]
            if any(end in inputs for end in ends):
                ends = [end if end is not None else ground for end in ends]
                lines.append(" ".join([f"c{prefix}{words[0][1:]}", *ends, *words[3:]]))
            continue
        if kind != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        cell, pins = positional[-1], positional[:-1]
        if cell.lower().startswith("sky130_fd_pr__") and "fet" not in cell.lower():
            continue
        if cell.lower().startswith("sky130_fd_pr__"):
            if pins[3] not in nets:
                raise BenchError(f"{words[0]} in {block} has its body on the inner node {pins[3]}")
            device = (words[0], pins, words[1 + len(pins):])
            (devices if nets.get(pins[1]) in inputs else others if pins[1] in nets else []).append(device)
            continue
        ports, _ = definition(cell)
        if len(ports) != len(pins):
            raise BenchError(f"{words[0]} in {block} has {len(pins)} nets for the {len(ports)} ports of {cell}")
        inner = {port: nets[pin] for port, pin in zip(ports, pins) if pin in nets}
        if any(net in inputs for net in inner.values()):
            lines += gated(cell, inner, inputs, ground, f"{prefix}{words[0][1:]}_")

    def inner(group):
        return {net for _, pins, _ in group for net in (pins[0], pins[2]) if net not in nets}

    while True:
        joined = [device for device in others if inner([device]) & inner(devices)]
        if not joined:
            break
        devices += joined
        others = [device for device in others if device not in joined]
    shared = [net for device in devices for net in (device[1][0], device[1][2]) if net not in nets]
    for name, pins, tail in devices:
        body = nets[pins[3]]
        ends = [nets.get(net) or (f"{prefix}{net}" if shared.count(net) > 1 else body) for net in (pins[0], pins[2])]
        lines.append(" ".join([f"x{prefix}{name[1:]}", ends[0], nets[pins[1]], ends[1], body, *tail]))
    return lines


def gate_load(block, name, inputs, high=()):
    """A block as the nets in inputs see it: the gates it hangs on them, its other ports held through 1 Mohm,
    low or, for those in high, to vdd."""
    ports, _ = definition(block)
    missing = [port for port in list(inputs) + list(high) if port not in ports]
    if missing or "vdd" not in ports or "vss" not in ports:
        raise BenchError(f"{block} has no port {', '.join(missing or ['vdd or vss'])}")
    lines = [f".subckt {name} {' '.join(ports)}"]
    devices = gated(block, {port: port for port in ports}, set(inputs), "vss", "")
    if not devices:
        raise BenchError(f"{block} has no device gated by {', '.join(inputs)}")
    lines += devices
    for port in ports:
        if port not in inputs and port not in ("vdd", "vss"):
            lines.append(f"r{port} {port} {'vdd' if port in high else 'vss'} 1meg")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def counter_load():
    """The ring counter as the loop sees it: the gates it hangs on ringclk, its outputs held low.

    ringclk stands still in the loop (ring gates off, cnt_en low, cnt_rst high), so the counter's 200 devices
    do nothing but cost a sixteenth of each cycle's CPU time; D moved by under 0.1 ps without them."""
    ports = kit.ports("counter")
    clock = ports[0]
    lines = [f".subckt loop_counter_load {' '.join(ports)}"]
    for line in subcircuit("counter"):
        words = line.split()
        # a device's drain and source go to its body, so only its gate stays
        if words[0][0].lower() == "x" and len(words) > 5 and "fet" in words[5] and words[2] == clock:
            lines.append(" ".join([words[0], words[4], clock, words[4], words[4]] + words[5:]))
    if len(lines) == 1:
        raise BenchError(f"the counter has no device gated by its port {clock}")
    for port in ports[3:]:
        if port not in ("vdd", "vss"):
            lines.append(f"r{port} {port} vss 1meg")
    lines.append(".ends loop_counter_load")
    return "\n".join(lines)


def lane_load():
    """The lane as the phases see it: one tri-state input on each phase, its switch off.

    The interpolator's own comment holds that a phase sees the same gate load with its switch on or off. Only
    the pump-off runs use it, because the closed run's power counts the lane."""
    ports = kit.ports("interp")
    phases = [f"p{k}" for k in range(12)]
    if ports[:12] != phases or ports[-2:] != ["vdd", "vss"]:
        raise BenchError(f"the lane's ports {ports} do not begin with its twelve phases")
    lines = [f".subckt loop_lane_load {' '.join(ports)}", tri_state()]
    for k in range(12):
        lines.append(f"xt{k} p{k} vss vdd y{k} vdd vss interp_tri")
        lines.append(f"ry{k} y{k} vss 1meg")
    lines.append(f"r{ports[-3]} {ports[-3]} vss 1meg")
    lines.append(".ends loop_lane_load")
    return "\n".join(lines)


def monitor_load():
    """The window monitor in the pump-off runs, where a source holds vctrl: its outputs held low.

    Its only analog input is vctrl, so with vctrl held it loads nothing that moves."""
    ports = kit.ports("vwin")
    lines = [f".subckt loop_monitor_load {' '.join(ports)}"]
    lines += [f"r{port} {port} {ports[-1]} 1meg" for port in ports[2:-2]]
    lines.append(".ends loop_monitor_load")
    return "\n".join(lines)


def tri_state():
    """The lane's tri-state input stage, which the interpolator defines inside itself."""
    paths = [Path(os.environ["SIGNOFF_NETLIST"])] if "SIGNOFF_NETLIST" in os.environ else []
    paths.append(kit.ROOT / "spice" / "interp.sp")
    for path in paths:
        if path.exists():
            match = re.search(r"^\.subckt interp_tri\s.*?^\.ends interp_tri\b", path.read_text(), re.S | re.M | re.I)
            if match:
                return match[0]
    raise BenchError("no subcircuit interp_tri in the lane's netlist")


def top_level(form):
    """The top level with its counter as the load it is there. For the pump-off runs (form "line") only the
    refbuf, the line with its bias and the phase buffers run, and the PFD, FLD, divider, lane and window monitor
    are the loads they are there. The pump and its bias stay, quiet with cp_en low, as the load on icp."""
    text = re.sub(r"\n\+", " ", (kit.ROOT / "spice" / "propel.sp").read_text())
    swaps = {"xcounter": ("counter", "loop_counter_load")}
    loads = [counter_load()]
    if form == "line":
        swaps.update({"xlane0": ("interp", "loop_lane_load"), "xvwin": ("vwin", "loop_monitor_load"),
                      "xpfd": ("pfd", "loop_pfd_load"), "xfld": ("fld", "loop_fld_load"),
                      "xdiv8": ("div8", "loop_div8_load")})
        loads += [lane_load(), monitor_load(),
                  gate_load("pfd", "loop_pfd_load", ["ref", "fb", "clk"], high=["upb", "dnb"]),
                  gate_load("fld", "loop_fld_load", ["lin", *(f"p{k}" for k in range(12)), "t13"]),
                  gate_load("div8", "loop_div8_load", ["ref"])]
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in swaps:
            block, load = swaps.pop(words[0].lower())
            if words[-1] != block:
                raise BenchError(f"{words[0]} in the top level is a {words[-1]}, not a {block}")
            line = " ".join(words[:-1] + [load])
        lines.append(line)
    if swaps:
        raise BenchError(f"the top level has no {', '.join(swaps)}")
    return "\n".join(loads) + "\n" + "\n".join(lines)


def stimulus(corner, period, band, trims, schedule):
    """Supplies, reference, the logic's pins and the top level with its loads."""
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

    # release with the bias settled and the preset switch open
    enable = at(schedule.enable)
    lines.append(control("bias_en", [(0, 1)]))
    lines.append(control("preset", [(0, 0)]))
    if math.isfinite(schedule.pump_on):
        lines.append(control("cp_en", [(0, 0), (at(schedule.pump_on), 1)]))
    else:
        lines.append(control("cp_en", [(0, 0)]))
    for name in ("line_en", "pfd_en", "fld_en"):
        lines.append(control(name, [(0, 0), (enable, 1)]))

    # the flags are cleared four cycles after cp_en, as the logic reads and clears them, or after line_en with the
    # pump off. fld_rst kicks D by 4 to 7 ps for two cycles at tt and 500 MHz, so the clear must fall neither in
    # the hold window of the static error nor in the cycles that a pump-off run reads
    first = schedule.closed if math.isfinite(schedule.pump_on) else math.ceil(schedule.enable)
    clear = at(min(first + CLEAR_AFTER, schedule.hold[0])) - period / 4
    lines.append(control("fld_rst", [(0, 0), (clear, 1), (clear + period / 4, 0)]))

    lines.append(kit.instance("xip", "propel", connections(levels)))
    for k in range(12):
        lines.append(f"cp{k} p{k} 0 {PHASE_LOAD:g}")
    lines.append("clane lane0 0 50f")

    # the reference stands still in the operating point, so the PFD's missing-edge guard would start tripped
    # with bias_en high; its timers and flop start clear, as after bias_en rises with the reference running.
    # Raising bias_en after the first reference edges would need no .ic, but the bias then takes up to 60 ns
    # (30 cycles) to settle. The pump-off runs have only the PFD's input gates.
    if math.isfinite(schedule.pump_on):
        lines.append(".ic v(reflost)=0 v(xip.xpfd.lowtimer)=0 v(xip.xpfd.hightimer)=0")

    # quiet line for the operating point, which at ff otherwise ends its gmin stepping with every line node and
    # linebias's enable near mid-supply. A nodeset was not enough with vctrl at 0.73 V in the pump-off runs or
    # preset to 0.5918 V in the closed run at ff and 400 MHz (lin started at 1.09 V, vbn and vbp near 0.1 V),
    # so every run holds these nodes through the operating point
    quiet = ["v(xip.xrefbuf.lineon)=0", "v(xip.lout)=0", "v(xip.lin)={vdd}"]
    quiet += [f"v(xip.t{k})={'0' if k % 2 else '{vdd}'}" for k in range(1, 14)]
    lines.append(".ic " + " ".join(quiet))
    lines.append(f".options {OPTIONS}")
    return lines


SAVED = ["lin", "t12", "vctrl", "up", "dn", "vbn", "vbp"]


def saved_vectors():
    names = SAVED + flags() + SUPPLIES
    vectors = [f"v(xip.{name})" if name not in ("vctrl",) else "v(vctrl)" for name in SAVED]
    vectors += [f"v({flag})" for flag in flags()]
    vectors += [f"i(v{supply})" for supply in SUPPLIES]
    return names, vectors


def closed_deck(corner, period, band, trims, schedule, vctrl0):
    """Deck body of the closed run from vctrl0, and the names of the vectors it writes."""
    lines = stimulus(corner, period, band, trims, schedule)
    lines.append(f".ic v(vctrl)={vctrl0:.4f}")
    names, vectors = saved_vectors()
    lines.append(".save " + " ".join(vectors))
    lines.append(f".tran {period / STEPS_PER_CYCLE:.4g} {schedule.seconds(schedule.cycles, period):.6g}")
    lines += [".control", "run", "rusage all", "wrdata loop.txt " + " ".join(vectors), ".endc"]
    return "\n".join(lines), names


def open_deck(corner, period, band, trims, schedule, points, name):
    """Deck body of the pump-off runs, one from the operating point at each vctrl held by a source."""
    lines = stimulus(corner, period, band, trims, schedule)
    lines.append(f"vhold vctrl 0 {points[0]:.4f}")
    names = ["lin", "t12"]
    vectors = ["v(xip.lin)", "v(xip.t12)"]
    lines.append(".save " + " ".join(vectors))
    stop = schedule.seconds(schedule.cycles, period)
    lines.append(".control")
    for number, value in enumerate(points):
        lines += [f"alter vhold dc = {value:.4f}", f"tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g}",
                  f"wrdata {name}_{number}.txt " + " ".join(vectors), "destroy all"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines), names


def simulate(corner, period, band, trims, schedule, vctrl0, folder, seed, name):
    """The closed run on transistors: (data, cpu s)."""
    body, names = closed_deck(corner, period, band, trims, schedule, vctrl0)
    title = f"propel loop at {corner.name} {1e-6 / period:g} MHz, closed run"
    deck = spice.deck(title, corner, assembly(folder, "closed") + body, seed=seed)
    (folder / "loop.txt").unlink(missing_ok=True)
    _, _, cpu = spice.run(deck, folder, name, minutes=30)
    return spice.wrdata(folder / "loop.txt", names, stop=schedule.seconds(schedule.cycles, period)), cpu


def assembly(folder, form):
    """Include lines for the line and the top level with its loads, written into the run folder."""
    path = Path(folder).resolve() / f"propel_{form}.sp"
    path.write_text(top_level(form) + "\n")
    return f".include {kit.ROOT / 'spice' / 'line.sp'}\n.include {path}\n"


def open_delays(corner, period, band, trims, points, folder, seed, name):
    """D (s) of the running line with the pump off at each vctrl, and the run's cpu s."""
    schedule = open_schedule()
    body, names = open_deck(corner, period, band, trims, schedule, points, name)
    title = f"propel loop at {corner.name} {1e-6 / period:g} MHz, pump off"
    deck = spice.deck(title, corner, assembly(folder, "line") + body, seed=seed)
    for number in range(len(points)):
        (folder / f"{name}_{number}.txt").unlink(missing_ok=True)
    _, _, cpu = spice.run(deck, folder, name, minutes=30)
    found, drifts = [], []
    stop = schedule.seconds(schedule.cycles, period)
    for number, value in enumerate(points):
        data = spice.wrdata(folder / f"{name}_{number}.txt", names, stop=stop)
        quiet_start(data, corner)
        _, _, _, delay = cycles_of(data, corner, period, schedule)
        if delay.size < OPEN_MEAN + 2:
            raise BenchError(f"the pump-off run at {value:.4f} V gave {delay.size} cycles, too few to read D")
        found.append(float(np.mean(delay[-OPEN_MEAN:])))
        drifts.append(float(delay[-1] - delay[-OPEN_MEAN]))
    return np.array(found), np.array(drifts), cpu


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


def lock_flags(data, corner, period, schedule):
    """FLD and guard flags raised inside the hold window, after their clear."""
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


def disturbed_by(step):
    """Cycles whose D a reference step at cycle step disturbs beside the loop's answer: the cycle before it,
    whose reference low phase it lengthens (-5 ps at tt and 500 MHz), and its own cycle (+32 ps at ff and
    500 MHz before the pump could act). The fit, the hold and the model's comparison all leave them out."""
    return [step - 1, step]


def disturbed(schedule):
    return sorted({cycle for at, _ in schedule.steps for cycle in disturbed_by(at)})


def step_fits(errors, steps, fref, poles, skip):
    """DLL fits of a step's answer, one for each pole in poles (None to fit it), as (fit, how the answer's size
    was taken, None) or (None, None, reasons).

    The answer's size is fitted free (measure.kick_fit) and tied to the gain (the model's fit_response), and one
    of the two is taken for every pole alike, so that the fits compared stand on one model. The free fits are
    taken where those that pass all put the size further from g times the step than both SHARE_SLACK and
    SHARE_APART standard errors, because a tied fit then reads a wrong gain from the size even where it passes,
    and also where no tied fit passes."""
    from model import loop as model_loop

    free, tied = [], []
    for pole in poles:
        try:
            free.append((measure.kick_fit(errors, steps, fref, pole, skip=skip), None))
        except measure.MeasureError as problem:
            free.append((None, problem))
        try:
            tied.append((model_loop.fit_response(errors, steps, fref, pole, skip=skip), None))
        except model_loop.ResponseError as problem:
            tied.append((None, problem))
    passed = [found for found, _ in free if found is not None]
    apart = bool(passed) and all(abs(found.share - 1) > max(SHARE_SLACK, SHARE_APART * found.share_spread)
                                 for found in passed)
    use_free = apart or all(found is None for found, _ in tied)
    results = []
    for (loose, loose_problem), (bound, bound_problem) in zip(free, tied):
        if use_free and loose is not None:
            described = (f"answer's size fitted, {loose.share:.3f} of g times the step (standard error "
                         f"{loose.share_spread:.3f})")
            if bound is not None:
                described += f", so the fit with it tied (gain {bound.gain:.3f}) is not used"
            results.append((loose, described, None))
        elif use_free:
            results.append((None, None, f"with the answer's size fitted, {loose_problem}"))
        else:
            results.append((bound, "answer's size tied to the gain", None) if bound is not None
                            else (None, None, f"with the answer's size tied, {bound_problem}"))
    return results


def response(p, fref, error, index, schedule, begin, note, fits=None):
    """The DLL fitted to the closed-loop cycles from begin on and their phase steps, once with the pole fitted
    and once held at the bias pole of the fit's ac run, both with the answer's size tied to the gain or both
    with it free (step_fits). Where both pass, their bandwidths must agree, and the fitted pole is kept. Returns the fit and the first cycle of its window, or None and the
    reasons. Every fit that passed its own tests is added to fits, where given."""
    from model import loop as model_loop

    inside = index >= begin
    window_error = error[inside]
    if np.any(np.diff(index[inside]) != 1) or index[inside][0] != begin:
        raise BenchError(f"the closed-loop cycles from cycle {begin} on are not all in the run")
    steps = [(at - begin, size) for at, size in schedule.steps]
    skip = [cycle - begin for cycle in disturbed(schedule)]
    passed, reasons = [], []
    origins = ["fitted", "held at the ac run's bias pole"]
    for origin, (found, size, problem) in zip(origins, step_fits(window_error, steps, fref, [None, p.bias_pole],
                                                                 skip)):
        if found is None:
            note(f"DLL with one pole, pole {origin}: refused, {problem}")
            reasons.append(f"pole {origin}: {problem}")
            continue
        note(f"DLL with one pole in the control path, pole {origin}, fitted over cycles {begin} to {index[-1]} "
             f"without cycles {', '.join(str(cycle) for cycle in disturbed(schedule))} (transistors): gain "
             f"{found.gain:.3f} a cycle (standard error {found.spread:.3f}), pole {found.pole_hz / 1e6:.1f} MHz, "
             f"{size}, baseline {found.baseline * 1e12:+.2f} ps, rms {found.rms * 1e12:.2f} ps, "
             f"-3 dB bandwidth {found.bandwidth / 1e6:.2f} MHz (g Fref / 2 pi = {found.gain * fref / 2e6 / math.pi:.2f} MHz)")
        passed.append(found)
    if fits is not None:
        fits.extend(passed)
    if len(passed) == 2:
        low, high = sorted(found.bandwidth for found in passed)
        if high > (1 + BANDWIDTH_AGREEMENT) * low:
            return None, begin, (f"the fits with the pole fitted and held give {passed[0].bandwidth / 1e6:.2f} and "
                                 f"{passed[1].bandwidth / 1e6:.2f} MHz, more than {100 * BANDWIDTH_AGREEMENT:g} % "
                                 "apart, so the run does not pin the loop")
    if passed:
        return passed[0], begin, None
    return None, begin, "; ".join(reasons)


def static_error(error, index, schedule):
    """Mean D - T over the hold cycles ahead of the step, refused unless they pass the settling test."""
    start, end = schedule.hold
    inside = (index >= start) & (index < end)
    if inside.sum() != end - start:
        raise BenchError(f"cycles {start} to {end - 1} are not all in the run")
    value = measure.static_error(error[inside], cycles=end - start, tolerance=measure.SETTLE_SPREAD)
    return value, (start, end - 1)


def open_points(vcal, vlock):
    """Control points of the pump-off runs: three, from OPEN_SPAN beyond vcal and the lock point. The run at the
    model's lock point adds a fourth near the lock."""
    low, high = min(vcal, vlock) - OPEN_SPAN, max(vcal, vlock) + OPEN_SPAN
    return [float(value) for value in np.linspace(low, high, 3)]


def start_vctrl(p, fref, band, trims, vlock):
    """vctrl at which the model's line is START_OFFSET of T slow, below the lock point, and the side."""
    from model import loop as model_loop

    period = 1 / fref
    for side, target, low, high in (("slow", (1 + START_OFFSET) * period, 0.0, vlock),
                                    ("fast", (1 - START_OFFSET) * period, vlock, p.vdd)):
        try:
            return model_loop.lock_vctrl(p, 1 / target, band, trims, low, high), side
        except model_loop.LoopError:
            continue
    raise BenchError(f"the model's line in band {band} reaches neither {START_OFFSET * 100:g} % above nor below T")


def run(corner, fref, seed, folder, figures, missing):
    from model import calibrate as model_calibrate
    from model import fit as model_fit
    from model import loop as model_loop

    period = 1 / fref
    note = lambda text: bench.note(folder, text)  # noqa: E731

    # calibration by the model
    blocks = model_fit.fit(corner, folder / "fit", seed, fref_hz=fref)
    band, trims, fails = model_calibrate.calibrate(blocks, fref)
    note(f"model fit for the loop: cpu {getattr(blocks, 'cpu_s', math.nan):.1f} s, vcal {blocks.vcal:.4f} V, bias "
         f"pole {blocks.bias_pole / 1e6:.1f} MHz")
    note(f"calibration on the model's ring counts: band {band}, trims {trims}, sect_fail {fails}")
    try:
        guess = model_loop.lock_vctrl(blocks, fref, band, trims)
        note(f"block fit: vctrl at lock {guess:.4f} V")
    except model_loop.LoopError as problem:
        guess = blocks.vcal
        note(f"block fit: no lock in the kept band ({problem}), so the pump-off runs centre on vcal")

    # the model's line from the running line, pump off
    points = open_points(blocks.vcal, guess)
    delays, drifts, used = open_delays(corner, period, band, trims, points, folder, seed, "open")
    note(f"pump-off runs of the line deck, band {band}: cpu {used:.0f} s, "
         + ", ".join(f"D - T {(value - period) * 1e12:+.1f} ps at {point:.4f} V (last {OPEN_MEAN} cycles moved "
                     f"{drift * 1e12:+.1f} ps)" for point, value, drift in zip(points, delays, drifts))
         + " (transistors)")
    p, residual = model_fit.running_line(blocks, band, trims, points, delays, log=note)
    vlock = model_loop.lock_vctrl(p, fref, band, trims)
    gain_model = model_loop.loop_gain(p, fref, band, trims, vlock)
    note(f"model from the running line: vctrl at lock {vlock:.4f} V, gain a cycle {gain_model:.4f} "
         f"(time constant {1 / gain_model:.1f} cycles)")

    # the model's lock point on transistors
    check, check_drift, used = open_delays(corner, period, band, trims, [vlock], folder, seed, "open_lock")
    open_error = abs(check[0] - period)
    note(f"pump off at the model's lock vctrl {vlock:.4f} V: D - T {(check[0] - period) * 1e12:+.2f} ps (last "
         f"{OPEN_MEAN} cycles moved {check_drift[0] * 1e12:+.1f} ps), cpu {used:.0f} s (transistors)")
    figures["open_error_ps"] = open_error * 1e12
    if open_error > OPEN_ERROR_LIMIT:
        note(f"miss: the model's lock point is {open_error * 1e12:.1f} ps from T on transistors, over "
             f"{OPEN_ERROR_LIMIT * 1e12:g} ps")
    measured = sorted(zip(points + [vlock], list(delays) + [check[0]]))
    line_points = np.array([point for point, _ in measured])
    line_delays = np.array([value for _, value in measured])
    keep = np.concatenate([[True], np.diff(line_points) > 1e-4])
    line_points, line_delays = line_points[keep], line_delays[keep]

    # release off lock
    vstart, side = start_vctrl(p, fref, band, trims, vlock)
    schedule = closed_schedule(gain_model)
    note(f"closed run: vctrl preset to {vstart:.4f} V, where the model's line is {START_OFFSET * 100:g} % of T "
         f"{side}; line_en, pfd_en and fld_en at cycle {schedule.enable:g}, cp_en at {schedule.pump_on:g}, a "
         f"{STEP * 1e12:+.0f} ps reference step at cycle {schedule.steps[0][0]}, {schedule.cycles} cycles in all, "
         + (f"cut short because five time constants at {WEAK_SHARE:g} times the model's gain of {gain_model:.4f} a "
            f"cycle pass {RUN_MOST} cycles" if schedule.short else
            f"planned on {PLAN_SHARE:g} of the model's gain of {gain_model:.4f} a cycle"))
    data, used = simulate(corner, period, band, trims, schedule, vstart, folder, seed, "loop")
    times = ngspice_times(folder, "loop")
    split = f" (parse {times[0]:.0f} s, operating point {times[1]:.0f} s, transient {times[2]:.0f} s)" if times else ""
    note(f"closed run on transistors: {schedule.cycles} reference cycles, cpu {used:.0f} s{split}")
    quiet_start(data, corner)
    index, lin, _, delay = cycles_of(data, corner, period, schedule)
    error = delay - period
    vctrl = np.interp(lin, data["time"], data["vctrl"])
    bias = {name: np.interp(lin, data["time"], data[name]) for name in ("vbn", "vbp")}
    flags = lock_flags(data, corner, period, schedule)
    note("flags over the cycles ahead of the step: " + ", ".join(f"{name} {value}" for name, value in flags.items()))

    # the model on the same start and step, its response taken against its own run without the step
    first = int(index[0])
    stepped, steady = model_runs(p, fref, band, trims, schedule, first, vstart, int(index[-1]) + 1)
    modelled = stepped.error[index - first]
    model_response = (stepped.error - steady.error)[index - first]
    widths = pulse_widths(data, corner, lin, period)
    for cycle, value, level, vbn, vbp, up, down, model_value in zip(index, error, vctrl, bias["vbn"], bias["vbp"],
                                                                    widths["up"], widths["dn"], modelled):
        note(f"cycle {cycle}: D - T {value * 1e12:+.2f} ps, vctrl {level:.4f} V, vbn {vbn:.4f} V, vbp {vbp:.4f} V, "
             f"up {up * 1e12:.0f} ps, dn {down * 1e12:.0f} ps (transistors), D - T {model_value * 1e12:+.2f} ps (model)")
    path = folder / f"lock_{corner.name}_{fref / 1e6:g}.png"
    try:
        plot(index, error, schedule, path)
        note(f"lock transient plot: {path}")
    except ImportError as problem:
        note(f"no lock transient plot: {problem}")

    # loop gain, pole and bandwidth from the step
    step_at = schedule.steps[0][0]
    begin = max(schedule.closed + 2, step_at - STEP_AHEAD)
    fits = []
    found, begin, refused = response(p, fref, error, index, schedule, begin, note, fits)
    if found is not None:
        figures["bandwidth_mhz"] = found.bandwidth / 1e6
        figures["gain_per_cycle"] = found.gain
        if found.gain <= GAIN_LEAST:
            note(f"miss: the loop gain of {found.gain:.4f} a cycle is not above {GAIN_LEAST:g}")
        if found.bandwidth >= BANDWIDTH_MOST:
            note(f"miss: the bandwidth of {found.bandwidth / 1e6:.2f} MHz is not under {BANDWIDTH_MOST / 1e6:g} MHz")
    else:
        missing["bandwidth_mhz"] = missing["gain_per_cycle"] = f"no fit of the DLL passed its tests ({refused})"

    # lock, from the cycles the pump acts on up to the step
    opened = error[index < schedule.closed]
    if opened.size == 0:
        raise BenchError("no cycle ran with the pump off, so the start offset is unknown")
    start_error = float(opened[-1])
    closed = (index >= schedule.closed) & (index < schedule.hold[1])
    slope_vcal = measure.chord_slope(line_points, line_delays, p.vcal)

    # the line's gain is taken at the mean vctrl of the held cycles, else at the model's lock point
    held_from = measure.held_window(error[closed])
    lock_point = vlock
    if held_from is not None:
        hold_cycles = index[closed][held_from:held_from + measure.LOCK_HOLD]
        lock_point = float(np.mean(vctrl[np.isin(index, hold_cycles)]))
    slope_lock = measure.chord_slope(line_points, line_delays, lock_point)

    def judge(gain, origin):
        held = measure.lock_run(error[closed], period, start_error, schedule.cycles - schedule.closed, gain,
                                slope_lock, slope_vcal)
        note(f"lock{origin}: started {held.start_offset * 100:.1f} % of T {'above' if start_error > 0 else 'below'} "
             f"T ({start_error * 1e12:+.1f} ps with the pump off), "
             + (f"within {measure.LOCK_TOLERANCE * 1e12:g} ps for {measure.LOCK_HOLD} cycles from cycle "
                f"{index[closed][held.held_from]}" if held.held_from is not None else "no hold")
             + f", run of {schedule.cycles - schedule.closed} cycles with the pump on against a time constant of "
             f"{held.time_constant:.1f} cycles (1 / the gain of {gain:.4f}), line gain at the lock point "
             f"{lock_point:.4f} V {held.gain_ratio:.2f} of that at vcal ({slope_vcal * 1e9:.3f} ns/V), all on "
             "transistors" + (": " + "; ".join(held.reasons) if held.reasons and origin else ""))
        return held

    reasons = []
    if found is None:
        reasons.append("the response to the step was not fitted, so the loop gain is not measured")
        if fits:
            weakest = min(fits, key=lambda fit: fit.gain)
            judge(weakest.gain, ", for the log only, on the lower gain of the fits that disagree")
    else:
        # an answer that arrives at a share a under one of g times the step shows a gain of only a g for large
        # errors, and the lock's time constant is taken from that, the longer of the two
        share = getattr(found, "share", 1.0)
        if share < 1:
            note(f"lock judged on the answer's share times the fitted gain, {share * found.gain:.4f} a cycle")
        reasons += judge(found.gain * min(share, 1.0), "").reasons
    figures["locked"] = int(not reasons)
    if reasons:
        note("not locked: " + "; ".join(reasons))

    # static error over the hold cycles ahead of the step
    try:
        static, (start, end) = static_error(error, index, schedule)
        note(f"static error on transistors over cycles {start} to {end}: {static * 1e12:+.2f} ps")
        figures["static_error_ps"] = abs(static) * 1e12
    except (BenchError, measure.MeasureError) as problem:
        missing["static_error_ps"] = str(problem)
        note(f"no static error: {problem}")

    # model against transistors over the step's response, without the cycles the step disturbs
    if found is not None:
        window = index >= begin
        apart = np.abs(model_response[window] - (error[window] - found.course))
        counted = (index[window] >= step_at) & ~np.isin(index[window], disturbed(schedule))
        difference = float(np.max(apart[counted]))
        left_out = ", ".join(f"{value * 1e12:.2f} ps in cycle {cycle}" for cycle, value
                             in zip(index[window], apart) if cycle in disturbed(schedule))
        note(f"model against transistors over the step's response: at most {difference * 1e12:.2f} ps ({left_out} "
             "not counted)")
        figures["model_error_pct"] = 100 * difference / abs(STEP)
    else:
        missing["model_error_pct"] = "the transistors' response to the step was not fitted, so it cannot be compared"

    # power over the cycles ahead of the step
    start, end = (schedule.seconds(cycle, period) for cycle in schedule.hold)
    power = average_power(data, corner, start, end)
    for supply, value in power.items():
        note(f"power of {supply}: {value * 1e3:.3f} mW over cycles {schedule.hold[0]} to {schedule.hold[1]} "
             "(transistors)")
    figures["power_mw"] = sum(power.values()) * 1e3


def main():
    parser = bench.arguments("Whole loop on transistors at one corner and rate, released off lock.")
    options = parser.parse_args()

    def body():
        try:
            corner, fref, seed, folder = bench.setup("loop", options)
        except kit.KitError as error:
            raise SystemExit(f"loop: {error}") from None
        bench.note(folder, f"loop at {corner.name}, {fref / 1e6:g} MHz on transistors")

        from model import calibrate as model_calibrate
        from model import fit as model_fit
        from model import loop as model_loop
        from model import params as model_params
        failures = (BenchError, measure.MeasureError, spice.SimulationError, kit.KitError, model_fit.FitError,
                    model_calibrate.CalibrationError, model_loop.LoopError, model_params.ParameterError)
        figures, missing = {}, {}
        try:
            run(corner, fref, seed, folder, figures, missing)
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
