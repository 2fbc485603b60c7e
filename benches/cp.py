#!/usr/bin/env python3
"""Charge pump fed from linebias: up and down currents across the control window, the step on vctrl when cp_en
rises with ref and fb in phase, preset settling, and the charge a cycle for unequal up and down pulses."""

import functools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, pump, spice  # noqa: E402

SPICE = kit.ROOT / "spice"
WINDOW = (0.5, 1.2, 0.05)
STATES = {"up": (1, 0, 0), "dn": (0, 1, 0), "idle": (0, 0, 0), "lost": (1, 0, 1)}
START_BAND = 0
PRESET_END = 6e-9
GUARD_RISE = 1.5e-9
CP_DELAY_CYCLES = 8
STEP_CYCLES = 40
PRESET_START = 5e-9
PRESET_STOP = 125e-9
FLOAT_END = 225e-9
SETTLE = 0.01
CHARGE_POINTS = (1.1,)
OFFSETS = (-40e-12, 0.0, 40e-12)
OVERLAP = 290e-12
EDGE = 150e-12
CYCLES = 5
SKIPPED = 1


def pins(levels):
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {'{vdd}' if level else 0}")
        lines.append(f"r{name} {name}_src {name} 100")
    return lines


def band_ports():
    return [port for port in pump.ports(SPICE / "linebias.sp", "linebias") if port.startswith("band")]


def filter_bands():
    """Bands of the loop filter, 1 for a filter that ignores the band."""
    return 1 << len([port for port in pump.ports(SPICE / "lf.sp", "lf") if port.startswith("band")])


def filter_lines(band):
    """The loop filter on vctrl in this band, its band pins driven apart from linebias's."""
    levels = {f"lfband{bit}": band >> bit & 1 for bit in range(filter_bands().bit_length() - 1)}
    nodes = {"vctrl": "vctrl", "vdd": "vdd_pump", "vss": "0", **{name[2:]: name for name in levels}}
    return pins(levels) + [kit.instance("xlf", "lf", nodes)]


def common(corner, band=START_BAND):
    """Supplies, the bias block, linebias on vctrl and the pump, with icp through a meter."""
    nodes = {"vctrl": "vctrl", "en": "bias_en", "vbn": "vbn", "vbp": "vbp", "icp": "icp_line",
             "vdd": "vdd_line", "vss": "0"}
    levels = {"bias_en": 1}
    for port in band_ports():
        nodes[port] = port
        levels[port] = 1 if band & (1 << int(port[4:])) else 0
    return ([f".param vdd={corner.vdd}", "vpump vdd_pump 0 {vdd}", "vline vdd_line 0 {vdd}"] + pins(levels)
            + ["xbias bias_en iamp vcal vdd_pump 0 bias",
               pump.instance("xlinebias", SPICE / "linebias.sp", "linebias", nodes), "vicp icp_line icp 0",
               "xcp up upb dn dnb en reflost preset vcal icp iamp vctrl vdd_pump 0 cp"])


def static_deck(corner):
    lines = common(corner) + pins({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, "preset": 0, "reflost": 0})
    lines += ["vvctrl vctrl 0 0.85", ".control"]
    start, stop, step = WINDOW
    bands = range(1 << len(band_ports()))
    for band in bands:
        for port in band_ports():
            lines.append(f"alter v{port} dc = {corner.vdd if band & (1 << int(port[4:])) else 0}")
        for state, (up, dn, lost) in STATES.items():
            lines += [f"alter vreflost dc = {corner.vdd * lost}",
                      f"alter vup dc = {corner.vdd * up}", f"alter vupb dc = {corner.vdd * (1 - up)}",
                      f"alter vdn dc = {corner.vdd * dn}", f"alter vdnb dc = {corner.vdd * (1 - dn)}",
                      f"dc vvctrl {start} {stop + step / 2:.4g} {step}",
                      f"wrdata static_{band}_{state}.txt i(vvctrl) v(xcp.dump) i(vpump) i(vicp) v(vcal)",
                      "destroy all"]
    lines.append(".endc")
    return lines, bands


