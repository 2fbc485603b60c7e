import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import tuning

T = 2e-9
PS = 1e-12


# a ramp in current, D = K / I with I = a + b v, so dD/dv = -K b / I^2 is known everywhere

def ramp(points=np.linspace(0.5, 1.2, 15), floor=20e-6, slope=80e-6, charge=40e-15 * 12):
    current = floor + slope * points
    return points, charge / current, charge, floor, slope


def test_gain_of_a_ramp():
    vctrl, delay, charge, floor, slope = ramp(np.linspace(0.5, 1.2, 141))
    exact = -charge * slope / (floor + slope * 0.85) ** 2
    assert tuning.gain_at(vctrl, delay, 0.85) == pytest.approx(exact, rel=1e-3)


def test_end_gain_ratio_of_a_ramp():
    vctrl, delay, charge, floor, slope = ramp(np.linspace(0.5, 1.2, 141))
    centre = (floor + slope * 0.85) ** 2
    expected = centre / (floor + slope * 1.2) ** 2
    assert tuning.end_gain_ratio(vctrl, delay, 0.85) == pytest.approx(expected, rel=0.01)


def test_end_gain_ratio_picks_the_weaker_end_in_either_order():
    vctrl = np.array([0.5, 0.85, 1.2])
    flat_top = np.array([3.0, 2.0, 1.9]) * 1e-9
    flat_bottom = np.array([2.1, 2.0, 1.0]) * 1e-9
    # end gains are one-sided chords over 0.35 V, the gain at vcal a chord over 0.7 V
    assert tuning.end_gain_ratio(vctrl, flat_top, 0.85) == pytest.approx(0.2 / 1.1, rel=1e-6)
    assert tuning.end_gain_ratio(vctrl, flat_bottom, 0.85) == pytest.approx(0.2 / 1.1, rel=1e-6)


def test_band_range_of_an_exponential():
    vctrl = np.linspace(0.5, 1.2, 8)
    delay = 2.5e-9 * np.exp(-(vctrl - 0.5) / 1.0)
    low, high = tuning.band_range(vctrl, delay, 0.85)
    assert low == pytest.approx(400e6, rel=1e-9)
    assert high == pytest.approx(1 / (2.5e-9 * math.exp(-0.7)), rel=1e-9)


# a knee from a gain of 1 ns/V to 0.1 ns/V on a 0.1 V grid: the central gain at the knee is 0.55 ns/V, so the
# span ends (0.55 - 1/3) / 0.45 of the way to the next point

KNEE = (0.55 - 1 / 3) / 0.45


def knee(at, steep_below):
    vctrl = np.round(np.arange(0.5, 1.21, 0.1), 3)
    steep = np.where(vctrl <= at if steep_below else vctrl >= at, 1.0, 0.1)
    delay = 2.0 - np.concatenate([[0], np.cumsum(np.diff(vctrl) * (steep[1:] if steep_below else steep[:-1]))])
    return vctrl, delay * 1e-9


def test_band_range_ends_inside_a_flat_top():
    vctrl, delay = knee(0.9, True)
    low, high = tuning.band_range(vctrl, delay, 0.7)
    assert low == pytest.approx(1 / 2.0e-9)
    assert high == pytest.approx(1 / ((1.6 - KNEE * 0.01) * 1e-9))


def test_band_range_ends_inside_a_flat_bottom():
    vctrl, delay = knee(0.8, False)
    assert delay[3] == pytest.approx(1.97e-9) and delay[-1] == pytest.approx(1.57e-9)
    low, high = tuning.band_range(vctrl, delay, 1.0)
    assert low == pytest.approx(1 / ((1.97 + KNEE * 0.01) * 1e-9))
    assert high == pytest.approx(1 / 1.57e-9)


def test_top_gain_ratio_of_a_quadratic():
    # dD/dv = -2 + 2 (v - 0.5) ns/V, -1.3 at 0.85 V and -0.6 at 1.2 V, which the local gains give exactly
    vctrl = np.sort(np.append(np.round(np.arange(0.5, 1.21, 0.1), 3), 0.85))
    x = vctrl - 0.5
    delay = (2.0 - 2.0 * x + x ** 2) * 1e-9
    assert tuning.top_gain_ratio(vctrl, delay, 0.85) == pytest.approx(0.6 / 1.3, rel=1e-6)
    assert tuning.local_gains(vctrl, delay)[-1] == pytest.approx(-0.6e-9, rel=1e-6)


