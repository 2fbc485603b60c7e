"""Model parameters at one corner, fitted to block simulations run now."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from propel import kit, measure, spice, tuning

from . import params, plant

BANDS = range(4)
VCTRL_POINTS = [0.5, 0.85, 1.2]
FULL_POINTS_BANDS = [1]
CELL_CYCLE = 1
CELL_PERIOD = 2e-9
CELL_START = 0.3e-9
TRIM_CODES = [8, 0, 15, 1, 2, 4]
TRIM_BANDS_FULL = [1]
RING_START = 0.3e-9
# a ring's start moves the rails for a few ns, so each ring is read after RING_SETTLE periods of its own
RING_SETTLE = 5
RING_MEASURED = 2
RING_TAPS = ["t1", "t2", "t3", "rout"]
RING_SLOW_CODE = 1.4
SWEEP_STEP = 0.1
STARTUP_STOP = 120e-9
STARTUP_EDGE = 1e-9
PRESET_EDGE = 2e-9
PRESET_STOP = 60e-9
SETTLED_V = 0.005
SETTLED_SHARE = 0.01
FREQUENCY_C = 1e6
TAPS = ["lin", "t1", "t2", "t3", "t4"]
LOOP_BLOCKS = ["pfd", "cp", "lf", "bias"]
PFD_START = 0.5e-9
PFD_EDGES = 5
GUARD_WAIT = 8e-9

# the loop's own fit: cells at the reference period, read once the starved nodes have settled
LOOP_CELL_CYCLE = 3
LOOP_TRIM_CODES = [0, 1, 2, 4]
LOOP_PFD_EDGES = 3

# the guard trips 3.5 ns after the last fb edge at ss, the slowest corner
LOOP_GUARD_WAIT = 5.5e-9
LOOP_RING_SPAN = 0.8


class FitError(RuntimeError):
    pass


def pin(name, level, node=None):
    node = node or name
    value = "{vdd}" if level else "0"
    return f"v{name} {node}_src 0 {value}\nr{name} {node}_src {node} 100"


def stepped(name, steps, node=None):
    """A pin through 100 ohm that follows (time, level) steps, with 50 ps edges."""
    node = node or name
    level = steps[0][1]
    points = [f"0 {{{level}*vdd}}"]
    for time, new in steps[1:]:
        points.append(f"{time - 25e-12:.5g} {{{level}*vdd}} {time + 25e-12:.5g} {{{new}*vdd}}")
        level = new
    return f"v{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} 100"


def inverter(name, node, supply="vdd"):
    return (f"x{name}n {name} {node} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
            f"x{name}p {name} {node} {supply} {supply} sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 "
            "ad=0.2436 as=0.2436 pd=2.26 ps=2.26")


def section_bench(trims, ring):
    """cell0, one section and the next section's first cell, each tap loaded as in the line."""
    lines = ["vdd vdd 0 {vdd}", "vvctrl vctrl 0 0.85"]
    lines.append("xcell0 lout lin 0 band0 band1 vbn vbp vdd 0 endcell")
    lines.append("xsec lin t1 t2 t3 ring 0 rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd 0 section")
    lines.append("xnext t3 t4 ring band0 band1 vbn vbp vdd 0 endcell")
    lines.append("xlinebias vctrl vdd vbn vbp icp vdd 0 linebias")
    lines.append("xpumpdiode icp icp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58")
    lines.append("crout rout 0 5f")
    for index, tap in enumerate(TAPS):
        kind = "obufi" if index % 2 else "obuf"
        lines.append(f"xbuf{tap} {tap} vdd p{tap} vdd 0 {kind}")
        lines.append(f"cphase{tap} p{tap} 0 50f")
        lines.append(inverter(f"pfdload{tap}", tap))
    lines += [pin("band0", 0), pin("band1", 0)]
    for bit in range(4):
        lines.append(stepped(f"trim{bit}", [(time, code >> bit & 1) for time, code in trims]))
    lines.append(stepped("ring", ring))
    return lines


def cell_delays(data, level, cycle=CELL_CYCLE):
    """Delays of cell 1 to 3 and of the next cell, for one rising and one falling lin edge: [position][rise, fall]."""
    table = np.zeros((4, 2))
    for start_edge in ("rise", "fall"):
        edges = measure.crossings(data["time"], data["lin"], level, start_edge)
        edges = edges[edges > CELL_START]
        # never the first cycle, because the first edge after the operating point finds the bias nodes unsettled
        if edges.size <= cycle:
            raise FitError(f"too few {start_edge} edges on lin")
        previous = edges[cycle]
        for position, tap in enumerate(TAPS[1:]):
            # odd taps invert the lin edge
            out_edge = "fall" if (position % 2 == 0) == (start_edge == "rise") else "rise"
            found = measure.following([previous], measure.crossings(data["time"], data[tap], level, out_edge))[0]
            if not math.isfinite(found):
                raise FitError(f"the {start_edge} lin edge never reached {tap}")
            table[position, 0 if out_edge == "rise" else 1] = found - previous
            previous = found
    return table