def start_deck(corner, period, band):
    """ref and fb from one source through equal paths, preset ending with pfd_en rising, cp_en eight cycles on.
    The guard rises once the clock runs, as bias_en does in the IP, so the missing-edge timer starts cleared."""
    cp_on = PRESET_END + CP_DELAY_CYCLES * period
    stop = cp_on + (STEP_CYCLES + 1) * period
    lines = common(corner, band)
    lines += [f"vclock clock 0 pulse(0 {{vdd}} {period / 4:.4g} 40p 40p {period / 2 - 40e-12:.4g} {period:.4g})",
              "rref clock ref 100", "rfb clock fb 100", "rclk clock clk 100",
              f"vpreset preset_src 0 pulse({{vdd}} 0 {PRESET_END - 20e-12:.4g} 40p 40p 1 2)",
              "rpreset preset_src preset 100",
              f"vpfden pfd_en_src 0 pulse(0 {{vdd}} {PRESET_END - 20e-12:.4g} 40p 40p 1 2)",
              "rpfden pfd_en_src pfd_en 100",
              f"ven en_src 0 pulse(0 {{vdd}} {cp_on - 20e-12:.4g} 40p 40p 1 2)", "ren en_src en 100",
              f"vguard guard_src 0 pulse(0 {{vdd}} {GUARD_RISE - 20e-12:.4g} 40p 40p 1 2)", "rguard guard_src guard 100",
              "xpfd ref fb clk pfd_en guard up upb dn dnb reflost vdd_pump 0 pfd"]
    lines += filter_lines(band)
    lines += [".options method=trap", ".control", f"tran 20p {stop:.6g} 0 20p",
              "wrdata start.txt v(vctrl) v(en) v(reflost) i(vpump) i(vicp) v(vcal)", ".endc"]
    return lines, cp_on


def preset_deck(corner, start, band):
    lines = common(corner, band) + pins({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 0, "reflost": 0})
    lines += [f"vpreset preset_src 0 pulse(0 {{vdd}} {PRESET_START - 20e-12:.4g} 40p 40p "
              f"{PRESET_STOP - PRESET_START:.4g} 1)", "rpreset preset_src preset 100",
              f".ic v(vctrl)={start}"]
    lines += filter_lines(band)
    # a maximum step just off a round figure, because ngspice stops on a vanishing last step after a quiet stretch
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


def charge_deck(corner, period, vctrl, band):
    delay = period / 2
    up, dn = pulses(period, delay)
    stop = delay + len(OFFSETS) * CYCLES * period
    lines = common(corner, band) + pins({"en": 1, "preset": 0, "reflost": 0})
    lines += [f"vup up_src 0 pwl({pwl(up, corner.vdd)})", "rup up_src up 100",
              f"vupb upb_src 0 pwl({pwl(up, corner.vdd, True)})", "rupb upb_src upb 100",
              f"vdn dn_src 0 pwl({pwl(dn, corner.vdd)})", "rdn dn_src dn 100",
              f"vdnb dnb_src 0 pwl({pwl(dn, corner.vdd, True)})", "rdnb dnb_src dnb 100",
              f"vvctrl vctrl 0 {vctrl}", ".options method=trap", ".control",
              f"tran 10p {stop:.6g} 0 10p", "wrdata charge.txt i(vvctrl) i(vpump)", ".endc"]
    return lines, delay


def settle_time(time, value, begin, end, target, band):
    """(time after begin at which value enters and stays within band of target until end, value at end)."""
    final = float(np.interp(end, time, value))
    window = (time >= begin) & (time <= end)
    outside = np.nonzero(np.abs(value[window] - target) > band)[0]
    if outside.size == 0:
        raise measure.MeasureError("the value was already settled when the step began")
    last = outside[-1]
    if last + 1 >= np.count_nonzero(window):
        raise measure.MeasureError("the value never settled within the window")
    return float(time[window][last + 1] - begin), final