def test_top_gain_ratio_of_a_ramp():
    vctrl, delay, charge, floor, slope = ramp(np.round(np.arange(0.5, 1.21, 0.1), 3))
    expected = ((floor + slope * 0.8) / (floor + slope * 1.2)) ** 2
    assert tuning.top_gain_ratio(vctrl, delay, 0.8) == pytest.approx(expected, rel=0.03)


def test_worst_top_gain_in_both_orders():
    flat = knee(0.9, True)
    steep = knee(0.8, False)
    assert tuning.worst_top_gain({0: steep, 3: flat}, 0.7) == (3, pytest.approx(0.1))
    assert tuning.worst_top_gain({0: flat, 3: steep}, 0.7) == (0, pytest.approx(0.1))
    with pytest.raises(tuning.TuningError):
        tuning.worst_top_gain({}, 0.7)


def test_ring_top_is_the_slowest_section_in_either_order():
    halves = np.array([0.40, 0.41, 0.39, 0.40]) * 1e-9
    assert tuning.ring_top(halves) == pytest.approx(1 / 0.82e-9)
    assert tuning.ring_top(halves[::-1]) == pytest.approx(1 / 0.82e-9)


@pytest.mark.parametrize("halves", [[], [0.4e-9, float("nan")], [0.4e-9, -0.4e-9], [[0.4e-9]], ["0.4n"], None])
def test_ring_top_refuses_garbled_input(halves):
    with pytest.raises(tuning.TuningError):
        tuning.ring_top(halves)


def test_overlap_in_both_orders_and_a_gap():
    first, second = (400e6, 500e6), (480e6, 650e6)
    assert tuning.overlap(first, second) == pytest.approx(0.2)
    assert tuning.overlap(second, first) == pytest.approx(0.2)
    assert tuning.overlap((400e6, 450e6), (500e6, 600e6)) == pytest.approx(-1.0)


def test_choose_band_nearest_128_and_the_slower_on_a_tie():
    # half periods giving counts 100, 128 and 150 at 500 MHz: 64 T / (2 h)
    counts = [100, 128, 150]
    halves = [[64 * T / (2 * count)] * 4 for count in counts]
    assert tuning.choose_band(halves, T) == 1
    assert tuning.choose_band(halves[::-1], T) == 1
    tie = [[64 * T / (2 * 120)] * 4, [64 * T / (2 * 136)] * 4]
    assert tuning.choose_band(tie, T) == 0


def test_choose_band_skips_an_overflowed_band():
    halves = [[64 * T / (2 * 126)] * 4, [64 * T / (2 * 600)] * 4]
    assert tuning.choose_band(halves[::-1], T) == 1


def test_ring_match_worst_and_spread_in_both_orders():
    line = np.full((2, 4), 500 * PS)
    rings = line * np.array([[1.00, 1.01, 0.99, 1.00], [1.02, 1.02, 1.02, 1.02]])
    worst, spread = tuning.ring_match(rings, line)
    assert worst == pytest.approx(0.02)
    assert spread == pytest.approx(0.02 / 1.0, rel=1e-6)
    worst, spread = tuning.ring_match(rings[::-1], line)
    assert worst == pytest.approx(0.02)
    assert spread == pytest.approx(0.02, rel=1e-6)


def test_edge_skew_is_the_worst_cell_either_sign():
    rise = np.array([170, 168, 175]) * PS
    fall = np.array([169, 171, 170]) * PS
    assert tuning.edge_skew(rise, fall) == pytest.approx(5 * PS)
    assert tuning.edge_skew(fall, rise) == pytest.approx(5 * PS)


def test_supply_sensitivity_sign_and_size():
    # D proportional to V gives +1, D falling half as fast as V rises gives -0.5
    assert tuning.supply_sensitivity(2.0e-9, 2.0e-9 * 1.02, 1.71, 1.71 * 1.02) == pytest.approx(1.0, rel=0.01)
    assert tuning.supply_sensitivity(2.0e-9, 2.0e-9 * 0.99, 1.71, 1.71 * 1.02) == pytest.approx(-0.5, rel=0.02)


