#!/usr/bin/env python3
"""Standby power of the whole IP, with the reference applied and stopped at refbuf's input gate, and with the ring
counter as a reference loss during a count leaves it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice, supply  # noqa: E402

SUPPLIES = ["vdd_line", "vdd_buf", "vdd_lane", "vdd_loop", "vdd_dig"]
FREF = 500e6
SETTLE_CYCLES = 4
WINDOW_CYCLES = 16
STEPS_PER_CYCLE = 50
BAND = 1
TRIM_MID = 8
VCTRL_HELD = 0.85
LIMIT_UW = 30
JUDGED_CORNER = "tt"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOPS = {"sky130_fd_sc_hd__dfrtp_1": 150}
GATES = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_1",
         "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__and2_1",
         "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__a22oi_1"]
GATE_COUNT = 600

# the counter's pins as the logic drives them, from an Icarus run of the RTL
RTL = [kit.ROOT / "rtl" / name for name in ("propel_lane.sv", "propel_cal.sv", "propel_logic.sv")]
TRACE_TB = kit.ROOT / "tb" / "standby_tb.sv"
STANDBY_STATE = 5
DIVIDE = 8
EDGE = 40e-12
# a count cut by a reference loss, held long enough for the counter's floating nodes to leak
HOLD = 20e-6
AVERAGE = 1e-6
CUT_START = 2e-9
COUNTER_OUTPUTS = [f"q{bit}" for bit in range(9)] + ["ovf"]
# the logic's input gates and their wires on each counter output
COUNTER_LOAD = "5f"


class BenchError(RuntimeError):
    pass


def propel_ports():
    text = (kit.ROOT / "spice" / "propel.sp").read_text()
    match = re.search(r"^\.subckt\s+propel\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("spice/propel.sp holds no .subckt propel")
    return match[1].replace("\n+", " ").split()


def levels(band, trims):
    """The logic's outputs as it leaves them in standby: every enable low, stop high, codes held."""
    pins = {"stop": 1, "line_en": 0, "pfd_en": 0, "cp_en": 0, "preset": 0, "bias_en": 0, "obuf_en": 0,
            "fld_en": 0, "fld_rst": 0, "cnt_en": 0, "cnt_rst": 0, "lane_en": 1,
            "band0": band & 1, "band1": band >> 1 & 1,
            "sele0": 0, "sele1": 0, "sele2": 0, "selo0": 0, "selo1": 0, "selo2": 0}
    for section in range(4):
        pins[f"ring{section}"] = 0
        for bit in range(4):
            pins[f"s{section}trim{bit}"] = trims[section] >> bit & 1
    for bit in range(8):
        pins[f"w{bit}"] = 1 if bit < 4 else 0
    return pins