def preset_outcome(time, value, begin, end, target, band):
    """(settling time after begin, or None where value ends outside band of target, and value at end less
    target). A run that never leaves the band, or has no samples in the window, is refused."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or np.count_nonzero((time >= begin) & (time <= end)) < 2:
        raise measure.MeasureError("too few samples of the preset window")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("vctrl holds a value that is not a number")
    miss = float(np.interp(end, time, value)) - target
    if abs(miss) > band:
        return None, miss
    taken, _ = settle_time(time, value, begin, end, target, band)
    return taken, miss


def main():
    options = bench.arguments(__doc__).parse_args()
    corner, fref, _, folder = bench.setup("cp", options)
    period = 1 / fref
    note = functools.partial(bench.note, folder)
    note("icp from linebias on vctrl, iamp and vcal from the bias block")

    # static currents from the held vctrl, every band
    lines, bands = static_deck(corner)
    deck = spice.deck(f"propel cp static at {corner.name}", corner, "\n".join(lines), blocks=["cp", "bias", "linebias"])
    _, _, cpu = spice.run(deck, folder, "static")
    note(f"cpu time, static: {cpu:.1f} s")
    names = ["i", "dump", "supply", "icp", "vcal"]
    worst, worst_at, currents, icps = 0.0, None, {}, {}
    for band in bands:
        runs = {state: spice.wrdata(folder / f"static_{band}_{state}.txt", names) for state in STATES}
        vctrl = runs["up"]["time"]
        if vctrl.size < 10 or not np.allclose(vctrl, runs["dn"]["time"]):
            raise measure.MeasureError("the static sweeps hold different or too few points")
        current_up, current_dn = runs["up"]["i"], -runs["dn"]["i"]
        share, where = pump.mismatch(vctrl, current_up, current_dn)
        if share >= worst:
            worst, worst_at = share, (band, where)
        vcal = float(np.mean(runs["idle"]["vcal"]))
        icp = float(np.interp(vcal, vctrl, runs["idle"]["icp"]))
        mean = (current_up + current_dn) / 2
        currents[band], icps[band] = (vctrl, mean), icp
        note(f"band {band}: icp {icp * 1e6:.2f} uA and pump {float(np.interp(vcal, vctrl, mean)) * 1e6:.2f} uA at "
             f"vcal {vcal:.4f} V, {mean[0] * 1e6:.2f} to {mean[-1] * 1e6:.2f} uA over the window, "
             f"mismatch {share * 100:.2f} % at worst (vctrl {where:.2f} V)")
        for point, up, dn in zip(vctrl, current_up, current_dn):
            note(f"  vctrl {point:.2f} V: up {up * 1e6:.2f} uA, down {dn * 1e6:.2f} uA")
        note(f"  idle leakage into vctrl {np.max(np.abs(runs['idle']['i'])) * 1e9:.2f} nA, with reflost high "
             f"{np.max(np.abs(runs['lost']['i'])) * 1e9:.2f} nA at worst")
        offset = runs["idle"]["dump"] - vctrl
        note(f"  amplifier offset when idle {offset[np.argmax(np.abs(offset))] * 1e3:+.1f} mV at worst")
        if band == START_BAND:
            pump_at_vcal, icp_at_vcal = float(np.interp(vcal, vctrl, mean)), icp
            supply = -float(np.interp(vcal, vctrl, runs["idle"]["supply"]))
    note(f"worst mismatch in band {worst_at[0]} at vctrl {worst_at[1]:.2f} V")
    note(f"vcal {vcal:.4f} V, pump supply when idle {supply * 1e6:.1f} uA at vcal in band {START_BAND}")

    # printed at once, because a pump this far off can upset the later runs
    bench.figure("mismatch_pct", worst * 100)
    bench.figure("icp_ua", icp_at_vcal * 1e6)
    bench.figure("pump_ua", pump_at_vcal * 1e6)
    bench.figure("vcal_v", vcal)

    # the transients run in the start band, in the band of the largest icp and in the filter's last band, which
    # holds the least charge
    largest = max(icps, key=icps.get)
    checked = sorted({START_BAND, largest, filter_bands() - 1})
    # the charge runs hold no filter, so they run only in the bands that change the pump's currents
    charged = [band for band in checked if band in currents]
    note(f"start and preset runs in band {' and '.join(map(str, checked))}, "
         f"charge runs in band {' and '.join(map(str, charged))}")

    # cp_en after preset, ref and fb in phase
    steps = []
    for band in checked:
        run = f"start_{band}"
        lines, cp_on = start_deck(corner, period, band)
        deck = spice.deck(f"propel cp start at {corner.name}", corner, "\n".join(lines),
                          blocks=["cp", "bias", "linebias", "pfd", "lf"])
        _, _, cpu = spice.run(deck, folder / run, "start")
        note(f"cpu time, {run}: {cpu:.1f} s")
        data = spice.wrdata(folder / run / "start.txt", ["vctrl", "en", "reflost", "supply", "icp", "vcal"])
        time = data["time"]
        rise = measure.crossings(time, data["en"], corner.vdd / 2, "rise")
        if rise.size != 1:
            raise measure.MeasureError(f"cp_en rose {rise.size} times in band {band}")
        if np.any(data["reflost"] > corner.vdd / 2):
            raise SystemExit(f"cp: reflost rose with the reference running in band {band}")
        start_value = float(np.interp(rise[0], time, data["vctrl"]))
        step = pump.start_step(time, data["vctrl"], rise[0], period, STEP_CYCLES)
        steps.append(step)
        note(f"start in band {band}: vctrl {start_value:.4f} V at cp_en (vcal {np.mean(data['vcal']):.4f} V), "
             f"largest step {step * 1e3:+.2f} mV over {STEP_CYCLES} cycles, sampled once a cycle")
        running = time > time[-1] - 20 * period
        span = time[running][-1] - time[running][0]
        power = -float(np.trapezoid(data["supply"][running], time[running])) / span * corner.vdd
        line_share = float(np.trapezoid(data["icp"][running], time[running])) / span * corner.vdd
        note(f"band {band}: pfd, pump and bias supply with ref and fb in phase: {power * 1e3:.3f} mW, icp from "
             f"the line supply {line_share * 1e3:.3f} mW more")
        if band == START_BAND:
            start_power = power
    bench.figure("start_step_mv", max(abs(step) for step in steps) * 1e3)
    bench.figure("power_mw", start_power * 1e3)

    # preset from each rail, then the float with en low
    settle, misses = [], []
    for band in checked:
        for start in (0.0, corner.vdd):
            run = f"preset_{'low' if start == 0 else 'high'}_{band}"
            deck = spice.deck(f"propel cp preset at {corner.name}", corner,
                              "\n".join(preset_deck(corner, start, band)), blocks=["cp", "bias", "linebias", "lf"])
            _, _, cpu = spice.run(deck, folder / run, run)
            note(f"cpu time, {run}: {cpu:.1f} s")
            data = spice.wrdata(folder / run / "preset.txt", ["vctrl", "vcal", "preset", "supply"])
            time = data["time"]
            began = measure.crossings(time, data["preset"], corner.vdd / 2, "rise")
            ended = measure.crossings(time, data["preset"], corner.vdd / 2, "fall")
            if began.size != 1 or ended.size != 1:
                raise measure.MeasureError("preset did not rise and fall once")
            vcal_now = float(np.interp(ended[0] - 2e-9, time, data["vcal"]))
            taken, miss = preset_outcome(time, data["vctrl"], began[0], ended[0] - 1e-9, vcal_now, SETTLE * vcal_now)
            misses.append(miss)
            final = vcal_now + miss
            released = float(np.interp(ended[0] + 5e-9, time, data["vctrl"]))
            drift = (f"steps {(released - final) * 1e3:+.2f} mV as preset falls, drifts "
                     f"{(data['vctrl'][-1] - released) * 1e3:+.2f} mV in {(time[-1] - ended[0] - 5e-9) * 1e9:.0f} ns "
                     f"with en low")

            # a preset that ends outside the band has no settling time, and is reported by its miss
            if taken is None:
                note(f"{run}: vctrl ends at {final:.4f} V, {miss * 1e3:+.1f} mV from vcal ({vcal_now:.4f} V), "
                     f"outside the {SETTLE:.0%} band, {drift}")
                continue
            settle.append(taken)
            note(f"{run}: vctrl settles to {final:.4f} V (vcal {vcal_now:.4f} V) in {taken * 1e9:.1f} ns, {drift}")
    bench.figure("preset_miss_mv", max(misses, key=abs) * 1e3)
    if len(settle) == len(misses):
        bench.figure("preset_ns", max(settle) * 1e9)

    # charge a cycle against the pulse width difference, from the static currents of the same band
    worst_charge = 0.0
    for band in charged:
        for point in CHARGE_POINTS:
            run = f"charge_{point:g}_{band}"
            lines, delay = charge_deck(corner, period, point, band)
            deck = spice.deck(f"propel cp charge at {corner.name}", corner, "\n".join(lines),
                              blocks=["cp", "bias", "linebias"])
            _, _, cpu = spice.run(deck, folder / run, run)
            note(f"cpu time, {run}: {cpu:.1f} s")
            data = spice.wrdata(folder / run / "charge.txt", ["i", "supply"])
            current = float(np.interp(point, *currents[band]))
            scale = current * max(abs(offset) for offset in OFFSETS)
            for group, offset in enumerate(OFFSETS):
                start = delay + (group * CYCLES + SKIPPED) * period - period / 4
                charge = pump.charge_per_cycle(data["time"], data["i"], start, period, CYCLES - SKIPPED)
                error = abs(charge - current * offset) / scale
                worst_charge = max(worst_charge, error)
                note(f"band {band}, vctrl {point} V, offset {offset * 1e12:+.0f} ps: {charge * 1e15:+.3f} fC a cycle "
                     f"against {current * offset * 1e15:+.3f} fC, error {error * 100:.1f} %")

    bench.figure("charge_error_pct", worst_charge * 100)
    bench.report_cpu(folder)


if __name__ == "__main__":
    bench.run("cp", main, ["mismatch_pct", "start_step_mv", "preset_miss_mv", "charge_error_pct"])