@pytest.mark.parametrize("vctrl, delay", [
    ([0.5, 0.85], [2e-9, 1e-9]),
    ([0.5, 0.85, 0.7], [2e-9, 1.5e-9, 1e-9]),
    ([0.5, 0.85, 1.2], [2e-9, float("nan"), 1e-9]),
    ([0.5, 0.85, 1.2], [2e-9, -1e-9, 1e-9]),
    ([0.5, 0.85, 1.2], ["2n", "1.5n", "1n"]),
    ([0.5, 0.85, 1.2], [2e-9, 1.5e-9]),
])
def test_garbled_curves_are_refused(vctrl, delay):
    with pytest.raises(tuning.TuningError):
        tuning.end_gain_ratio(vctrl, delay, 0.85)


def test_garbled_tables_are_refused():
    with pytest.raises(tuning.TuningError):
        tuning.ring_match([[1, 2, 3, 4]], [[1, 2, 3]])
    with pytest.raises(tuning.TuningError):
        tuning.edge_skew([1e-10, float("nan")], [1e-10, 1e-10])
    with pytest.raises(tuning.TuningError):
        tuning.overlap((500e6, 400e6), (400e6, 600e6))
    with pytest.raises(tuning.TuningError):
        tuning.choose_band([], T)
    with pytest.raises(tuning.TuningError):
        tuning.band_range([0.5, 0.85, 1.2], [1e-9, 1.5e-9, 2e-9], 0.85)
    with pytest.raises(tuning.TuningError):
        tuning.supply_sensitivity(2e-9, 2e-9, 1.71, 1.71)


# trim legs: D = K / (I0 + u code), a known answer at every code

def trim_curve(codes, unit=0.02):
    codes = np.asarray(codes)
    return 1e-9 / (1 + unit * (codes - 8))


def test_trim_steps_of_a_known_curve():
    codes = [0, 7, 8, 9, 15]
    delays = trim_curve(codes)
    step, worst, low, high, monotonic = tuning.trim_steps(codes, delays)
    expected = [(1 / 0.98 - 1), (1 - 1 / 1.02)]
    assert step == pytest.approx(np.mean(expected), rel=1e-6)
    assert low == pytest.approx(1 / 0.84 - 1, rel=1e-6)
    assert high == pytest.approx(1 / 1.14 - 1, rel=1e-6)
    assert monotonic


def test_trim_steps_finds_a_step_back_in_either_place():
    codes = [6, 7, 8, 9, 10]
    delays = list(trim_curve(codes))
    for wrong in (1, 3):
        bent = list(delays)
        bent[wrong] = bent[wrong + 1] * 0.999
        assert not tuning.trim_steps(codes, bent)[4]


def test_trim_steps_picks_the_largest_step_in_either_order():
    codes = [7, 8, 9]
    small = [1.010e-9, 1.000e-9, 0.995e-9]
    large = [1.005e-9, 1.000e-9, 0.980e-9]
    assert tuning.trim_steps(codes, small)[1] == pytest.approx(0.010, rel=1e-6)
    assert tuning.trim_steps(codes, large)[1] == pytest.approx(0.020, rel=1e-6)


@pytest.mark.parametrize("codes, delays", [
    ([0, 7, 9, 15], [1.2e-9, 1.01e-9, 0.99e-9, 0.9e-9]),
    ([0, 8, 15], [1.2e-9, 1e-9, 0.9e-9]),
    ([8, 7, 9], [1e-9, 1.01e-9, 0.99e-9]),
    ([7, 8, 16], [1.01e-9, 1e-9, 0.9e-9]),
    ([7, 8, 9], [1.01e-9, float("nan"), 0.99e-9]),
    ([7, 8, 9], [1.01e-9, 1e-9]),
    ([7, 8, 9], ["a", 1e-9, 0.99e-9]),
])
def test_trim_steps_refuses_garbled_input(codes, delays):
    with pytest.raises(tuning.TuningError):
        tuning.trim_steps(codes, delays)


# line delay of the bands bench, both edge senses, on square waves with a known delay

def square(time, start, width, period, delay):
    phase = np.mod(time - start - delay, period)
    return np.where((time >= start + delay) & (phase < width), 1.8, 0.0)


def bands_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import bands
    return bands


