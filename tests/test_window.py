import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import window  # noqa: E402
from propel.measure import MeasureError  # noqa: E402

VDD = 1.8
SAMPLES = 4001


def flag(level, rising, points):
    """A flag that is high on one side of a threshold, with one sample halfway at each edge."""
    values = np.where(points >= level, VDD, 0.0) if rising else np.where(points <= level, VDD, 0.0)
    edges = np.nonzero(np.diff(values))[0]
    values[edges + 1] = VDD / 2
    return values


def ramp(low_rise=0.33, low_fall=0.37, high_rise=1.32, high_fall=1.27):
    """Time, vctrl up from 0 to vdd and back, and the two flags with their hysteresis."""
    half = SAMPLES // 2
    time = np.linspace(0.0, 40e-6, SAMPLES)
    vctrl = np.concatenate((np.linspace(0.0, VDD, half + 1), np.linspace(VDD, 0.0, SAMPLES - half)[1:]))
    up, down = vctrl[:half + 1], vctrl[half + 1:]
    high = np.concatenate((flag(high_rise, True, up), flag(high_fall, True, down)))
    low = np.concatenate((flag(low_fall, False, up), flag(low_rise, False, down)))
    return time, vctrl, high, low


def test_switch_points_known_answer():
    points = window.switch_points(*ramp(), VDD)
    assert points["high_rise"] == pytest.approx(1.32, abs=1e-3)
    assert points["high_fall"] == pytest.approx(1.27, abs=1e-3)
    assert points["low_rise"] == pytest.approx(0.33, abs=1e-3)
    assert points["low_fall"] == pytest.approx(0.37, abs=1e-3)


def test_switch_points_follow_the_thresholds():
    points = window.switch_points(*ramp(low_rise=0.165, low_fall=0.185, high_rise=0.66, high_fall=0.635), VDD)
    assert points["low_rise"] == pytest.approx(0.165, abs=1e-3)
    assert points["high_rise"] == pytest.approx(0.66, abs=1e-3)


def test_swapped_flags_are_refused():
    time, vctrl, high, low = ramp()
    with pytest.raises(MeasureError, match="bottom of the ramp"):
        window.switch_points(time, vctrl, low, high, VDD)


def test_inverted_flag_is_refused():
    time, vctrl, high, low = ramp()
    with pytest.raises(MeasureError):
        window.switch_points(time, vctrl, VDD - high, low, VDD)


def test_flag_that_never_switches_is_refused():
    time, vctrl, high, low = ramp()
    with pytest.raises(MeasureError, match="never switches"):
        window.switch_points(time, vctrl, np.zeros_like(high), low, VDD)


def test_flag_that_switches_twice_is_refused():
    time, vctrl, high, low = ramp()
    chatter = np.nonzero(high > VDD / 2)[0][0]
    high[chatter + 10:chatter + 12] = 0.0
    with pytest.raises(MeasureError, match="switches 3 times"):
        window.switch_points(time, vctrl, high, low, VDD)


def test_flag_at_no_clean_level_is_refused():
    time, vctrl, high, low = ramp()
    high[high > VDD / 2] = 0.6 * VDD
    with pytest.raises(MeasureError, match="clean logic level"):
        window.switch_points(time, vctrl, high, low, VDD)


def test_runt_is_refused():
    time, vctrl, high, low = ramp()
    high[200:203] = VDD / 2
    with pytest.raises(MeasureError, match="comes back"):
        window.switch_points(time, vctrl, high, low, VDD)


def test_slow_edge_is_refused():
    time, vctrl, high, low = ramp()
    rise = np.nonzero(high > 0)[0][0]
    high[rise:rise + 100] = VDD / 2
    with pytest.raises(MeasureError, match="mV of vctrl to switch"):
        window.switch_points(time, vctrl, high, low, VDD)


def test_ramp_that_does_not_come_back_is_refused():
    time, vctrl, high, low = ramp()
    with pytest.raises(MeasureError, match="up and back down"):
        window.switch_points(time, np.linspace(0.0, VDD, time.size), high, low, VDD)


@pytest.mark.parametrize("bad", [None, [], "vctrl", [[0.0, 1.0]], [0.0, float("nan"), 1.0, 0.5]])
def test_missing_or_garbled_vctrl_is_refused(bad):
    time, _, high, low = ramp()
    with pytest.raises(MeasureError):
        window.switch_points(time, bad, high, low, VDD)


def test_unequal_lengths_are_refused():
    time, vctrl, high, low = ramp()
    with pytest.raises(MeasureError, match="differ in shape"):
        window.switch_points(time, vctrl, high[:-1], low, VDD)


def test_time_that_stalls_is_refused():
    time, vctrl, high, low = ramp()
    time[100] = time[99]
    with pytest.raises(MeasureError, match="time does not rise"):
        window.switch_points(time, vctrl, high, low, VDD)