def cell_points(bands, full_bands):
    """Indices into VCTRL_POINTS that the cell run measures in each band."""
    every = range(len(VCTRL_POINTS))
    return {band: [index for index in every if index != 1 or band in full_bands] for band in bands}


def run_cells(corner, folder, log, points=None, period=CELL_PERIOD, cycle=CELL_CYCLE):
    """Cell delays against vctrl at trim code 8, in every band by default."""
    points = points or cell_points(BANDS, FULL_POINTS_BANDS)
    lines = section_bench([(0, 8)], [(0, 0)])
    lines.append(f"vin in_src 0 pulse(0 {{vdd}} {CELL_START:.4g} 60p 60p {period / 2 - 60e-12:.4g} {period:.4g})")
    lines.append("rin in_src lout 100")
    # band 0 at 0.5 V and ss takes about 1.3 ns over four cells, so the run holds 1.4 periods past the edge
    stop = CELL_START + (cycle + 1.4) * period
    lines += [".options method=trap", ".control"]
    for band, indices in points.items():
        lines.append(f"alter vband0 dc = {corner.vdd if band & 1 else 0}")
        lines.append(f"alter vband1 dc = {corner.vdd if band & 2 else 0}")
        for index in indices:
            lines.append(f"alter vvctrl dc = {VCTRL_POINTS[index]}")
            lines.append(f"tran 20p {stop:.4g}")
            lines.append(f"wrdata cells_{band}_{index}.txt " + " ".join(f"v({tap})" for tap in TAPS))
            lines.append("destroy all")
    lines.append(".endc")
    blocks = ["endcell", "section", "linebias", "obuf", "obufi"]
    deck = spice.deck(f"model cells at {corner.name}", corner, "\n".join(lines), blocks=blocks)
    _, _, cpu = spice.run(deck, folder, "cells")
    table = np.full((len(BANDS), len(VCTRL_POINTS), 4, 2), np.nan)
    for band, indices in points.items():
        for index in indices:
            data = spice.wrdata(folder / f"cells_{band}_{index}.txt", TAPS)
            table[band, index] = cell_delays(data, corner.vdd / 2, cycle)
    log(f"cells: cpu {cpu:.1f} s")
    return table, cpu


def slowest_ring(cells, vcal):
    """Twice the slowest band's section delay at vcal, from the cell run, with room for code 0, which rings
    up to about a third slower than code 8: an upper bound on the ring periods of the fit."""
    points = [index for index in range(len(VCTRL_POINTS)) if np.all(np.isfinite(cells[0, index]))]
    section = [cells[0, index, :3].sum() / 2 for index in points]
    return 2 * RING_SLOW_CODE * float(np.interp(vcal, [VCTRL_POINTS[index] for index in points], section))


def run_rings(corner, vcal, folder, log, slowest, codes=None, name="rings"):
    """Ring periods of the section alone at vcal: by default codes 8, 0 and 15 in every band and every bit in
    some bands, else the codes given for each band. slowest (s) bounds the longest ring period."""
    # each code gets its own run from the operating point, because a trim step kicks the shared bias rails,
    # which then take several times the bias pole's time constant to settle
    if codes is None:
        codes = {band: TRIM_CODES if band in TRIM_BANDS_FULL else TRIM_CODES[:3] for band in BANDS}
    stop = RING_START + (RING_SETTLE + RING_MEASURED + 1) * slowest
    lines = [line for line in section_bench([(0, TRIM_CODES[0])], [(0, 0), (RING_START, 1)])
             if not line.startswith(("vvctrl", "vtrim"))]
    lines.append(f"vvctrl vctrl 0 {vcal:.4f}")
    lines += [pin(f"trim{bit}", TRIM_CODES[0] >> bit & 1) for bit in range(4)]
    lines.append("vin lout 0 0")
    lines += [".options method=trap", ".control"]
    for band in codes:
        lines.append(f"alter vband0 dc = {corner.vdd if band & 1 else 0}")
        lines.append(f"alter vband1 dc = {corner.vdd if band & 2 else 0}")
        for code in codes[band]:
            for bit in range(4):
                lines.append(f"alter vtrim{bit} dc = {corner.vdd if code >> bit & 1 else 0}")
            lines.append(f"tran 20p {stop:.4g}")
            lines.append(f"wrdata ring_{band}_{code}.txt " + " ".join(f"v({tap})" for tap in RING_TAPS))
            lines.append("destroy all")
    lines.append(".endc")
    blocks = ["endcell", "section", "linebias", "obuf", "obufi"]
    deck = spice.deck(f"model rings at {corner.name}", corner, "\n".join(lines), blocks=blocks)
    _, _, cpu = spice.run(deck, folder, name)
    periods = {}
    for band in codes:
        found = {}
        for code in codes[band]:
            data = spice.wrdata(folder / f"ring_{band}_{code}.txt", RING_TAPS)
            level = corner.vdd / 2
            edges = measure.crossings(data["time"], data["t1"], level, "rise")
            edges = edges[edges > RING_START]
            if edges.size <= RING_SETTLE + RING_MEASURED:
                raise FitError(f"band {band}, code {code}: {edges.size} rising edges of t1, fewer than the "
                               f"{RING_SETTLE} periods of settling and {RING_MEASURED} of the window")
            try:
                half = tuning.ring_half_period(data["time"], [data[tap] for tap in RING_TAPS], level,
                                               edges[RING_SETTLE] - 1e-12)
            except tuning.TuningError as error:
                raise FitError(f"band {band}, code {code}: {error}") from error
            found[code] = 2 * half
        periods[band] = found
        log(f"ring band {band}: " + ", ".join(f"code {code} {value * 1e12:.1f} ps" for code, value in found.items()))
    log(f"{name}: cpu {cpu:.1f} s")
    return periods, cpu