def waves(rise_delay, fall_delay, stop=12e-9):
    time = np.arange(0, stop, 1e-12)
    period, width, start = 3e-9, 1.5e-9, 0.5e-9
    lin = square(time, start, width, period, 0)
    data = {"time": time, "lin": lin}
    for tap, share in (("t4", 1 / 3), ("t8", 2 / 3), ("t12", 1.0)):
        # a wider pulse for a longer rise delay, so each sense carries its own delay
        data[tap] = square(time, start, width + (fall_delay - rise_delay) * share, period, rise_delay * share)
    return data


@pytest.mark.parametrize("rise, fall", [(2.0e-9, 2.4e-9), (2.4e-9, 2.0e-9)])
def test_line_delay_averages_both_senses(rise, fall):
    delay, spread = bands_bench().line_delay(waves(rise, fall), 0.9, 1e-9)
    assert delay == pytest.approx((rise + fall) / 2, abs=2e-12)
    assert spread == pytest.approx(abs(rise - fall), abs=5e-12)


def test_line_delay_fails_when_pulses_are_lost():
    bands = bands_bench()
    data = waves(2.0e-9, 2.0e-9)
    data["t12"] = np.full_like(data["time"], 1.8)
    with pytest.raises(bands.measure.MeasureError):
        bands.line_delay(data, 0.9, 1e-9)


# ring half period from the nodes of a three-stage ring, a known period with the taps a sixth apart

def ring_waves(period, stop=3e-9, drift=0.0):
    time = np.arange(0, stop, 1e-12)
    # drift stretches each later period by that share, as a ring still settling does
    phase = time / period * (1 - drift * time / stop)
    return time, [np.where(np.mod(phase + shift, 1.0) < 0.5, 1.8, 0.0) for shift in (0, 1 / 6, 2 / 6, 3 / 6)]


@pytest.mark.parametrize("period", [0.74e-9, 0.93e-9])
def test_ring_half_period_of_a_known_ring(period):
    time, signals = ring_waves(period)
    assert tuning.ring_half_period(time, signals, 0.9, 1e-9) == pytest.approx(period / 2, rel=1e-3)


def test_ring_half_period_refuses_a_ring_still_settling():
    time, signals = ring_waves(0.74e-9, drift=0.02)
    with pytest.raises(tuning.TuningError, match="not settled"):
        tuning.ring_half_period(time, signals, 0.9, 1e-9)


def test_ring_half_period_refuses_a_stopped_ring_and_garbled_input():
    time, signals = ring_waves(0.74e-9)
    with pytest.raises(tuning.TuningError):
        tuning.ring_half_period(time, [np.zeros_like(time)] * 4, 0.9, 1e-9)
    with pytest.raises(tuning.TuningError):
        tuning.ring_half_period(time, signals, 0.9, 2.9e-9)
    with pytest.raises(tuning.TuningError):
        tuning.ring_half_period(time, [signals[0][:-1]] + signals[1:], 0.9, 1e-9)
    bad = signals[0].copy()
    bad[10] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.ring_half_period(time, [bad] + signals[1:], 0.9, 1e-9)


# supply step windows of the cell bench: each sense averaged apart, edges that end past the window left out

def cell_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import cell
    return cell


@pytest.mark.parametrize("rise, fall", [(2.0e-9, 2.4e-9), (2.4e-9, 2.0e-9)])
def test_supply_delay_weights_both_senses_alike(rise, fall):
    cell = cell_bench()
    data = waves(rise, fall)
    # lin rises at 3.5 and 6.5 ns and falls at 5 ns, so this window holds two rises and one fall
    before, = cell.supply_delay(data, 0.9, (3e-9, 9.5e-9))
    assert before == pytest.approx((rise + fall) / 2, abs=2e-12)


def test_supply_delay_leaves_out_an_edge_that_ends_past_the_window():
    cell = cell_bench()
    data = waves(2.0e-9, 2.4e-9)
    with pytest.raises(cell.measure.MeasureError):
        cell.supply_delay(data, 0.9, (3e-9, 5.4e-9))
    data["t12"] = np.zeros_like(data["time"])
    with pytest.raises(cell.measure.MeasureError):
        cell.supply_delay(data, 0.9, (3e-9, 12e-9))
