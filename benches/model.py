#!/usr/bin/env python3
"""Edge model fitted at the corner: jitter, relock, false locks and loop bandwidth."""

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, kit, measure, spice  # noqa: E402
from model import calibrate, fit, jitter, loop, params, sequence  # noqa: E402

RATES = (400e6, 500e6, 600e6)
START_TRIMS = (0, params.TRIM_MID, params.TRIM_CODES - 1)
FALSE_LOCK_CLK8 = 700
RELOCK_CLK8 = 400
END_CYCLES = 8


def start_voltages(p):
    return {"0 V": 0.0, "vcal": p.vcal, "vdd": p.vdd}


def relock(p, log):
    """Worst reference cycles from wake to within 20 ps, codes from calibration at each rate."""
    worst = 0
    for fref in RATES:
        band, trims, fails = calibrate.calibrate(p, fref)
        held = loop.lock_vctrl(p, fref, band, trims)
        outcome = sequence.run(p, fref, band, trims, held, start="wake", clk8_cycles=RELOCK_CLK8)
        cycles = sequence.settled_cycle(outcome.error)
        if cycles is None or not outcome.locked:
            raise SystemExit(f"model: no relock at {fref / 1e6:g} MHz within {RELOCK_CLK8} clk8 cycles")
        log(f"relock at {fref / 1e6:g} MHz: band {band}, trims {trims}, sect_fail {fails}, vctrl held {held:.3f} V, "
            f"settling count {outcome.settle_cycles} clk8, within 20 ps from cycle {cycles}")
        worst = max(worst, cycles)
    return worst


def false_locks(p, log):
    """Start codes whose run does not end at D = T within 20 ps."""
    count, runs = 0, 0
    for fref in RATES:
        for band in range(params.BANDS):
            for trim in START_TRIMS:
                for name, vctrl in start_voltages(p).items():
                    outcome = sequence.run(p, fref, band, [trim] * params.SECTIONS, vctrl, start="lock",
                                           clk8_cycles=FALSE_LOCK_CLK8)
                    runs += 1
                    tail = outcome.error[np.isfinite(outcome.error)][-END_CYCLES:]
                    good = tail.size == END_CYCLES and np.all(np.abs(tail) <= sequence.LOCK_TOLERANCE)
                    if not good:
                        count += 1
                        last = tail[-1] * 1e12 if tail.size else math.nan
                        log(f"false lock: {fref / 1e6:g} MHz, band {band}, trims {trim}, vctrl {name}: "
                            f"ends at D - T = {last:.1f} ps, locked {int(outcome.locked)}, "
                            f"restarts {outcome.restarts}, calibrations {outcome.calibrations}")
    log(f"false-lock sweep: {runs} start codes, {count} not locked at D = T")
    return count


def widest_bandwidth(p, log):
    widest = 0.0
    for fref in RATES:
        for band in range(params.BANDS):
            trims = [params.TRIM_MID] * params.SECTIONS
            try:
                vctrl = loop.lock_vctrl(p, fref, band, trims)
            except loop.LoopError:
                continue
            value = loop.bandwidth(p, fref, band, trims)
            log(f"bandwidth at {fref / 1e6:g} MHz, band {band}: {value / 1e6:.2f} MHz (lock at {vctrl:.3f} V, "
                f"gain a cycle {loop.loop_gain(p, fref, band, trims, vctrl):.3f})")
            widest = max(widest, value)
    if widest == 0:
        raise SystemExit("model: no band locks at any rate, so no bandwidth can be measured")
    return widest


def jitter_rms(corner, p, folder, log):
    """Worst jitter over the rates, each in its calibrated band; device noise and kicks taken at 500 MHz."""
    band, trims, _ = calibrate.calibrate(p, 500e6)
    vctrl = loop.lock_vctrl(p, 500e6, band, trims)
    sources = jitter.run_noise(corner, p, band, vctrl, folder, log)
    kicks = jitter.run_kicks(corner, p, band, vctrl, folder, log)
    worst, worst_parts, worst_rate = -1.0, None, None
    for fref in RATES:
        band, trims, _ = calibrate.calibrate(p, fref)
        parts = jitter.spectrum(p, fref, band, trims, sources, kicks, corner.temp)
        total = jitter.integrate(sources.frequency, sum(parts.values()))
        log(f"jitter at {fref / 1e6:g} MHz (estimate): {total * 1e12:.3f} ps rms, "
            + ", ".join(f"{name} {jitter.integrate(sources.frequency, part) * 1e12:.3f} ps"
                        for name, part in parts.items()))
        if total > worst:
            worst, worst_parts, worst_rate = total, parts, fref
    path = folder / f"phase_noise_{corner.name}.png"
    jitter.plot(sources.frequency, worst_parts, worst_rate, path)
    log(f"phase noise by source at {worst_rate / 1e6:g} MHz: {path}")
    return worst, sources.cpu + kicks.cpu


def main():
    options = bench.arguments("Edge model fitted at the corner.", rate=False).parse_args()
    corner, _, seed, folder = bench.setup("model", options)

    def log(text):
        bench.note(folder, text)

    started = time.process_time()
    try:
        p = fit.fit(corner, folder / "fit", seed=seed, log=log)
        cpu = p.cpu_s
        log(f"fit at {corner.name}: vcal {p.vcal:.4f} V, mim {p.capacitance * 1e12:.3f} pF, reset pulse "
            f"{p.reset_pulse * 1e12:.1f} ps, bias pole {p.bias_pole / 1e6:.1f} MHz, start-up bias "
            f"{p.startup_bias * 1e9:.1f} ns, linebias {p.startup_linebias * 1e9:.1f} ns, preset {p.startup_preset * 1e9:.1f} ns")
        log("jitter is an estimate: .noise at the cells' switching bias and the pump's reset, impulse sensitivity "
            "from charge kicks, through the loop's transfer, 100 kHz to 250 MHz, reference jitter excluded")
        value, used = jitter_rms(corner, p, folder, log)
        cpu += used
        bandwidth = widest_bandwidth(p, log)
        cycles = relock(p, log)
        locks = false_locks(p, log)
    except (spice.SimulationError, measure.MeasureError, fit.FitError, params.ParameterError, loop.LoopError,
            calibrate.CalibrationError, jitter.JitterError) as error:
        raise SystemExit(f"model: {error}")
    log(f"python time of the model: {time.process_time() - started:.1f} s")

    bench.figure("jitter_rms_ps", value * 1e12)
    bench.figure("relock_cycles", cycles)
    bench.figure("false_locks", locks)
    bench.figure("bandwidth_max_mhz", bandwidth / 1e6)
    bench.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