def run_pump(corner, folder, log):
    """Pump currents against vctrl, replica current of linebias, vcal and the PFD's reset pulse."""
    lines = ["vdd vdd 0 {vdd}", "vlinebias vdd_lb 0 {vdd}", "vvctrl vctrl 0 0.85"]
    lines.append("xbias vdd iamp vcal vdd 0 bias")
    lines.append("xlinebias vctrl vdd vbn vbp icp vdd_lb 0 linebias")
    lines.append("xcp up upb dn dnb vdd 0 0 vcal icp iamp vctrl vdd 0 cp")
    lines += [pin("up", 0), pin("upb", 1), pin("dn", 0), pin("dnb", 1)]
    lines += [".control", "op", "print v(vcal) v(icp)"]
    for name, levels in (("idle", (0, 1, 0, 1)), ("up", (1, 0, 0, 1)), ("down", (0, 1, 1, 0))):
        for port, level in zip(("up", "upb", "dn", "dnb"), levels):
            lines.append(f"alter v{port} dc = {corner.vdd if level else 0}")
        lines.append(f"dc vvctrl 0 {corner.vdd:.3f} {SWEEP_STEP}")
        lines.append(f"wrdata pump_{name}.txt i(vvctrl) i(vlinebias)")
        lines.append("destroy all")
    lines.append(".endc")
    deck = spice.deck(f"model pump at {corner.name}", corner, "\n".join(lines), blocks=["bias", "linebias", "cp"])
    text, _, cpu = spice.run(deck, folder, "pump")
    match = re.search(r"v\(vcal\)\s*=\s*([-+\d.eE]+)", text)
    if not match:
        raise FitError("the pump deck printed no vcal")
    vcal = float(match[1])
    sweeps = {}
    for name in ("idle", "up", "down"):
        table = np.loadtxt(folder / f"pump_{name}.txt", ndmin=2)
        sweeps[name] = (table[:, 0], table[:, 1], table[:, 3])
    vctrl = sweeps["idle"][0]
    # ngspice's source current flows into its positive node, so current sourced onto vctrl reads positive
    up = sweeps["up"][1] - sweeps["idle"][1]
    down = -(sweeps["down"][1] - sweeps["idle"][1])
    replica = -sweeps["idle"][2]
    log(f"pump: cpu {cpu:.1f} s, vcal {vcal:.4f} V")
    return {"vcal": float(vcal), "vctrl": vctrl, "up": up, "down": down, "replica": replica}, cpu