@pytest.mark.parametrize("bad", ["high", None, 0.0, -1.8, float("inf")])
def test_garbled_vdd_is_refused(bad):
    with pytest.raises(MeasureError, match="vdd"):
        window.switch_points(*ramp(), bad)


def test_blind_error_known_answer():
    assert window.blind_error(-3e-15, 1e-15, 40e-12) == pytest.approx(30e-12, rel=1e-9)
    assert window.blind_error(-1e-15, 3e-15, 40e-12) == pytest.approx(10e-12, rel=1e-9)


def test_blind_error_is_zero_where_the_pump_already_drives_outwards():
    assert window.blind_error(0.5e-15, 2e-15, 40e-12) == 0.0


def test_blind_error_refuses_a_charge_that_falls_with_the_error():
    with pytest.raises(MeasureError, match="does not grow"):
        window.blind_error(1e-15, -3e-15, 40e-12)


@pytest.mark.parametrize("bad", [None, "charge", float("nan")])
def test_blind_error_refuses_garbled_input(bad):
    with pytest.raises(MeasureError):
        window.blind_error(bad, 1e-15, 40e-12)


def test_rest_point_known_answer():
    assert window.rest_point([1.2, 1.25, 1.3], [2e-15, 1e-15, -3e-15]) == pytest.approx(1.2625, abs=1e-6)
    assert window.rest_point([0.35, 0.3, 0.25], [1e-15, 3e-15, -1e-15]) == pytest.approx(0.2625, abs=1e-6)


def test_rest_point_takes_the_first_change_of_sign():
    assert window.rest_point([1.2, 1.25, 1.3, 1.35], [1e-15, -1e-15, 1e-15, -1e-15]) == pytest.approx(1.225)


@pytest.mark.parametrize("charge", [[1e-15, 2e-15, 3e-15], [-1e-15, -2e-15, -3e-15]])
def test_rest_point_refuses_points_that_do_not_bracket_it(charge):
    with pytest.raises(MeasureError, match="change sign"):
        window.rest_point([1.2, 1.25, 1.3], charge)


def test_rest_point_refuses_points_out_of_order():
    with pytest.raises(MeasureError, match="one direction"):
        window.rest_point([1.2, 1.3, 1.25], [2e-15, 1e-15, -1e-15])


@pytest.mark.parametrize("bad", [None, [], "charge", [1e-15], [1e-15, float("nan"), -1e-15]])
def test_rest_point_refuses_missing_or_garbled_charge(bad):
    with pytest.raises(MeasureError):
        window.rest_point([1.2, 1.25, 1.3], bad)


def test_rest_point_refuses_a_single_point():
    with pytest.raises(MeasureError, match="two points"):
        window.rest_point([1.2], [-1e-15])


def test_further_points_run_outwards_past_the_high_threshold():
    points = window.further_points(1.25, 1, [4e-15, 1e-15, 0.5e-15], 0, 0.05, VDD)
    assert points == pytest.approx([1.35, 1.40, 1.45])


def test_further_points_run_outwards_past_the_low_threshold():
    points = window.further_points(0.38, -1, [2e-15, 1.5e-15, 1e-15], 1, 0.05, VDD)
    assert points == pytest.approx([0.13, 0.08, 0.03])


def test_further_points_turn_inwards_where_every_charge_is_negative():
    points = window.further_points(1.25, 1, [-1e-15, -2e-15, -3e-15], 0, 0.05, VDD)
    assert points == pytest.approx([1.15, 1.10, 1.05])


def test_further_points_stop_once_bracketed():
    assert window.further_points(1.25, 1, [1e-15, -1e-15, -2e-15], 0, 0.05, VDD) == []
    assert window.further_points(1.25, 1, [-2e-15, -1e-15, 1e-15], 0, 0.05, VDD) == []


def test_further_points_stop_short_of_the_rails():
    assert window.further_points(0.2, -1, [1e-15, 1e-15, 1e-15], 0, 0.05, VDD) == pytest.approx([0.10, 0.05])
    assert window.further_points(1.6, 1, [1e-15, 1e-15, 1e-15], 0, 0.05, VDD) == pytest.approx([1.70, 1.75])


@pytest.mark.parametrize("bad", [None, [], "charge", [1e-15, float("nan")]])
def test_further_points_refuse_missing_or_garbled_charge(bad):
    with pytest.raises(MeasureError):
        window.further_points(1.25, 1, bad, 0, 0.05, VDD)


def test_further_points_refuse_a_garbled_direction():
    with pytest.raises(MeasureError, match="outward"):
        window.further_points(1.25, 0, [1e-15, 1e-15, 1e-15], 0, 0.05, VDD)
