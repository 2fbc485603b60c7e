import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import measure, spice

CASES = Path(__file__).resolve().parent / "cases"
T = 2e-9
PS = 1e-12


# crossings and periods

def sine(frequency=500e6, cycles=5, points=2000):
    time = np.linspace(0, cycles / frequency, points * cycles + 1)
    return time, np.sin(2 * math.pi * frequency * time)


def test_crossings_of_a_sine():
    time, value = sine()
    rising = measure.crossings(time, value, 0.5, "rise")
    falling = measure.crossings(time, value, 0.5, "fall")
    assert rising == pytest.approx(T / 12 + T * np.arange(5), abs=0.05 * PS)
    assert falling == pytest.approx(5 * T / 12 + T * np.arange(5), abs=0.05 * PS)
    assert measure.crossings(time, value, 0.5, "both").size == 10


def test_period_of_a_sine():
    time, value = sine(400e6)
    assert measure.period(time, value, 0.0) == pytest.approx(2.5e-9, rel=1e-6)


def test_delays_take_the_next_end_edge():
    start, delay = measure.delays([1.0, 3.0, 5.0], [1.5, 3.2, 4.0])
    assert start == pytest.approx([1.0, 3.0])
    assert delay == pytest.approx([0.5, 0.2])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_reject_bad_waveforms(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(measure.MeasureError, match="rise, fall or both"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# line delays

def test_line_delays_from_a_run_file():
    # four pairs of known delay and a last lin edge still in the line when the run ends
    data = spice.wrdata(CASES / "line_run.txt", ["lin", "t12"])
    lin = measure.crossings(data["time"], data["lin"], 0.9, "rise")
    t12 = measure.crossings(data["time"], data["t12"], 0.9, "rise")
    delay = measure.line_delays(lin, t12, T)
    assert delay == pytest.approx([2.20e-9, 2.10e-9, 2.05e-9, 2.02e-9], abs=0.01 * PS)


def test_line_delays_pair_by_order():
    lin = [0.0, 2e-9, 4e-9, 6e-9]
    t12 = [1.8e-9, 3.9e-9, 6.1e-9]
    assert measure.line_delays(lin, t12, T) == pytest.approx([1.8e-9, 1.9e-9, 2.1e-9])


def test_line_delays_reject_swapped_inputs():
    with pytest.raises(measure.MeasureError, match="cycle 0: t12 .* before its input edge"):
        measure.line_delays([2.2e-9, 4.1e-9], [0.0, 2e-9], T)


def test_line_delays_reject_a_delay_of_two_periods():
    with pytest.raises(measure.MeasureError, match="cycle 1: .* two periods or more"):
        measure.line_delays([0.0, 2e-9, 4e-9], [2.1e-9, 6.1e-9], T)


@pytest.mark.parametrize("lin, t12, message", [
    ([0.0, 2e-9], [2.1e-9, 4.1e-9, 6.1e-9], "did not start quiet"),
    ([0.0, 2e-9, 4e-9, 6e-9, 8e-9], [2.1e-9, 4.1e-9], "more than"),
    ([], [2.1e-9], "empty"),
    ([0.0, 2e-9], [], "empty"),
    ([0.0, np.nan], [2.1e-9], "not a number"),
    ([2e-9, 0.0], [2.1e-9], "time order"),
    ([0.0, 2e-9], [2.1e-9], "period"),
])
def test_line_delays_reject_bad_edges(lin, t12, message):
    period = -T if message == "period" else T
    with pytest.raises(measure.MeasureError, match=message):
        measure.line_delays(lin, t12, period)


def test_run_files_that_are_missing_or_garbled_fail():
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.wrdata(CASES / "no_such_run.txt", ["lin", "t12"])
    with pytest.raises(ValueError, match="could not convert"):
        spice.wrdata(CASES / "line_run_text.txt", ["lin", "t12"])
    with pytest.raises(ValueError, match="number of columns"):
        spice.wrdata(CASES / "line_run_ragged.txt", ["lin", "t12"])
    data = spice.wrdata(CASES / "line_run_nan.txt", ["lin", "t12"])
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.crossings(data["time"], data["lin"], 0.9)


# lock and static error

def held(tail, cycles=40):
    delay = np.full(cycles, T + 100 * PS)
    delay[-len(tail):] = T + np.asarray(tail)
    return delay


def test_lock_gives_the_mean_of_the_hold_window():
    tail = np.full(20, 3 * PS)
    tail[::2] = 7 * PS
    assert measure.lock(held(tail), T) == (1, pytest.approx(5 * PS))
    assert measure.lock(held(-tail), T) == (1, pytest.approx(-5 * PS))


@pytest.mark.parametrize("error", [25 * PS, -25 * PS])
def test_lock_fails_on_one_cycle_outside(error):
    tail = np.zeros(20)
    tail[7] = error
    assert measure.lock(held(tail), T).locked == 0


def test_lock_ignores_cycles_before_the_hold_window():
    delay = held(np.zeros(20))
    delay[-21] = T + 25 * PS
    assert measure.lock(delay, T).locked == 1
    assert measure.lock(delay, T, hold=21).locked == 0


def test_lock_needs_a_full_hold_window():
    with pytest.raises(measure.MeasureError, match="20 cycles"):
        measure.lock(np.full(19, T), T)
    with pytest.raises(measure.MeasureError, match="at least 20"):
        measure.lock(np.full(40, T), T, hold=10)


def test_cycle_mean_counts_whole_cycles():
    values = np.tile([1.0, 3.0], 10)
    assert measure.cycle_mean(values, 4) == pytest.approx(2.0)
    assert measure.cycle_mean(values[:-1], 3) == pytest.approx(5 / 3)
    for count in (0, 2.5, 21, np.nan, "four"):
        with pytest.raises(measure.MeasureError):
            measure.cycle_mean(values, count)


# settling fit

def step(amplitude, tau, offset=0.0, cycles=60):
    return T + amplitude * np.exp(-np.arange(cycles) / tau) + offset


def test_settling_recovers_a_known_exponential():
    fit = measure.settling(step(200 * PS, 6.5, 3 * PS), T)
    assert fit.tau == pytest.approx(6.5, rel=1e-3)
    assert fit.amplitude == pytest.approx(200 * PS, rel=1e-3)
    assert fit.offset == pytest.approx(3 * PS, abs=0.01 * PS)
    assert fit.bandwidth_mhz == pytest.approx(1e3 / (2 * math.pi * 6.5 * 2), rel=1e-3)


def test_settling_from_the_fast_side():
    fit = measure.settling(step(-150 * PS, 15.0), T)
    assert fit.tau == pytest.approx(15.0, rel=1e-3)
    assert fit.amplitude == pytest.approx(-150 * PS, rel=1e-3)


def test_settling_starts_at_the_release():
    delay = np.concatenate([np.full(6, T + 400 * PS), step(200 * PS, 4.0, cycles=50)])
    assert measure.settling(delay, T, release=6).tau == pytest.approx(4.0, rel=1e-3)


def test_settling_with_noise():
    noise = np.random.default_rng(7).normal(0, 1 * PS, 60)
    assert measure.settling(step(200 * PS, 8.0) + noise, T).tau == pytest.approx(8.0, rel=0.05)


@pytest.mark.parametrize("delay, message", [
    (step(200 * PS, 6.5, cycles=7), "too few"),
    (np.full(60, T + 5 * PS), "does not move"),
    (T + np.random.default_rng(3).normal(0, 1 * PS, 60), "does not pin"),
    (T + 2 * PS * np.arange(60), "does not pin"),
    (np.append(step(200 * PS, 6.5), np.nan), "not a number"),
    ([], "empty"),
])
def test_settling_rejects_what_it_cannot_fit(delay, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.settling(delay, T)


def test_lock_figures_of_a_settled_run():
    delay = step(200 * PS, 6.5, 3 * PS)
    figures = measure.lock_figures(delay, T, 1 / T)
    assert figures["locked"] == 1
    tail = 3 * PS + 200 * PS * np.exp(-np.arange(40, 60) / 6.5)
    assert figures["static_error"] == pytest.approx(tail.mean(), rel=1e-6)
    assert figures["tau"] == pytest.approx(6.5, rel=1e-3)
    assert figures["bandwidth"] == pytest.approx(1 / (2 * math.pi * 6.5 * T), rel=1e-3)


def test_lock_figures_reject_a_mismatched_rate():
    with pytest.raises(measure.MeasureError, match="period"):
        measure.lock_figures(step(200 * PS, 6.5), T, 1e-6 / T)


# tap and phase spacing

def chain(errors, step=166 * PS, start=1e-9):
    return start + np.concatenate([[0.0], np.cumsum(step + np.asarray(errors))])


def step_errors(values):
    errors = np.zeros(12)
    for k, value in values.items():
        errors[k - 1] = value
    return errors


PATTERNS = [
    ({3: 7 * PS, 8: -5 * PS, 10: -2 * PS}, (7 * PS, 7 * PS, 5 * PS)),
    ({3: -5 * PS, 8: 7 * PS, 10: -2 * PS}, (7 * PS, 5 * PS, 7 * PS)),
    ({5: -9 * PS, 2: 4 * PS, 10: 5 * PS}, (9 * PS, 9 * PS, 5 * PS)),
    ({11: 3 * PS, 12: -6 * PS, 4: 3 * PS}, (6 * PS, 3 * PS, 6 * PS)),
]


@pytest.mark.parametrize("pattern, worst", PATTERNS)
def test_tap_spacing_known_pattern(pattern, worst):
    errors = step_errors(pattern)
    found = measure.tap_spacing_errors(chain(errors))
    assert found == pytest.approx(errors, abs=1e-3 * PS)
    assert measure.worst_spacing(found) == pytest.approx(worst, abs=1e-3 * PS)


def test_tap_spacing_is_taken_against_its_own_line_delay():
    # a uniform line shorter than T has no spacing error
    assert measure.tap_spacing_errors(chain(np.zeros(12), step=150 * PS)) == pytest.approx(np.zeros(12), abs=1e-6 * PS)


@pytest.mark.parametrize("times, message", [
    (chain(np.zeros(12))[:12], "13"),
    (np.append(chain(np.zeros(11)), 1e-9), "tap 12"),
    (np.where(np.arange(13) == 4, np.nan, chain(np.zeros(12))), "not a number"),
    ("garbled", "not numeric"),
    ([], "empty"),
])
def test_tap_spacing_rejects_bad_times(times, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.tap_spacing_errors(times)


def phases(errors, delay=T - 10 * PS, buffer=40 * PS):
    # p1 ... p11 along the chain and p0 at its end, from t12 of the same edge
    times = chain(errors, step=delay / 12, start=1e-9 + buffer)
    return np.concatenate([[times[12]], times[1:12]]), delay


@pytest.mark.parametrize("pattern, worst", PATTERNS)
def test_phase_spacing_known_pattern(pattern, worst):
    errors = step_errors(pattern)
    times, delay = phases(errors)
    found = measure.phase_spacing_errors(times, delay)
    assert found == pytest.approx(errors, abs=1e-3 * PS)
    assert measure.worst_spacing(found) == pytest.approx(worst, abs=1e-3 * PS)


def test_phase_spacing_uses_the_line_delay():
    times, delay = phases(np.zeros(12))
    assert measure.phase_spacing_errors(times, delay) == pytest.approx(np.zeros(12), abs=1e-6 * PS)
    wrong = measure.phase_spacing_errors(times, 1.05 * delay)
    assert wrong[0] == pytest.approx(0.05 * delay * 11 / 12, rel=1e-6)
    assert wrong[1:] == pytest.approx(np.full(11, -0.05 * delay / 12), rel=1e-6)


def test_phase_spacing_rejects_bad_times():
    times, delay = phases(np.zeros(12))
    with pytest.raises(measure.MeasureError, match="12"):
        measure.phase_spacing_errors(times[:11], delay)
    with pytest.raises(measure.MeasureError, match="p2 is crossed"):
        measure.phase_spacing_errors(np.concatenate([times[:1], [times[2], times[1]], times[3:]]), delay)
    with pytest.raises(measure.MeasureError, match="p1 is crossed"):
        measure.phase_spacing_errors(times, delay / 20)
    with pytest.raises(measure.MeasureError, match="line delay"):
        measure.phase_spacing_errors(times, -delay)


def test_worst_spacing_needs_twelve_errors():
    with pytest.raises(measure.MeasureError, match="12"):
        measure.worst_spacing(np.zeros(11))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.worst_spacing(np.full(12, np.nan))


# ring counts

@pytest.mark.parametrize("fref", [400e6, 500e6, 600e6])
def test_ring_count_at_twice_the_reference(fref):
    assert measure.ring_count(0.5 / fref, 1 / fref) == (128, False)


def test_ring_count_rounds_down_and_overflows():
    assert measure.ring_count(0.5005 * T, T) == (127, False)
    assert measure.ring_count(0.4995 * T, T) == (128, False)
    assert measure.ring_count(T, T) == (64, False)
    assert measure.ring_count(64 * T / 511.5, T) == (511, False)
    assert measure.ring_count(T / 8, T) == (0, True)
    assert measure.ring_count(64 * T / 600, T) == (88, True)


@pytest.mark.parametrize("ring", [0.0, -T, np.nan, "fast"])
def test_ring_count_rejects_bad_periods(ring):
    with pytest.raises(measure.MeasureError):
        measure.ring_count(ring, T)


def test_ring_period_range_inverts_the_count():
    low, high = measure.ring_period_range(128, T)
    assert (low, high) == (pytest.approx(64 * T / 129), pytest.approx(T / 2))
    assert measure.ring_count(high, T).value == 128
    assert measure.ring_count(low * 1.0001, T).value == 128
    assert measure.ring_count(low, T).value == 129
    assert measure.ring_period_range(0, T) == (pytest.approx(64 * T), math.inf)
    for count in (-1, 512, 12.5, np.nan):
        with pytest.raises(measure.MeasureError, match="9-bit"):
            measure.ring_period_range(count, T)