def clock_pwl(rises, period, ramp=100e-12):
    """A clock high for half a period after each rise, with linear ramps, as pwl points."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + period / 2
        points.append(f"{rise - ramp / 2:.5g} 0 {rise + ramp / 2:.5g} {{vdd}}")
        points.append(f"{fall - ramp / 2:.5g} {{vdd}} {fall + ramp / 2:.5g} 0")
    return " ".join(points)


def pfd_connections(top=None):
    """Port to net of the PFD in the top level, for the nets that drive its guard."""
    ports = kit.ports("pfd")
    for line in Path(top or kit.ROOT / "spice" / "propel.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xpfd":
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise FitError(f"the top level connects {len(nets)} nets to the PFD's {len(ports)} ports")
            return dict(zip(ports, nets))
    raise FitError("the top level has no instance xpfd")


def guard_kind(top=None):
    """What the PFD's missing-edge guard watches and the enable that clears it, from the netlists.

    A PFD with a clk port times the reference itself, else it times a lone up or down pulse.
    """
    connections = pfd_connections(top)
    watch = "reference" if "clk" in connections else "pulse"
    clear = connections.get("guard", connections.get("en"))
    if clear not in plant.BITS:
        raise FitError(f"the PFD's guard is cleared by {clear}, which is not one of the logic's enables")
    return watch, clear


def run_pfd(corner, folder, log, fref=500e6, edges=PFD_EDGES, wait=GUARD_WAIT):
    """Reset pulse of the PFD with ref and fb in phase, loaded by the pump, then the guard once ref stops."""
    period = 1 / fref
    watch, clear = guard_kind()
    ref = [PFD_START + cycle * period for cycle in range(edges)]
    fb = ref + [ref[-1] + period]
    lines = ["vdd vdd 0 {vdd}", "vvctrl vctrl 0 0.85"]
    lines.append("xbias vdd iamp vcal vdd 0 bias")
    lines.append("xlinebias vctrl vdd vbn vbp icp vdd 0 linebias")
    # en rises after the operating point, so the missing-edge flop starts cleared as it does in the IP
    lines.append(stepped("pfd_en", [(0, 0), (0.2e-9, 1)]))
    outputs = {name: name for name in ("ref", "fb", "up", "upb", "dn", "dnb", "reflost")}
    lines.append(kit.instance("xpfd", "pfd", {**outputs, "en": "pfd_en", "vdd": "vdd", "vss": "0"},
                              defaults={"clk": "ref", "guard": "pfd_en"}))
    lines.append(kit.instance("xcp", "cp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "vdd",
                                            "reflost": "reflost", "preset": "0", "vcal": "vcal", "icp": "icp",
                                            "iamp": "iamp", "vctrl": "vctrl", "vdd": "vdd", "vss": "0"}))
    for name, rises in (("ref", ref), ("fb", fb)):
        lines.append(f"v{name} {name}_src 0 pwl({clock_pwl(rises, period)})")
        lines.append(f"r{name} {name}_src {name} 100")
    stop = fb[-1] + wait
    lines += [".options method=trap", f".tran 10p {stop:.4g}", ".control", "run",
              "wrdata pfd.txt v(up) v(dn) v(ref) v(fb) v(reflost)", ".endc"]
    deck = spice.deck(f"model pfd at {corner.name}", corner, "\n".join(lines), blocks=["bias", "linebias", "pfd", "cp"])
    _, _, cpu = spice.run(deck, folder, "pfd")
    data = spice.wrdata(folder / "pfd.txt", ["up", "dn", "ref", "fb", "reflost"])
    half = corner.vdd / 2

    # reset pulses of the in-phase edges, the first one after en skipped
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(data["time"], data[name], half, "rise")
        falls = measure.crossings(data["time"], data[name], half, "fall")
        rises = rises[(rises > PFD_START + 1.5 * period) & (rises < ref[-1] + period / 2)]
        for rise in rises:
            fall = measure.following([rise], falls)[0]
            if math.isfinite(fall):
                widths.append(fall - rise)
    if len(widths) < 2:
        raise FitError("the PFD gave no reset pulses with ref and fb in phase")
    pulse = float(np.mean(widths))

    # guard: from the lone fb edge, or from the last ref edge where the guard times the reference
    lost = measure.crossings(data["time"], data["reflost"], half, "rise")
    last_ref = measure.crossings(data["time"], data["ref"], half, "fall")[-1]
    last_fb = measure.crossings(data["time"], data["fb"], half, "rise")[-1]
    if lost.size == 0:
        raise FitError(f"reflost never rose within {wait * 1e9:g} ns of the last fb edge")
    if lost[0] < last_ref:
        raise FitError(f"reflost rose at {lost[0] * 1e9:.2f} ns with the reference still running")
    origin = last_ref if watch == "reference" else last_fb
    guard = {"delay": float(lost[0] - origin), "watch": watch, "clear": clear}
    log(f"pfd: cpu {cpu:.1f} s, reset pulse {pulse * 1e12:.1f} ps from {len(widths)} pulses, guard on the "
        f"{watch} trips {guard['delay'] * 1e9:.2f} ns after its last edge ({(lost[0] - ref[-1]) * 1e9:.2f} ns "
        f"after the last rising ref edge), cleared by {clear}")
    return pulse, guard, cpu


def settle_time(time, value, start, tolerance):
    """First time after start from which value stays within tolerance of its final value."""
    final = value[-1]
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        raise FitError("the trace was settled before its enable, so no start-up can be read")
    last = outside[-1]
    if last + 1 >= time.size:
        raise FitError("the trace never settles within the run")
    return float(time[last + 1] - start)


def run_startup(corner, vcal, folder, log, transient=True):
    """Start-up of bias, vcal and linebias from bias_en, preset of vctrl from a rail, the bias pole and C.
    Without transient only the ac run is made, and the start-up times are None."""
    lines = ["vdd vdd 0 {vdd}", f"vhold vhold 0 dc {vcal:.4f} ac 1"]
    lines.append(stepped("bias_en", [(0, 0), (STARTUP_EDGE, 1)]))
    lines.append(stepped("preset", [(0, 0), (PRESET_EDGE, 1)]))
    lines.append("xbias bias_en iamp vcal vdd 0 bias")
    # the line is quiet and its vctrl held, as on the mim while the pump is off
    ports = ("0 lin " + " ".join(f"t{k}" for k in range(1, 14)) + " 0 0 0 0 rout0 rout1 rout2 rout3 ringclk 0 vdd "
             + " ".join("vdd" if bit == 3 else "0" for _ in range(4) for bit in range(4))
             + " vhold bias_en vbn vbp icp vdd 0")
    lines.append(f"xline {ports} line")
    lines.append("xcp 0 vdd 0 vdd 0 0 preset vcal icp iamp vctrl vdd 0 cp")
    # band 0 holds the most charge, so the preset is timed in it
    lines += [pin("lfband0", 0), pin("lfband1", 0)]
    lines.append("xlf vctrl lfband0 lfband1 vdd 0 lf")
    lines.append("cringclk ringclk 0 5f")
    for tap in ["lin"] + [f"t{k}" for k in range(1, 14)]:
        lines.append(f"cload{tap} {tap} 0 4f")
    lines.append("xpfdlin pfdlin lin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    # the filter on its own for its share
    lines.append("xlfalone cnode lfband0 lfband1 vdd 0 lf")
    lines.append("rcnode cnode 0 1e12")
    lines.append("icnode 0 cnode dc 0 ac 1")
    # and the whole of vctrl at vcal, with the gates of linebias and the idle pump on it
    lines.append(f"vctotal ctotal 0 dc {vcal:.4f} ac 1")
    lines.append("xlftotal ctotal lfband0 lfband1 vdd 0 lf")
    lines.append("xlinebiastotal ctotal vdd vbntotal vbptotal icptotal vdd 0 linebias")
    lines.append("xcptotal 0 vdd 0 vdd vdd 0 0 vcal icptotal iamp ctotal vdd 0 cp")
    lines += [".options method=trap", ".control"]
    if transient:
        lines.append(f"tran 1n {STARTUP_STOP:.4g}")
        lines.append("wrdata startup.txt v(vcal) v(iamp) v(vbn) v(vbp)")
        lines.append("destroy all")
    lines.append(f"alter @vbias_en[pwl] = [ 0 {corner.vdd} 1 {corner.vdd} ]")
    if transient:
        lines.append(f"tran 0.5n {PRESET_STOP:.4g} uic")
        lines.append("wrdata preset.txt v(vctrl) v(vcal)")
        lines.append("destroy all")
    for band in BANDS:
        lines.append(f"alter vlfband0 dc = {corner.vdd if band & 1 else 0}")
        lines.append(f"alter vlfband1 dc = {corner.vdd if band & 2 else 0}")
        lines.append("ac dec 20 1e5 1e10")
        lines.append(f"wrdata ac_{band}.txt vm(vbn) vm(vbp) vm(cnode) mag(i(vctotal))")
        lines.append("destroy all")
    lines.append(".endc")
    blocks = ["bias", "cp", "lf", "endcell", "section", "linebias"]
    body = f".include {kit.ROOT / 'spice' / 'line.sp'}\n" + "\n".join(lines)
    deck = spice.deck(f"model start-up at {corner.name}", corner, body, blocks=blocks)
    _, _, cpu = spice.run(deck, folder, "startup")

    times, preset = None, None
    if transient:
        data = spice.wrdata(folder / "startup.txt", ["vcal", "iamp", "vbn", "vbp"])
        times = {}
        for name in ("vcal", "iamp", "vbn", "vbp"):
            tolerance = max(SETTLED_V, SETTLED_SHARE * abs(data[name][-1] - data[name][0]))
            times[name] = settle_time(data["time"], data[name], STARTUP_EDGE, tolerance)
        data = spice.wrdata(folder / "preset.txt", ["vctrl", "vcal"])
        preset = settle_time(data["time"], data["vctrl"] - data["vcal"], PRESET_EDGE, SETTLED_V)

    table = np.loadtxt(folder / "ac_0.txt", ndmin=2)
    frequency = table[:, 0]
    poles = {}
    for name, column in (("vbn", 1), ("vbp", 3)):
        gain = table[:, column]
        low = gain[0]
        below = np.nonzero(gain < low / math.sqrt(2))[0]
        if low <= 0 or below.size == 0:
            raise FitError(f"the ac run of {name} shows no pole below {frequency[-1]:.3g} Hz")
        index = below[0]
        poles[name] = float(np.interp(low / math.sqrt(2), [gain[index], gain[index - 1]],
                                      [frequency[index], frequency[index - 1]]))

    # the filter's share and vctrl in all, band by band
    mims, capacitance = [], []
    for band in BANDS:
        table = np.loadtxt(folder / f"ac_{band}.txt", ndmin=2)
        impedance = float(np.interp(FREQUENCY_C, table[:, 0], table[:, 5]))
        mims.append(1 / (2 * math.pi * FREQUENCY_C * impedance))
        capacitance.append(float(np.interp(FREQUENCY_C, table[:, 0], table[:, 7])) / (2 * math.pi * FREQUENCY_C))
        if not (math.isfinite(capacitance[-1]) and capacitance[-1] > mims[-1]):
            raise FitError(f"vctrl holds {capacitance[-1] * 1e12:.3f} pF in band {band} against "
                           f"{mims[-1] * 1e12:.3f} pF of the filter alone")
    settling = ""
    if transient:
        settling = (", ".join(f"{name} {value * 1e9:.1f} ns" for name, value in times.items())
                    + f", preset from 0 V {preset * 1e9:.1f} ns, ")
    log(f"start-up: cpu {cpu:.1f} s, {settling}bias pole vbn {poles['vbn'] / 1e6:.1f} MHz "
        f"vbp {poles['vbp'] / 1e6:.1f} MHz, filter {', '.join(f'{value * 1e12:.3f}' for value in mims)} pF and "
        f"vctrl in all {', '.join(f'{value * 1e12:.3f}' for value in capacitance)} pF in bands 0 to 3")
    return times, preset, poles, capacitance, cpu


def delay_law(current, delays):
    """Least-squares a, b of delay = a / current + b, over the points measured."""
    current, delays = np.asarray(current), np.asarray(delays)
    keep = np.isfinite(delays)
    current, delays = current[keep], delays[keep]
    matrix = np.column_stack([1 / np.asarray(current), np.ones(len(current))])
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(delays), rcond=None)
    return float(solution[0]), float(solution[1])


def trim_weights(periods):
    """Conductance weight of each trim bit, in units of the code-0 conductance, from ring periods.

    The ring's speed is taken as proportional to 1 + sum of the weights of the bits that are on.
    """
    base = periods[0]
    weights = []
    for bit in range(4):
        code = 1 << bit
        weights.append(base / periods[code] - 1 if code in periods else None)
    return weights


def assemble(corner, cells, rings, pump, pulse, guard, startup, bands=BANDS, shape_band=None, band_rings=None,
             monitor=None):
    """The parameter table. Bands outside `bands` are left empty (None); band_rings then gives the code-8 ring
    period at vcal of every band, which is all that calibration reads of them."""
    times, preset, poles, capacitance = startup
    bands = sorted(bands)
    replica = np.interp(VCTRL_POINTS, pump["vctrl"], pump["replica"])
    laws = [None] * len(BANDS)
    for band in bands:
        laws[band] = [[delay_law(replica, cells[band, :, position, edge]) for edge in range(2)]
                      for position in range(4)]

    # trim weights: every bit from one fully swept band, scaled per band so that code 15 against code 0 matches
    shape_band = TRIM_BANDS_FULL[0] if shape_band is None else shape_band
    full = rings[shape_band]
    shape = trim_weights(full)
    weights = [None] * len(BANDS)
    for band in bands:
        if band == shape_band:
            weights[band] = shape
            continue
        span = rings[band][0] / rings[band][15] - 1
        weights[band] = [value * span / (full[0] / full[15] - 1) for value in shape]

    # ring against the section's own line delay at vcal and code 8, both edges
    ratios = [None] * len(BANDS)
    vcal = pump["vcal"]
    current = float(np.interp(vcal, pump["vctrl"], pump["replica"]))
    for band in bands:
        section = sum(laws[band][position][edge][0] / current + laws[band][position][edge][1]
                      for position in range(3) for edge in range(2))
        ratios[band] = rings[band][8] / section

    table = {
        "generated": "python3 -m model.fit --corner tt --write model/typical.json",
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                   "res": corner.res, "cap": corner.cap},
        "vcal": vcal,
        "window": [0.5, 1.2],
        "replica": {"vctrl": [float(v) for v in pump["vctrl"]], "current": [float(v) for v in pump["replica"]]},
        "cell_law": laws,
        "trim_weight": weights,
        "ring_ratio": ratios,
        "pump": {"vctrl": [float(v) for v in pump["vctrl"]], "up": [float(v) for v in pump["up"]],
                 "down": [float(v) for v in pump["down"]]},
        "capacitance": capacitance,
        "reset_pulse": pulse,
        "guard": guard,
        "bias_pole": min(poles.values()),
        "measured": {"cells": [[[[None if math.isnan(v) else v for v in edge] for edge in position]
                               for position in point] for point in cells.tolist()], "vctrl_points": VCTRL_POINTS,
                     "rings": {str(band): {str(code): value for code, value in found.items()}
                               for band, found in rings.items()}},
    }
    if times is not None:
        table["startup"] = {"bias": max(times["vcal"], times["iamp"]), "linebias": max(times["vbn"], times["vbp"]),
                            "preset": preset}
    if len(bands) < len(BANDS):
        table["bands"] = bands
        table["band_rings"] = [float(band_rings[band]) for band in BANDS]
    if monitor is not None:
        table["monitor"] = {"low": float(monitor[0]), "high": float(monitor[1])}
    return table


def monitor_thresholds(corner, folder, log):
    """vctrl (V) at which the window monitor's low and high flags switch, from its own run at the corner."""
    try:
        from propel import window
    except ImportError as error:
        raise FitError(f"the vctrl window monitor's thresholds cannot be read: propel.window is missing ({error})")
    try:
        low, high = window.thresholds(corner, spice.folder(Path(folder) / "vwin"))
    except (spice.SimulationError, kit.KitError, measure.MeasureError) as error:
        raise FitError(f"the vctrl window monitor's run failed (is the vwin block there?): {error}") from error
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high < corner.vdd):
        raise FitError(f"the window monitor's thresholds {low!r} and {high!r} V are not two levels inside the supply")
    log(f"window monitor: low below {low:.4f} V, high above {high:.4f} V")
    return low, high


