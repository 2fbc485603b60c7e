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


def test_band_range_leaves_out_a_dead_end():
    vctrl = np.array([0.5, 0.6, 0.7, 0.85, 1.0, 1.2])
    delay = np.array([2.52, 2.51, 2.50, 2.20, 2.00, 1.80]) * 1e-9
    low, high = tuning.band_range(vctrl, delay, 0.85)
    assert low == pytest.approx(1 / 2.50e-9)
    assert high == pytest.approx(1 / 1.80e-9)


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
