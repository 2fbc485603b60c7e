"""Switching points of the vctrl window monitor, and where the pump leaves a railed loop against them."""

import numpy as np

from . import kit, measure, spice
from .measure import MeasureError

RAMP_TIME = 20e-6
MAX_STEP = 10e-9
SOURCE_OHMS = 1e3
WIRE_LOAD = 5e-15
CLEAN = 0.1
TRANSITION_V = 0.02
BLOCKS = ["vwin", "lf"]
FLAGS = ("high", "low")


def _levels(flag, vdd):
    """Logic level of every sample: 1, 0, or -1 between the clean bands."""
    levels = np.full(flag.size, -1)
    levels[flag >= (1 - CLEAN) * vdd] = 1
    levels[flag <= CLEAN * vdd] = 0
    return levels


def _transitions(vctrl, flag, levels, vdd, name):
    """(vctrl at each crossing of vdd/2, new level) between clean samples of opposite levels."""
    if levels[0] < 0 or levels[-1] < 0:
        raise MeasureError(f"{name} is not at a clean logic level at vctrl {vctrl[0 if levels[0] < 0 else -1]:.3f} V")
    clean = np.nonzero(levels >= 0)[0]
    found = []
    for before, after in zip(clean[:-1], clean[1:]):
        if levels[before] == levels[after]:
            if after > before + 1:
                raise MeasureError(f"{name} leaves its level near vctrl {vctrl[before]:.3f} V and comes back, "
                                   "so it is not a clean logic level")
            continue
        if abs(vctrl[after] - vctrl[before]) > TRANSITION_V:
            raise MeasureError(f"{name} takes {abs(vctrl[after] - vctrl[before]) * 1e3:.0f} mV of vctrl to switch "
                               f"near {vctrl[before]:.3f} V, so it is not a clean logic level")
        span = np.arange(before, after + 1)
        side = flag[span] >= vdd / 2
        cross = span[np.nonzero(side[1:] != side[:-1])[0][0]]
        share = (vdd / 2 - flag[cross]) / (flag[cross + 1] - flag[cross])
        found.append((float(vctrl[cross] + share * (vctrl[cross + 1] - vctrl[cross])), int(levels[after])))
    return found


def switch_points(time, vctrl, high, low, vdd):
    """vctrl at which each flag switches on a ramp up and back down, as a dict with high_rise, low_fall (on the
    way up) and high_fall, low_rise (on the way down). Each flag must switch exactly once on each half, high
    rising on the way up and low rising on the way down, between clean logic levels."""
    time, vctrl = measure.trace(time, vctrl, "vctrl", least=4, rising=True)
    traces = {}
    for name, flag in (("high", high), ("low", low)):
        _, traces[name] = measure.trace(time, flag, name, least=4)
    vdd = measure.positive(vdd, "vdd")

    # ramp up to one peak, then down
    peak = int(np.argmax(vctrl))
    if peak in (0, vctrl.size - 1):
        raise MeasureError("vctrl does not ramp up and back down")
    if np.any(np.diff(vctrl[:peak + 1]) < -1e-3) or np.any(np.diff(vctrl[peak:]) > 1e-3):
        raise MeasureError("vctrl is not one ramp up followed by one ramp down")

    points = {}
    expected = {"high": 0, "low": 1}
    for name in FLAGS:
        flag = traces[name]
        levels = _levels(flag, vdd)
        start = expected[name]
        if levels[0] != start:
            raise MeasureError(f"{name} reads {levels[0]} at the bottom of the ramp, not {start}")
        for half, span in (("up", slice(0, peak + 1)), ("down", slice(peak, None))):
            found = _transitions(vctrl[span], flag[span], levels[span], vdd, name)
            if not found:
                raise MeasureError(f"{name} never switches on the ramp {half}")
            if len(found) > 1:
                raise MeasureError(f"{name} switches {len(found)} times on the ramp {half}, at vctrl "
                                   f"{', '.join(f'{value:.3f}' for value, _ in found)} V")
            value, new = found[0]
            points[f"{name}_{'rise' if new else 'fall'}"] = value
    if points["low_rise"] >= points["high_rise"]:
        raise MeasureError(f"low rises at {points['low_rise']:.3f} V, not below where high rises "
                           f"({points['high_rise']:.3f} V)")
    return points