def band_choice(rings, fref, log):
    """The band that the calibration rule keeps, read from the code-8 ring periods of every band."""
    from . import calibrate

    def count(section, band, trim):
        return calibrate.ring_count(1 / fref, rings[band][trim])
    try:
        band, total = calibrate.choose_band(count)
    except calibrate.CalibrationError as error:
        raise FitError(f"no band to fit at {fref / 1e6:g} MHz: {error}") from error
    log(f"band {band} kept at {fref / 1e6:g} MHz (sum of counts {total} at code 8)")
    return band


def fit(corner, folder, seed=None, log=None, fref_hz=None):
    """Parameters at a corner from block simulations run now in folder.

    With fref_hz the fit holds only what the loop at that rate reads: the pump, the PFD, the code-8 ring of
    every band, and the cells and trim codes of the band that calibration keeps, with its cells timed at the
    reference period. Otherwise every band, the start-up times and the window monitor are fitted."""
    folder = spice.folder(folder)
    if log is None:
        def log(text):
            with open(folder / "fit.log", "a") as stream:
                stream.write(text + "\n")
    if seed is not None:
        log(f"seed {seed}: the fit runs the nominal devices, every section alike")
    cpu = 0.0
    pump, used = run_pump(corner, folder, log)
    cpu += used
    if fref_hz is None:
        pulse, guard, used = run_pfd(corner, folder, log)
    else:
        pulse, guard, used = run_pfd(corner, folder, log, edges=LOOP_PFD_EDGES, wait=LOOP_GUARD_WAIT)
    cpu += used
    if fref_hz is None:
        monitor = monitor_thresholds(corner, folder, log)
        cells, used = run_cells(corner, folder, log)
        cpu += used
        rings, used = run_rings(corner, pump["vcal"], folder, log, slowest_ring(cells, pump["vcal"]))
        cpu += used
        *startup, used = run_startup(corner, pump["vcal"], folder, log)
        cpu += used
        table = assemble(corner, cells, rings, pump, pulse, guard, startup, monitor=monitor)
    else:
        first, used = run_rings(corner, pump["vcal"], folder, log, LOOP_RING_SPAN / fref_hz,
                                {band: [TRIM_CODES[0]] for band in BANDS}, name="rings_bands")
        cpu += used
        band = band_choice(first, fref_hz, log)
        points = {band: list(range(len(VCTRL_POINTS)))}
        cells, used = run_cells(corner, folder, log, points, period=1 / fref_hz, cycle=LOOP_CELL_CYCLE)
        cpu += used

        # code 0 is the slowest of the band, about a third slower than code 8 at ff, and code 15 is left out
        # because with one band fitted nothing scales the bit weights
        rings, used = run_rings(corner, pump["vcal"], folder, log, 1.5 * first[band][TRIM_CODES[0]],
                                {band: LOOP_TRIM_CODES}, name="rings_trims")
        cpu += used
        rings[band].update(first[band])
        *startup, used = run_startup(corner, pump["vcal"], folder, log, transient=False)
        cpu += used
        table = assemble(corner, cells, rings, pump, pulse, guard, startup, bands=[band], shape_band=band,
                         band_rings={key: value[TRIM_CODES[0]] for key, value in first.items()})
    log(f"fit: cpu {cpu:.1f} s")
    table["generated"] = f"python3 -m model.fit --corner {corner.name} --write PATH"
    result = params.Parameters(table)
    result.cpu_s = cpu
    return result


