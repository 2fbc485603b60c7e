#!/usr/bin/env python3
"""Edge model fitted at the corner: jitter, relock, false locks, loop bandwidth and the bias pole's margin."""

import json
import math
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import bench, measure, spice  # noqa: E402
from model import calibrate, fit, jitter, loop, params, plant, sequence  # noqa: E402

RATES = sequence.RATES
RELOCK_CLK8 = 400
FIGURES = ("jitter_rms_ps", "relock_cycles", "false_locks", "bandwidth_max_mhz", "pole_ratio", "cpu_s")
ERRORS = (spice.SimulationError, measure.MeasureError, fit.FitError, params.ParameterError, loop.LoopError,
          calibrate.CalibrationError, jitter.JitterError, sequence.SequenceError, plant.PlantError)


def relock(p, log):
    """Worst reference cycles from the falling sleep to within 20 ps for good, codes from calibration."""
    counts = sequence.logic_counts()
    worst, missed = 0, []
    for fref in RATES:
        band, trims, fails = calibrate.calibrate(p, fref)
        try:
            held = loop.lock_vctrl(p, fref, band, trims)
        except loop.LoopError as error:
            missed.append(f"no relock at {fref / 1e6:g} MHz in the calibrated band {band}: {error}")
            continue
        outcome = sequence.run(p, fref, band, trims, held, start="wake", clk8_cycles=RELOCK_CLK8)
        cycles = sequence.settled_cycle(outcome.error)
        if cycles is None or not outcome.locked:
            missed.append(f"no relock at {fref / 1e6:g} MHz within {RELOCK_CLK8} clk8 cycles")
            continue
        ready = max(p.startup_bias, p.startup_linebias) * fref
        log(f"relock at {fref / 1e6:g} MHz: band {band}, trims {trims}, sect_fail {fails}, vctrl held {held:.3f} V, "
            f"bias ready {ready:.0f} T after bias_en against a settling count of {counts['settle']} clk8 "
            f"({8 * counts['settle']} T), within 20 ps from cycle {cycles}")
        worst = max(worst, cycles)
    if missed:
        raise loop.LoopError("; ".join(missed))
    return worst


def false_locks(p, log):
    return sequence.false_locks(p, log, RATES)[0]


def jitter_rms(corner, p, folder, log, plot_path):
    """Worst jitter over the rates, each in its calibrated band; device noise and kicks taken at 500 MHz."""
    band, trims, _ = calibrate.calibrate(p, 500e6)
    vctrl = loop.lock_vctrl(p, 500e6, band, trims)
    sources = jitter.run_noise(corner, p, band, vctrl, folder, log)
    kicks = jitter.run_kicks(corner, p, band, vctrl, folder, log)
    worst, worst_parts, worst_rate, missed = None, None, None, []
    for fref in RATES:
        band, trims, _ = calibrate.calibrate(p, fref)
        try:
            parts = jitter.spectrum(p, fref, band, trims, sources, kicks, corner.temp)
        except loop.LoopError as error:
            missed.append(f"no jitter at {fref / 1e6:g} MHz in the calibrated band {band}: {error}")
            continue
        # edges at fref carry no offset above fref / 2, whose noise is already folded below it
        high = min(jitter.HIGH, fref / 2)
        total = jitter.integrate(sources.frequency, sum(parts.values()), high=high)
        log(f"jitter at {fref / 1e6:g} MHz in band {band} (estimate, to {high / 1e6:g} MHz): {total * 1e12:.3f} ps "
            f"rms, " + ", ".join(f"{name} {jitter.integrate(sources.frequency, part, high=high) * 1e12:.3f} ps"
                                 for name, part in parts.items()))
        if worst is None or total > worst:
            worst, worst_parts, worst_rate = total, parts, fref
    if worst is not None:
        path = folder / f"phase_noise_{corner.name}.png"
        jitter.plot(sources.frequency, worst_parts, worst_rate, path)
        log(f"phase noise by source at {worst_rate / 1e6:g} MHz: {path}")
        if plot_path:
            plot_path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, plot_path)
            log(f"phase noise plot copied to {plot_path}")
    if missed:
        raise jitter.JitterError("; ".join(missed))
    if not (math.isfinite(worst) and worst > 0):
        raise jitter.JitterError(f"the jitter estimate came out as {worst!r} s")
    return worst


def main():
    parser = bench.arguments(__doc__, rate=False)
    parser.add_argument("--plot", type=Path, help="also write the phase noise plot here")
    options = parser.parse_args()
    corner, _, seed, folder = bench.setup("model", options)
    failures = []

    def log(text):
        bench.note(folder, text)

    def measured(name, scale, step, *args):
        # each figure stands alone, so one that cannot be measured leaves the others printed
        try:
            value = step(*args)
        except ERRORS as error:
            failures.append(f"{name}: {error}")
            log(f"{name} not measured: {error}")
            return None
        except SystemExit as error:
            failures.append(f"{name}: {error.code}")
            log(f"{name} not measured: {error.code}")
            return None
        bench.figure(name, value * scale)
        return value

    def body():
        started = time.process_time()
        try:
            p = fit.fit(corner, folder / "fit", seed=seed, log=log)
        except ERRORS as error:
            raise SystemExit(f"model: {error}")
        (folder / "fit" / "parameters.json").write_text(json.dumps(p.table, indent=1) + "\n")
        held = ", ".join(f"{p.capacitance(band) * 1e12:.3f}" for band in range(params.BANDS))
        log(f"fit at {corner.name}: vcal {p.vcal:.4f} V, vctrl {held} pF in bands 0 to 3, reset pulse "
            f"{p.reset_pulse * 1e12:.1f} ps, bias pole {p.bias_pole / 1e6:.1f} MHz, start-up bias "
            f"{p.startup_bias * 1e9:.1f} ns, linebias {p.startup_linebias * 1e9:.1f} ns, preset "
            f"{p.startup_preset * 1e9:.1f} ns, guard {p.guard_delay * 1e9:.2f} ns on the {p.guard_watch}")
        log(f"jitter is an estimate: device noise from .noise at {len(jitter.EDGE_POINTS)} bias points of a "
            f"cell's edge and at the bias and pump operating points, delay sensitivities from "
            f"{2 * jitter.KICKS_PER_EDGE} charge kicks, through the loop's transfer, {jitter.LOW / 1e3:g} kHz to "
            f"{jitter.HIGH / 1e6:g} MHz, reference jitter left out")

        measured("jitter_rms_ps", 1e12, jitter_rms, corner, p, folder, log, options.plot)
        measured("relock_cycles", 1, relock, p, log)
        measured("false_locks", 1, false_locks, p, log)
        widest = measured("bandwidth_max_mhz", 1e-6, lambda: loop.widest_bandwidth(p, RATES, log)[0])
        if widest is not None:
            ratio = measured("pole_ratio", 1, loop.pole_ratio, p, widest)
            log(f"widest bandwidth {widest / 1e6:.2f} MHz, bias pole {p.bias_pole / 1e6:.2f} MHz, ratio {ratio:.2f}")
        log(f"python time of the model: {time.process_time() - started:.1f} s")
        bench.report_cpu(folder)
        if failures:
            raise SystemExit("model: " + "; ".join(failures))

    bench.run("model", body, FIGURES)


if __name__ == "__main__":
    main()