def blind_error(charge_locked, charge_off, error):
    """Largest phase error (s) with which a loop at one vctrl still draws no charge outwards, from the pump's net
    outward charge a cycle with the loop in phase and with `error` seconds of outward phase error, taken as linear
    in the error. Zero where the charge in phase already moves vctrl outwards."""
    try:
        charge_locked, charge_off, error = float(charge_locked), float(charge_off), float(error)
    except (TypeError, ValueError) as exception:
        raise MeasureError(f"a charge or the error is not a number: {exception}") from exception
    if not all(np.isfinite((charge_locked, charge_off, error))) or error <= 0:
        raise MeasureError(f"the charges must be finite and the error positive, not {charge_locked}, {charge_off}, "
                           f"{error}")
    if charge_off <= charge_locked:
        raise MeasureError(f"the outward charge does not grow with the error ({charge_locked * 1e15:+.2f} fC in phase, "
                           f"{charge_off * 1e15:+.2f} fC with {error * 1e12:.0f} ps)")
    return max(0.0, -charge_locked / (charge_off - charge_locked) * error)


def rest_point(vctrl, charge):
    """vctrl at which the pump's net outward charge a cycle falls to zero, from points ordered outwards from the
    window, interpolated across the first change of sign. Points that do not bracket it are refused."""
    vctrl = measure.series(vctrl, "vctrl")
    charge = measure.series(charge, "the charge", size=vctrl.size)
    if vctrl.size < 2:
        raise MeasureError("a rest point needs two points or more")
    steps = np.diff(vctrl)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the points do not run outwards in one direction")
    negative = np.nonzero(charge <= 0)[0]
    if negative.size == 0 or negative[0] == 0:
        raise MeasureError(f"the outward charge does not change sign between {vctrl[0]:.3f} and {vctrl[-1]:.3f} V")
    outer = int(negative[0])
    inner = outer - 1
    share = charge[inner] / (charge[inner] - charge[outer])
    return float(vctrl[inner] + share * (vctrl[outer] - vctrl[inner]))


def further_points(threshold, outward, charge, attempt, step, vdd):
    """Three more vctrl points, step apart, beyond those searched so far around the threshold, in the direction of
    the rest point that the outward charges found there (with the phase error) point to. Empty where the charges
    already change sign, and never within step/2 of either rail."""
    charge = measure.series(charge, "the charge")
    if outward not in (-1, 1):
        raise MeasureError(f"outward must be 1 or -1, not {outward!r}")
    positive = charge > 0
    if positive.any() and not positive.all():
        return []
    direction = outward if positive.all() else -outward
    points = [threshold + direction * (index + 3 * attempt) * step for index in (2, 3, 4)]
    return [point for point in points if step / 2 < point < vdd - step / 2]


def flag_load(name):
    """The synchroniser flop's data input, an inverter as in the kit's flop, and the wire to the logic."""
    return [f"xsync{name}n sync{name} {name} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 "
            "ps=1.42",
            f"xsync{name}p sync{name} {name} vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 "
            "as=0.1218 pd=1.42 ps=1.42",
            f"cwire{name} {name} 0 {WIRE_LOAD:g}"]


def testbench(corner):
    """Deck body: vwin on its supply, vctrl ramped through the loop capacitor's node, each flag into the logic."""
    lines = [f".param vdd={corner.vdd}", "vsupply vdd 0 {vdd}", "ven en_src 0 {vdd}", "ren en_src en 100",
             f"vramp ramp 0 pwl(0 0 {RAMP_TIME:.4g} {{vdd}} {2 * RAMP_TIME:.4g} 0)",
             f"rramp ramp vctrl {SOURCE_OHMS:g}", "xlf vctrl 0 0 vdd 0 lf",
             kit.instance("xwin", "vwin", {"vctrl": "vctrl", "en": "en", "low": "low", "high": "high",
                                           "vdd": "vdd", "vss": "0"}),
             "vlogic vdd_logic 0 {vdd}"]
    for name in FLAGS:
        lines += flag_load(name)
    lines += [".options method=gear", ".control", f"tran {MAX_STEP:.4g} {2 * RAMP_TIME:.4g} 0 {MAX_STEP:.4g}",
              "wrdata window.txt v(vctrl) v(high) v(low)", ".endc"]
    return lines


def measure_window(corner, folder, seed=None):
    """(switch points as switch_points returns them, ngspice CPU seconds) of vwin alone at the corner, with
    one mismatch sample where a seed is given."""
    deck = spice.deck(f"propel vwin thresholds at {corner.name}", corner, "\n".join(testbench(corner)),
                      blocks=BLOCKS, seed=seed)
    _, _, cpu = spice.run(deck, folder, "window", minutes=5)
    data = spice.wrdata(spice.folder(folder) / "window.txt", ["vctrl", "high", "low"], stop=2 * RAMP_TIME)
    return switch_points(data["time"], data["vctrl"], data["high"], data["low"], corner.vdd), cpu


def thresholds(corner, folder):
    """(low_v, high_v): vctrl at which low rises on the way down and high rises on the way up."""
    points, _ = measure_window(corner, folder)
    return points["low_rise"], points["high_rise"]