def running_line(p, band, trims, vctrl, delays, log=None):
    """The parameters with the kept band's line refitted to D (s) of the running line at vctrl (V).

    Both terms of every cell law of the band are scaled, one factor for the a / I terms and one for the fixed
    terms, so that the line at these trims meets the measured delays in the least-squares sense. The ring ratio
    is scaled back, so the code-8 ring at vcal, which calibration reads, is unchanged."""
    vctrl = np.asarray(vctrl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != delays.shape or vctrl.size < 3:
        raise FitError("the running line needs D at three or more control points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise FitError("the running line's control points and delays must be finite, the delays positive")
    if np.unique(np.round(vctrl, 4)).size < 3:
        raise FitError("the running line needs three distinct control points")
    order = np.argsort(vctrl)
    if delays[order][-1] >= delays[order][0]:
        raise FitError("the running line's delay does not fall from its lowest control point to its highest")
    parts = np.array([p.line_parts(band, trims, value) for value in vctrl])
    scale, *_ = np.linalg.lstsq(parts, delays, rcond=None)
    if not (np.all(np.isfinite(scale)) and scale[0] > 0):
        raise FitError(f"the running line gives scale factors {scale[0]:.3f} and {scale[1]:.3f}, and the current "
                       "term must stay positive")
    residual = delays - parts @ scale
    before = delays - parts.sum(axis=1)

    table = json.loads(json.dumps(p.table))
    law = np.asarray(table["cell_law"][band], dtype=float)
    law[..., 0] *= scale[0]
    law[..., 1] *= scale[1]
    table["cell_law"][band] = law.tolist()
    section_old = p.section_delay(0, band, params.TRIM_MID, p.vcal) / (1 + p.skew[0])
    table["running_line"] = {"band": int(band), "trims": [int(code) for code in trims],
                             "vctrl": vctrl.tolist(), "delay": delays.tolist(),
                             "scale": [float(scale[0]), float(scale[1])]}
    try:
        result = params.Parameters(table, p.skew)
    except params.ParameterError as error:
        raise FitError(f"the running line's refit is not a valid model: {error}") from error
    section_new = result.section_delay(0, band, params.TRIM_MID, p.vcal) / (1 + p.skew[0])
    table["ring_ratio"][band] = float(table["ring_ratio"][band]) * section_old / section_new
    result = params.Parameters(table, p.skew)
    result.cpu_s = getattr(p, "cpu_s", math.nan)
    if log:
        log(f"running line, band {band}: current terms x{scale[0]:.4f}, fixed terms x{scale[1]:.4f}; the block "
            f"fit missed by {', '.join(f'{value * 1e12:+.1f}' for value in -before)} ps and the refit misses by "
            f"{', '.join(f'{value * 1e12:+.1f}' for value in -residual)} ps at "
            f"{', '.join(f'{value:.3f}' for value in vctrl)} V")
    return result, float(np.max(np.abs(residual)))


def main():
    parser = argparse.ArgumentParser(description="Fit the edge model at one corner.")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--write", default=None, help="JSON file for the parameters")
    parser.add_argument("--fref-mhz", type=float, default=None,
                        help="fit only what the loop reads at this rate (the loop bench's own fit)")
    options = parser.parse_args()
    corner = kit.corner(options.corner)
    folder = Path(options.folder or kit.ROOT / "build" / "model" / f"fit_{corner.name}")

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        result = fit(corner, folder, log=log, fref_hz=options.fref_mhz * 1e6 if options.fref_mhz else None)
    except (spice.SimulationError, measure.MeasureError, FitError, params.ParameterError) as error:
        raise SystemExit(f"model.fit: {error}")
    if options.write:
        table = dict(result.table)
        table["generated"] = f"python3 -m model.fit --corner {corner.name} --write {options.write}"
        Path(options.write).write_text(json.dumps(table, indent=1) + "\n")
    print(f"cpu_s = {result.cpu_s:.1f}")


if __name__ == "__main__":
    main()