def logic_trace(folder):
    """{path: [(state, ring, cnt_en, cnt_rst) for each clk8 cycle]} from tb/standby_tb.sv on the RTL.

    Path "cut" runs from reset through a count that a reference loss cuts, then a sleep, into standby.
    Path "normal" runs from a sleep after a lock into standby."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed, so the logic's levels cannot be read")
    image = folder / "standby_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wno-sensitivity-entire-array", "-o", str(image), "-s",
                            "standby_tb", str(TRACE_TB), *map(str, RTL)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on the standby trace: {built.stderr.strip()[:300]}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise BenchError("the standby trace ran past 5 minutes") from error
    (folder / "logic_trace.log").write_text(ran.stdout + ran.stderr)
    lines = ran.stdout.split("\n")
    if ran.returncode != 0 or "done" not in lines:
        raise BenchError(f"the standby trace did not finish (exit code {ran.returncode}), see logic_trace.log")
    trace = {}
    # the simulator's own closing lines follow done
    for line in lines[:lines.index("done")]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or fields[0] not in ("cut", "normal"):
            raise BenchError(f"unparsed line in the standby trace: {line!r}")
        try:
            values = [int(field) for field in fields[2:]]
        except ValueError as error:
            raise BenchError(f"the standby trace has an unknown level: {line!r}") from error
        if any(value not in (0, 1) for value in values[1:]):
            raise BenchError(f"the standby trace has a level that is not 0 or 1: {line!r}")
        trace.setdefault(fields[0], []).append(tuple(values))
    for path in ("cut", "normal"):
        cycles = trace.get(path, [])
        if not cycles or cycles[-1][0] != STANDBY_STATE:
            raise BenchError(f"the logic's {path} path did not reach standby in the trace")
        if cycles[-1][1:3] != (0, 0):
            raise BenchError(f"the logic leaves ring or cnt_en high in standby on its {path} path")
    return trace


def standby_cnt_rst(trace):
    """cnt_rst as the logic holds it in standby after a normal lock."""
    return trace["normal"][-1][3]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.4g}" for time, value in points) + ")"


def levels_pwl(levels, times, vdd, before):
    """A pin that holds `before` until times[0] and then levels[k] from times[k], with EDGE ramps."""
    points, level = [(0, before * vdd)], before
    for value, time in zip(levels, times):
        if value != level:
            points += [(time - EDGE / 2, level * vdd), (time + EDGE / 2, value * vdd)]
            level = value
    return pwl(points)


def cut_stimulus(trace, period, vdd):
    """ringclk, cnt_en and cnt_rst of the cut path, clk8 cycle by cycle, and the times that the checks read.

    The ring runs while ring is high and rests high otherwise. Its rate is set a little fast, so that the window
    holds an odd count and the cut falls in a high half of ringclk, 0.15 of a ring period before the next fall."""
    cycles = trace["cut"]
    ringing = [k for k, cycle in enumerate(cycles) if cycle[1]]
    enabled = [k for k, cycle in enumerate(cycles) if cycle[2]]
    if not ringing or not enabled:
        raise BenchError("the logic's cut path never opened a count window")
    first = ringing[0] - 1
    clk8 = DIVIDE * period
    times = [CUT_START + (k - first) * clk8 for k in range(len(cycles))]
    en_on = enabled[0]
    en_off = next((k for k in range(en_on, len(cycles)) if not cycles[k][2]), None)
    ring_off = next((k for k in range(ringing[0], len(cycles)) if not cycles[k][1]), None)
    if en_off is None or ring_off is None:
        raise BenchError("the logic's cut path never closed its count window")
    opened, cut, stopped = times[en_on], times[en_off], times[ring_off]

    natural = round((cut - opened) / (period / 2))
    count = natural + 1 if natural % 2 == 0 else natural
    ring_period = (cut - opened) / (count + 0.1)
    points, high = [(0, vdd)], True
    fall = opened + ring_period / 4 - ring_period * int((opened - times[ringing[0]]) / ring_period + 1)
    while fall < stopped:
        if fall > times[ringing[0]] + EDGE:
            points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
            high = False
            rise = fall + ring_period / 2
            if rise < stopped:
                points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd)]
                high = True
        fall += ring_period
    if not high:
        points += [(stopped - EDGE / 2, 0), (stopped + EDGE / 2, vdd)]

    first_levels = cycles[first]
    return {"ringclk": pwl(points),
            "en": levels_pwl([cycle[2] for cycle in cycles[first:]], times[first:], vdd, first_levels[2]),
            "rst": levels_pwl([cycle[3] for cycle in cycles[first:]], times[first:], vdd, first_levels[3]),
            "cut": cut, "count": count, "ring_period": ring_period, "together": en_off == ring_off}


def cut_testbench(corner, stimulus):
    vdd = corner.vdd
    lines = [f"vvdd_cut vdd_cut 0 {vdd}"]
    for name in ("ringclk", "en", "rst"):
        lines += [f"v{name}_cut {name}_cut_src 0 {stimulus[name]}", f"r{name}_cut {name}_cut_src {name}_cut 100"]
    lines.append("xcut ringclk_cut en_cut rst_cut " + " ".join(f"{name}_cut" for name in COUNTER_OUTPUTS)
                 + " vdd_cut 0 counter")
    lines += [f"c{name}_cut {name}_cut 0 {COUNTER_LOAD}" for name in COUNTER_OUTPUTS]
    return lines


def testbench(corner, band, trims, vctrl, reset_level):
    period = 1 / FREF
    pins = levels(band, trims)
    outputs = {"clk8", "ovf", "fl_fast", "fl_slow", "early", "late", "reflost", "vlow", "vhigh", "lane0"}
    outputs |= {f"q{bit}" for bit in range(9)} | {f"p{k}" for k in range(12)}
    lines = [f".param vdd={corner.vdd}"]
    for name in SUPPLIES:
        lines.append(f"v{name} {name} 0 {corner.vdd}")

    # reference, running through its source impedance
    lines.append(f"vref ref_src 0 pulse(0 {corner.vdd} {period / 4:.5g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})")
    lines.append("rref ref_src ref 100")

    # logic pins, high at the digital supply
    for name, level in pins.items():
        if name != "cnt_rst":
            lines.append(f"r{name} {'vdd_dig' if level else 0} {name} 100")

    # the counter was last reset when its window closed, so cnt_rst pulses once before it takes the level
    # that the logic holds in standby
    lines.append(f"vcnt_rst cnt_rst_src 0 pwl(0 {corner.vdd} 2n {corner.vdd} 2.1n {reset_level * corner.vdd})")
    lines.append("rcnt_rst cnt_rst_src cnt_rst 100")

    nodes = []
    for port in propel_ports():
        if port == "vss":
            nodes.append("0")
        elif port in pins or port in outputs or port in SUPPLIES or port in ("ref", "vctrl"):
            nodes.append(port)
        else:
            raise BenchError(f"propel has a port {port!r} that this bench does not drive")
    lines.append("xip " + " ".join(nodes) + " propel")

    # loads
    lines += [f"cp{k} p{k} 0 50f" for k in range(12)]
    lines += ["clane lane0 0 50f", "cclk8 clk8 0 30f"]

    # vctrl is held on the loop capacitor from the operating point
    lines.append(f".ic v(vctrl)={vctrl:.4f}")
    return lines


def held_codes(corner, folder):
    """(band, trims, vctrl) kept through standby: the model's calibration and lock at 500 MHz when the model
    is there, else band 1, mid-code trims and vcal."""
    if not (kit.ROOT / "model" / "__init__.py").exists():
        return BAND, [TRIM_MID] * 4, VCTRL_HELD, "band 1, trims at mid code and vctrl at 0.85 V, since there is no model"
    sys.path.insert(0, str(kit.ROOT))
    from model import calibrate, loop, params

    parameters = params.typical()
    band, trims, _ = calibrate.calibrate(parameters, FREF)
    vctrl = float(loop.lock_vctrl(parameters, FREF, band, trims))
    return band, [int(code) for code in trims], vctrl, "band, trims and vctrl from the model's calibration and lock at tt"


def logic_leakage():
    """Leakage in W of the logic's first estimate of cells, from the kit's tt Liberty."""
    path = kit.pdk_root() / LIBERTY
    unit = supply.liberty_unit(path)
    flops = supply.liberty_leakage(path, list(FLOPS))
    gates = supply.liberty_leakage(path, GATES)
    flop_power = sum(FLOPS[cell] * value for cell, value in flops.items()) * unit
    gate_power = GATE_COUNT * float(np.mean(list(gates.values()))) * unit
    return flop_power, gate_power


def count_cut(corner, folder, trace):
    """Power (W) of a counter left by the logic's cut path, HOLD after the cut, and ngspice's cpu seconds."""
    vdd = corner.vdd
    stimulus = cut_stimulus(trace, 1 / FREF, vdd)
    cut = stimulus["cut"]
    together = "fall on the same clk8 edge" if stimulus["together"] else "fall on different clk8 edges"
    bench.note(folder, f"count cut: ring and cnt_en {together}, {stimulus['count']} ring edges counted "
                       f"(ring period {stimulus['ring_period'] * 1e12:.1f} ps), cnt_rst {trace['cut'][-1][3]} in standby")
    stop = cut + HOLD + AVERAGE
    saved = ["v(ringclk_cut)", "v(q0_cut)", "v(xcut.open)", "v(q_vdd_cut)"]
    body = "\n".join(cut_testbench(corner, stimulus) + supply.charge_meter("vvdd_cut", "q_vdd_cut"))
    # the ring's edges set the step while it counts, and the leak of the held nodes is slow
    body += (f"\n.options method=gear klu\n.tran {stimulus['ring_period'] / 40:.4g} {stop + 2e-9:.6g} 0 2n\n"
             f".control\nrun\nwrdata count_cut.txt {' '.join(saved)}\n.endc\n")
    deck = spice.deck("counter cut by a reference loss, held in standby", corner, body, blocks=["counter"])
    _, _, cpu = spice.run(deck, folder, "count_cut", minutes=20)
    data = spice.wrdata(folder / "count_cut.txt", ["ringclk", "q0", "open", "charge"], stop=stop)
    time = data["time"]

    # the state that the row asks for, read just before the cut
    before = cut - 20e-12
    reading = {name: float(np.interp(before, time, data[name])) for name in ("ringclk", "q0", "open")}
    if min(reading.values()) < 0.8 * vdd:
        raise BenchError("before the cut ringclk, q0 and the clock gate should all be high, read "
                         + ", ".join(f"{name} {value:.2f} V" for name, value in reading.items()))
    if np.ptp(data["ringclk"][time > cut]) > 0.1 * vdd:
        raise BenchError("ringclk moved after the cut")

    power = supply.metered_power(time, data["charge"], vdd, cut + HOLD, stop)
    bench.note(folder, f"counter cut and held {HOLD * 1e6:g} us: {power * 1e6:.4f} uW over the next {AVERAGE * 1e6:g} us")
    return power, cpu


def main():
    options = bench.arguments("Standby power of the whole IP with the reference applied.", rate=False)
    options = options.parse_args()
    corner, _, seed, folder = bench.setup("standby", options)
    if corner.name != JUDGED_CORNER:
        # the row is judged at tt alone, so the other corners cost no deck
        bench.note(folder, f"standby power is judged at {JUDGED_CORNER} only, so no deck is run at {corner.name} "
                           "and no figure is printed")
        bench.figure("cpu_s", bench.cpu_seconds())
        return
    start = os.times()
    period = 1 / FREF

    try:
        band, trims, vctrl, source = held_codes(corner, folder)
    except Exception as error:
        # the codes only set which static levels leak, so a model that cannot serve is logged and passed over
        band, trims, vctrl = BAND, [TRIM_MID] * 4, VCTRL_HELD
        source = f"band 1, trims at mid code and vctrl at 0.85 V, since the model failed ({type(error).__name__}: {error})"
    bench.note(folder, f"codes held: band {band}, trims {trims}, vctrl {vctrl:.4f} V ({source})")
    trace = logic_trace(folder)
    reset_level = standby_cnt_rst(trace)
    bench.note(folder, f"pins: stop high, every enable low, lane_en high with its codes held, cnt_rst {reset_level} "
                       "as the logic holds it in standby (standby_tb on the RTL)")

    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * period + period / 4
    step = period / STEPS_PER_CYCLE
    saved = ["ref_src", "clk8", "vctrl", "xip.lout", "xip.rout"] + [f"q_{name}" for name in SUPPLIES]
    lines = testbench(corner, band, trims, vctrl, reset_level)
    for name in SUPPLIES:
        lines += supply.charge_meter(f"v{name}", f"q_{name}")
    # gear, because meter currents beside device capacitance ring from step to step under trap
    body = "\n".join(lines)
    body += (f"\n.options method=gear klu\n.tran {step:.4g} {stop:.5g} 0 {step * 0.97:.4g}\n.control\nrun\n"
             f"wrdata standby.txt {' '.join(f'v({name})' for name in saved)}\n.endc\n")
    deck = spice.deck("propel standby at tt", corner, body, assemblies=True, seed=seed)
    _, _, cpu = spice.run(deck, folder, "standby", minutes=20)
    names = ["ref_src", "clk8", "vctrl", "lout", "rout"] + SUPPLIES
    data = spice.wrdata(folder / "standby.txt", names)
    time = data["time"]

    # the stop must hold: no edge past refbuf's gate or out of div8
    half = corner.vdd / 2
    edges = measure.crossings(time, data["ref_src"], half, "rise")
    if edges.size < SETTLE_CYCLES + WINDOW_CYCLES:
        raise BenchError(f"the reference rose only {edges.size} times, so it did not run")
    for node in ("rout", "lout", "clk8"):
        if np.ptp(data[node]) > 0.1 * corner.vdd:
            raise BenchError(f"{node} moved by {np.ptp(data[node]):.2f} V with stop high, so the stop did not hold")

    # whole reference cycles from a rising edge of the reference
    first, last = edges[SETTLE_CYCLES - 1], edges[SETTLE_CYCLES - 1 + WINDOW_CYCLES]
    shares = {name: supply.metered_power(time, data[name], corner.vdd, first, last) for name in SUPPLIES}
    total = sum(shares.values())
    bench.note(folder, f"window: {WINDOW_CYCLES} reference cycles from {first * 1e9:.2f} ns")
    for name, value in shares.items():
        bench.note(folder, f"power of {name}: {value * 1e6:.4f} uW")
    bench.note(folder, f"vctrl held: {np.mean(data['vctrl']):.4f} V")
    bench.note(folder, "the logic (synthesised standard cells) is not in this deck, so power_uw leaves it out")
    flop_power, gate_power = logic_leakage()
    bench.note(folder, f"logic leakage estimate from the tt Liberty at any corner, not in power_uw: {(flop_power + gate_power) * 1e6:.4f} uW "
                       f"({sum(FLOPS.values())} dfrtp_1 flip-flops {flop_power * 1e6:.4f} uW, {GATE_COUNT} other cells "
                       f"{gate_power * 1e6:.4f} uW)")
    if not np.isfinite(total):
        raise BenchError("the standby power is not a finite number")
    if abs(total) * 1e6 < 1e-3 * LIMIT_UW:
        bench.note(folder, f"power_uw is below 1e-3 of its {LIMIT_UW} uW limit, and signoff may read it as a missing "
                           "unit prefix")

    bench.note(folder, f"standby run: cpu {cpu:.0f} s")
    bench.figure("power_uw", total * 1e6)

    # the whole-IP deck's own counter stays in this sum, which therefore reads high by at most vdd_dig's share
    cut_power, cut_cpu = count_cut(corner, folder, trace)
    bench.note(folder, f"count cut run: cpu {cut_cpu:.0f} s")
    bench.note(folder, "count_cut_power_uw is the whole-IP figure plus the cut counter, so the whole-IP deck's own "
                       f"counter is counted twice, within vdd_dig's {shares['vdd_dig'] * 1e6:.4f} uW")
    bench.figure("count_cut_power_uw", (total + cut_power) * 1e6)

    ended = os.times()
    bench.figure("cpu_s", (ended.children_user - start.children_user) + (ended.children_system - start.children_system))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasureError, supply.SupplyError, kit.KitError) as error:
        print(f"standby: {error}", file=sys.stderr, flush=True)
        raise SystemExit(1)
