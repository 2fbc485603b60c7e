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
    with pytest.raises(spice.SimulationError, match="not finite, the first in lin on row 4"):
        spice.wrdata(CASES / "line_run_nan.txt", ["lin", "t12"])
    with pytest.raises(spice.SimulationError, match="short of the run's stop"):
        spice.wrdata(CASES / "line_run.txt", ["lin", "t12"], stop=1e-6)


def test_crossings_refuse_a_nan():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.8], 0.9)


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


# lines longer and shorter than T

TAP_NAMES = ["lin"] + [f"t{k}" for k in range(1, 13)]


def run_taps(name):
    data = spice.wrdata(CASES / name, TAP_NAMES)
    return measure.tap_times(data["time"], data["lin"], [data[f"t{k}"] for k in range(1, 13)], 0.9)


@pytest.mark.parametrize("name, ratio, rows", [("taps_097.txt", 0.97, 5), ("taps_103.txt", 1.03, 5)])
def test_tap_times_pair_each_edge_down_the_line(name, ratio, rows):
    # six lin edges, and the last has not reached t12 when the run ends
    found = run_taps(name)
    assert found.shape == (rows, 13)
    assert found[:, 0] == pytest.approx(1e-9 + T * np.arange(rows), abs=0.01 * PS)
    for tap in range(1, 13):
        assert found[:, tap] - found[:, 0] == pytest.approx(np.full(rows, tap * ratio * T / 12), abs=0.01 * PS)
    errors = measure.tap_spacing_errors(found[0])
    assert errors == pytest.approx(np.zeros(12), abs=0.01 * PS)


@pytest.mark.parametrize("ratio", [0.97, 1.03])
def test_line_delays_either_side_of_t(ratio):
    lin = 1e-9 + T * np.arange(6)
    t12 = lin[:5] + ratio * T
    assert measure.line_delays(lin, t12, T) == pytest.approx(np.full(5, ratio * T))


def test_line_delays_refuse_a_lost_edge():
    data = spice.wrdata(CASES / "taps_097_lost.txt", TAP_NAMES)
    lin = measure.crossings(data["time"], data["lin"], 0.9, "rise")
    t12 = measure.crossings(data["time"], data["t12"], 0.9, "rise")
    assert t12.size == lin.size - 2
    with pytest.raises(measure.MeasureError, match="cycle 3: .* more than T/2, so an edge was lost"):
        measure.line_delays(lin, t12, T)


def test_tap_times_refuse_a_lost_edge():
    with pytest.raises(measure.MeasureError, match="tap 12 .* two input edges"):
        run_taps("taps_097_lost.txt")


def test_chain_times_drop_an_edge_still_in_the_line():
    lin = [0.0, 2e-9, 4e-9]
    taps = [[0.5e-9, 2.5e-9, 4.5e-9], [2.1e-9, 4.1e-9]]
    assert measure.chain_times(lin, taps) == pytest.approx(np.array([[0.0, 0.5e-9, 2.1e-9], [2e-9, 2.5e-9, 4.1e-9]]))


@pytest.mark.parametrize("lin, taps, message", [
    ([0.0, 2e-9, 4e-9], [[0.5e-9, 4.5e-9]], "tap 1 .* two input edges"),
    ([0.0, 2e-9, 4e-9], [[0.5e-9, 2.5e-9, 4.5e-9], [1.0e-9, 5.0e-9]], "tap 2 .* two input edges"),
    ([], [[0.5e-9]], "empty"),
    ([0.0, np.nan], [[0.5e-9]], "not a number"),
    ([0.0, 2e-9], [["late"]], "not numeric"),
    ([0.0, 2e-9], [[-1e-9]], "no edge of the input reaches"),
])
def test_chain_times_refuse_bad_edges(lin, taps, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.chain_times(lin, taps)


def test_phase_times_follow_their_taps():
    rows = run_taps("taps_103.txt")
    buffer = 40 * PS
    phases = [np.sort(np.concatenate([rows[:, 12 if phase == 0 else phase] + buffer])) for phase in range(12)]
    found = measure.phase_times(rows, phases)
    assert found[:, 0] == pytest.approx(rows[:, 12] + buffer, abs=0.01 * PS)
    assert found[:, 5] == pytest.approx(rows[:, 5] + buffer, abs=0.01 * PS)
    delay = float(np.mean(rows[:, 12] - rows[:, 0]))
    assert measure.phase_spacing_errors(found[0], delay) == pytest.approx(np.zeros(12), abs=0.01 * PS)
    with pytest.raises(measure.MeasureError, match="no edge after its tap"):
        measure.phase_times(rows, [edges - 3 * T for edges in phases])
    with pytest.raises(measure.MeasureError, match="11 phases"):
        measure.phase_times(rows, phases[:11])


# false-lock detector window edges

@pytest.mark.parametrize("flags, bracket", [
    ([1, 1, 0, 0, 0], (0.64, 0.66)),
    ([0, 0, 0, 1, 1], (0.66, 0.68)),
])
def test_flag_bracket_either_direction(flags, bracket):
    assert measure.flag_bracket([0.6, 0.64, 0.66, 0.68, 0.7], flags) == pytest.approx(bracket)


def test_flag_bracket_sorts_the_points():
    assert measure.flag_bracket([0.7, 0.6, 0.68, 0.64], [0, 1, 0, 1]) == pytest.approx((0.64, 0.68))


@pytest.mark.parametrize("ratios, flags, message", [
    ([0.6, 0.7, 0.8], [1, 0, 1], "2 times"),
    ([0.6, 0.7, 0.8], [0, 0, 0], "0 times"),
    ([0.6, 0.7], [1, 0, 0], "2 sweep points but 3"),
    ([0.6, np.nan], [1, 0], "not a number"),
    ([0.6, 0.7], ["high", 0], "not a list of 0/1"),
    ([0.6, 0.6], [1, 0], "repeated"),
])
def test_flag_bracket_refuses(ratios, flags, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.flag_bracket(ratios, flags)


# counts

def test_logic_value_reads_bits_least_first():
    levels = [1.8, 0.0, 1.8, 0.0, 0.0, 0.0, 0.0, 1.8, 0.05]
    assert measure.logic_value(levels, 1.8, 9) == 1 + 4 + 128
    assert measure.logic_value(levels[::-1], 1.8, 9) == 2 + 64 + 256


@pytest.mark.parametrize("levels, message", [
    ([1.8, 0.9, 0.0], "bit 1 is at 0.900 V"),
    ([1.8, np.nan, 0.0], "not a number"),
    ([1.8, 0.0], "not 3"),
])
def test_logic_value_refuses(levels, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.logic_value(levels, 1.8, 3)


def test_gated_count_takes_the_falling_edge_window():
    period = 1e-9
    rising = np.arange(40) * period
    falling = rising + period / 2
    # opens at the fall at 3.5 ns, closes at the fall at 20.5 ns: rises at 4 ... 20 ns
    assert measure.gated_count(rising, falling, 3.2e-9, 20.2e-9) == 17
    assert measure.gated_count(rising, falling, 3.7e-9, 20.2e-9) == 16
    assert measure.gated_count(rising, falling, 3.2e-9, 20.7e-9) == 18
    with pytest.raises(measure.MeasureError, match="guard"):
        measure.gated_count(rising, falling, 3.49e-9, 20.2e-9, guard=30e-12)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.gated_count(rising, falling, 20.2e-9, 3.2e-9)


# interpolator linearity

def test_inl_of_a_known_bow():
    position = np.arange(17)
    bow = np.zeros(17)
    bow[5], bow[11] = 3 * PS, -4 * PS
    inl, step = measure.inl(position, 100 * PS + 20 * PS * position + bow)
    assert inl == pytest.approx(4 * PS)
    assert step == pytest.approx(20 * PS)
    bow[5], bow[11] = -4 * PS, 3 * PS
    assert measure.inl(position, 100 * PS + 20 * PS * position + bow)[0] == pytest.approx(4 * PS)


def test_inl_judges_a_position_held_twice():
    position = np.array([0, 1, 2, 2, 3, 4])
    delay = 20 * PS * position + np.array([0, 0, 0, 5 * PS, 0, 0])
    assert measure.inl(position, delay)[0] == pytest.approx(5 * PS)


@pytest.mark.parametrize("position, delay, message", [
    ([0, 1, 2], [0.0, np.nan, 1.0], "not a number"),
    ([0, 1, 2], [0.0, 1.0], "holds 2 values"),
    ([0, 1], [0.0, 1.0], "three positions"),
    ([0, 1, 2], ["a", "b", "c"], "not numeric"),
    ([1, 1, 1], [0.0, 1.0, 2.0], "one position"),
])
def test_inl_refuses(position, delay, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.inl(position, delay)


# settling test and static error

def test_settled_trace_gives_its_mean():
    values = 5 * PS + np.tile([1 * PS, -1 * PS], 20)
    state = measure.settled(values, 16, 20 * PS)
    assert state.settled and state.mean == pytest.approx(5 * PS)
    assert measure.static_error(values, 16, 20 * PS) == pytest.approx(5 * PS)
    assert measure.static_error(-values, 16, 20 * PS) == pytest.approx(-5 * PS)


def test_settled_refuses_a_trend_inside_the_tolerance():
    # 1 ps a cycle stays within 20 ps of the mean over 16 cycles but is still moving
    values = 1 * PS * np.arange(40)
    state = measure.settled(values, 16, 20 * PS)
    assert not state.settled and state.drift == pytest.approx(15 * PS)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.static_error(values, 16, 20 * PS)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.static_error(-values, 16, 20 * PS)


def test_settled_refuses_a_spread_beyond_the_tolerance():
    values = np.tile([25 * PS, -25 * PS], 20)
    assert not measure.settled(values, 16, 20 * PS).settled


@pytest.mark.parametrize("values, message", [
    (np.zeros(10), "needs 16"),
    (np.append(np.zeros(20), np.nan), "not a number"),
    ("settled", "not numeric"),
    ([[0.0, 1.0], [0.0]], "not numeric"),
])
def test_settled_refuses_bad_input(values, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.settled(values, 16, 20 * PS)


# phase step response

def step_case(name):
    return np.loadtxt(CASES / name)[:, 1]


def test_step_fit_refuses_an_overshooting_loop():
    with pytest.raises(measure.MeasureError, match="crosses the baseline .* not a first-order loop"):
        measure.step_fit(step_case("step_second_order.txt"), 30, 20 * PS, 500e6)


def test_step_fit_refuses_a_response_that_first_moves_the_wrong_way():
    errors = np.zeros(60)
    errors[20:] = 20 * PS * 0.8 ** np.arange(40)
    errors[20:23] = [-3 * PS, -1 * PS, 8 * PS]
    with pytest.raises(measure.MeasureError):
        measure.step_fit(errors, 20, 20 * PS, 500e6)


def test_step_fit_refuses_a_poor_fit():
    # a delayed response keeps its shape but not the exponential from the first cycle
    errors = np.zeros(60)
    errors[20:] = 20 * PS * np.clip(1.6 - 0.08 * np.arange(40), 0, 1)
    with pytest.raises(measure.MeasureError, match="rms, more than 5 %"):
        measure.step_fit(errors, 20, 20 * PS, 500e6)


@pytest.mark.parametrize("errors, cycle, step, message", [
    (np.append(np.zeros(40), np.nan), 20, 20 * PS, "not a number"),
    ("garbled", 20, 20 * PS, "not numeric"),
    ([[0.0] * 30, [0.0] * 20], 20, 20 * PS, "not numeric"),
    (np.zeros(60), 70, 20 * PS, "not inside"),
    (np.zeros(60), 20, 0.0, "non-zero"),
    (np.zeros(25), 20, 20 * PS, "too few"),
])
def test_step_fit_refuses_bad_input(errors, cycle, step, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.step_fit(errors, cycle, step, 500e6)


# settling test, tightened

def test_settled_refuses_a_slow_drift_inside_the_spread():
    # 0.8 ps a cycle over 8 cycles stays within 3 ps of the mean
    values = 2 * PS + 0.8 * PS * np.arange(12)
    for sign in (1, -1):
        state = measure.settled(sign * values, 8)
        assert not state.settled
        assert state.spread < measure.SETTLE_SPREAD
        assert state.drift == pytest.approx(sign * 5.6 * PS)


def test_settled_accepts_ripple_on_a_slight_drift():
    values = -7 * PS + 0.2 * PS * np.arange(20) + np.tile([2 * PS, -2 * PS], 10)
    state = measure.settled(values, 8)
    assert state.settled
    assert state.mean == pytest.approx(-7 * PS + 0.2 * PS * 15.5, abs=0.05 * PS)


def test_settled_spread_bound_is_five_ps():
    assert measure.settled(np.tile([4.5 * PS, -4.5 * PS], 6), 8).settled
    assert not measure.settled(np.tile([6 * PS, -6 * PS], 6), 8).settled
    assert not measure.settled(np.tile([-6 * PS, 6 * PS], 6), 8).settled


def test_settled_needs_eight_cycles():
    with pytest.raises(measure.MeasureError, match="8 cycles or more"):
        measure.settled(np.zeros(20), 6)


# response of a DLL to a reference phase step

def dll_response(gain, step, cycles=14, step_cycle=4, start=0.0, static=0.0):
    """D - T per cycle of a first-order DLL whose reference edges move by step from step_cycle on."""
    period = 2e-9
    edges = period * np.arange(cycles + 1) + step * (np.arange(cycles + 1) >= step_cycle)
    delay = period + static + start
    errors = []
    for n in range(cycles):
        errors.append(delay - period)
        delay -= gain * (delay - static - (edges[n + 1] - edges[n]))
    return np.array(errors)


@pytest.mark.parametrize("gain, step", [(0.17, 20 * PS), (0.17, -20 * PS), (0.3, 20 * PS), (0.1, -15 * PS)])
def test_step_fit_of_a_first_order_dll(gain, step):
    errors = dll_response(gain, step, static=-3 * PS)
    fit = measure.step_fit(errors, 4, step, 500e6)
    assert fit.gain == pytest.approx(gain, rel=0.01)
    assert fit.bandwidth == pytest.approx(-math.log(1 - gain) * 500e6 / (2 * math.pi), rel=0.01)
    assert fit.amplitude == pytest.approx(gain * step, rel=0.01)
    assert fit.baseline == pytest.approx(-3 * PS, abs=0.05 * PS)
    assert fit.cycles == 10


def test_step_fit_of_a_dll_still_settling_from_its_start():
    errors = dll_response(0.17, 20 * PS, start=6 * PS)
    fit = measure.step_fit(errors, 4, 20 * PS, 500e6)
    assert fit.gain == pytest.approx(0.17, rel=0.01)
    assert fit.amplitude == pytest.approx(3.4 * PS, rel=0.02)


def second_order(overshoot, angle, cycles=10):
    """A sampled second-order response rising to 1 and swinging below 0 by exactly overshoot."""
    n = np.arange(cycles, dtype=float)
    low, high = 0.0, 1.0
    for _ in range(60):
        radius = (low + high) / 2
        if -np.min(radius ** n * np.cos(angle * n)) < overshoot:
            low = radius
        else:
            high = radius
    return radius ** n * np.cos(angle * n)


@pytest.mark.parametrize("angle", [math.pi / 3, math.pi / 4, math.pi / 5])
@pytest.mark.parametrize("step", [20 * PS, -20 * PS])
def test_step_fit_refuses_a_second_order_response(angle, step):
    errors = np.full(14, 2 * PS)
    errors[4:] += 0.17 * step * second_order(0.2, angle)
    with pytest.raises(measure.MeasureError, match="not a first-order loop"):
        measure.step_fit(errors, 4, step, 500e6)


def test_step_fit_refuses_a_response_of_the_wrong_sign():
    errors = dll_response(0.17, -20 * PS)
    with pytest.raises(measure.MeasureError, match="wrong way"):
        measure.step_fit(errors, 4, 20 * PS, 500e6)
    with pytest.raises(measure.MeasureError, match="wrong way"):
        measure.step_fit(-errors, 4, -20 * PS, 500e6)


def test_step_fit_refuses_the_full_step_as_a_response():
    # a response as large as the step itself is not what a DLL gives
    errors = np.zeros(14)
    errors[4:] = 20 * PS * 0.83 ** np.arange(10)
    with pytest.raises(measure.MeasureError, match="within a factor of 2"):
        measure.step_fit(errors, 4, 20 * PS, 500e6)


def test_step_fit_refuses_a_step_too_small_to_fit():
    errors = dll_response(0.17, 3 * PS)
    with pytest.raises(measure.MeasureError, match="too small"):
        measure.step_fit(errors, 4, 3 * PS, 500e6)


def test_step_fit_refuses_a_response_lost_in_ripple():
    errors = dll_response(0.17, 20 * PS) + np.tile([0.9 * PS, -0.9 * PS], 7)
    with pytest.raises(measure.MeasureError, match="too small|does not pin|not a first-order loop"):
        measure.step_fit(errors, 4, 20 * PS, 500e6)


@pytest.mark.parametrize("errors, cycle, baseline, message", [
    (np.zeros(14), 1, None, "2 at least"),
    (np.zeros(14), 10, None, "too few"),
    (np.zeros(14), 4, 0, "whole number"),
    (np.append(np.zeros(13), np.inf), 4, None, "not a number"),
])
def test_step_fit_refuses_a_short_or_garbled_run(errors, cycle, baseline, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.step_fit(errors, cycle, 20 * PS, 500e6, baseline_cycles=baseline)


def test_gated_counts_gives_both_counts_inside_the_guard():
    period = 1e-9
    rising = np.arange(40) * period
    falling = rising + period / 2
    assert measure.gated_counts(rising, falling, 3.2e-9, 20.2e-9, 30e-12) == [17]
    # the opening change sits 10 ps before the fall at 3.5 ns, so the gate opens there or at 4.5 ns
    assert measure.gated_counts(rising, falling, 3.49e-9, 20.2e-9, 30e-12) == [16, 17]
    # the closing change sits 10 ps after the fall at 20.5 ns, so the gate closes there or at 21.5 ns
    assert measure.gated_counts(rising, falling, 3.2e-9, 20.51e-9, 30e-12) == [17, 18]
    assert measure.gated_counts(rising, falling, 3.49e-9, 20.51e-9, 30e-12) == [16, 17, 18]
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.gated_counts(rising, falling, 20.2e-9, 3.2e-9, 30e-12)


# ring window from a start

def test_ring_window_takes_the_periods_after_the_start():
    periods = [0.95e-9, 1.0e-9, 1.006e-9, 1.009e-9, 1.02e-9, 1.03e-9]
    edges = np.concatenate([[0.1e-9], 0.1e-9 + np.cumsum(periods)])
    assert measure.ring_window(edges, skip=1, periods=3) == pytest.approx(1.005e-9, rel=1e-9)
    assert measure.ring_window(edges, skip=1, periods=2) == pytest.approx(1.003e-9, rel=1e-9)
    assert measure.ring_window(edges, skip=2, periods=2) == pytest.approx(1.0075e-9, rel=1e-9)
    # later edges are ignored, so a window read after a longer run gives the same mean
    assert measure.ring_window(edges[:5], skip=1, periods=3) == pytest.approx(1.005e-9, rel=1e-9)


def test_ring_window_accepts_a_ring_that_speeds_up():
    edges = np.cumsum([0.3e-9, 1.1e-9, 1.05e-9, 1.04e-9, 1.04e-9])
    assert measure.ring_window(edges, skip=1, periods=3) == pytest.approx(1.0433e-9, rel=1e-4)


@pytest.mark.parametrize("periods, message", [
    ([1.0e-9, 1.01e-9, 2.02e-9, 1.02e-9], "edge was lost or added"),
    ([1.0e-9, 1.01e-9, 0.5e-9, 0.52e-9], "edge was lost or added"),
    ([2.0e-9, 1.0e-9, 1.01e-9, 1.02e-9], "period 2 differs"),
    ([1.0e-9, 1.01e-9, 1.03e-9, 1.01e-9], "do not move one way"),
    ([1.0e-9, 1.03e-9, 1.01e-9, 1.03e-9], "do not move one way"),
    ([1.0e-9, 0.98e-9, 1.0e-9, 0.98e-9], "do not move one way"),
])
def test_ring_window_refuses_lost_edges_and_wandering_periods(periods, message):
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(measure.MeasureError, match=message):
        measure.ring_window(edges, skip=1, periods=3)


@pytest.mark.parametrize("periods, mean", [
    ([1.0e-9, 1.01e-9, 1.02e-9, 1.012e-9], 1.014e-9),
    ([1.0e-9, 1.01e-9, 1.016e-9, 1.013e-9], 1.013e-9),
    # a start 6 % short, as in band 1
    ([0.76e-9, 0.807e-9, 0.809e-9, 0.81e-9], 0.80867e-9),
])
def test_ring_window_passes_the_start_and_small_reversals(periods, mean):
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.ring_window(edges, skip=1, periods=3) == pytest.approx(mean, rel=1e-5)


@pytest.mark.parametrize("edges, message", [
    ([0.0, 1e-9, 2e-9, 3e-9], "not the 4 of the window"),
    ([0.0, 2e-9, 1e-9, 3e-9, 4e-9], "rising time order"),
    ([0.0, 1e-9, float("nan"), 3e-9, 4e-9], "not a number"),
    ([], "empty"),
])
def test_ring_window_refuses_short_or_garbled_edges(edges, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ring_window(edges, skip=1, periods=3)


# checked traces

def test_trace_refuses_what_it_should():
    time = np.linspace(0, 1e-9, 5)
    assert measure.trace(time, time * 2)[1][-1] == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError, match="differ in shape"):
        measure.trace(time, time[:4])
    with pytest.raises(measure.MeasureError, match="fewer than the 8 needed"):
        measure.trace(time, time, least=8)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.trace(time[::-1], time)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.trace([0, 1, 1, 2], [0, 0, 0, 0], rising=True)
    with pytest.raises(ValueError, match="not numeric"):
        measure.trace(["a", "b"], [1, 2], error=ValueError)


LOCK_T = 2e-9


def settling_errors(start=150e-12, gain=0.2, cycles=40):
    return start * (1 - gain) ** np.arange(cycles)


def test_lock_run_locks_a_loop_that_settles():
    held = measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.2, -1.0e-9, -1.5e-9)
    assert held.locked and not held.reasons
    assert held.held_from == int(np.argmax(np.abs(settling_errors()) <= 20e-12))
    assert held.start_offset == pytest.approx(0.075)
    assert held.time_constant == pytest.approx(5.0)
    assert held.gain_ratio == pytest.approx(2 / 3)


def test_lock_run_needs_sixteen_cycles_in_a_row():
    errors = np.full(30, 5e-12)
    errors[:10] = 100e-12
    errors[25] = 30e-12
    held = measure.lock_run(errors, LOCK_T, 150e-12, 40, 0.2, -1e-9, -1e-9)
    assert not held.locked and held.held_from is None
    assert any("15 cycles" in reason for reason in held.reasons)
    errors[25] = -19e-12
    assert measure.lock_run(errors, LOCK_T, 150e-12, 40, 0.2, -1e-9, -1e-9).locked


def test_lock_run_refuses_a_run_under_five_time_constants():
    held = measure.lock_run(settling_errors(), LOCK_T, 150e-12, 24, 0.2, -1e-9, -1e-9)
    assert not held.locked and "time constants" in held.reasons[0]
    assert measure.lock_run(settling_errors(), LOCK_T, 150e-12, 25, 0.2, -1e-9, -1e-9).locked
    assert not measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.1, -1e-9, -1e-9).locked


def test_lock_run_refuses_a_line_gain_under_a_third():
    held = measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.2, -0.3e-9, -1e-9)
    assert not held.locked and "under a third" in held.reasons[0]
    assert measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.2, -0.34e-9, -1e-9).locked
    assert not measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.2, 1e-9, -1e-9).locked


def test_lock_run_refuses_a_start_near_lock():
    held = measure.lock_run(settling_errors(), LOCK_T, -99e-12, 40, 0.2, -1e-9, -1e-9)
    assert not held.locked and "5 %" in held.reasons[0]
    assert measure.lock_run(settling_errors(), LOCK_T, -101e-12, 40, 0.2, -1e-9, -1e-9).locked


def test_lock_run_refuses_garbled_input():
    errors = settling_errors()
    errors[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_run(errors, LOCK_T, 150e-12, 40, 0.2, -1e-9, -1e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_run([], LOCK_T, 150e-12, 40, 0.2, -1e-9, -1e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.0, -1e-9, -1e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_run(settling_errors(), LOCK_T, 150e-12, 40, 0.2, -1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.lock_run(settling_errors(), LOCK_T, "x", 40, 0.2, -1e-9, -1e-9)


def test_chord_slope_takes_the_segment_that_holds_the_point():
    points = [0.7, 0.8, 1.0]
    values = [3.0e-9, 2.5e-9, 2.3e-9]
    assert measure.chord_slope(points, values, 0.75) == pytest.approx(-5e-9)
    assert measure.chord_slope(points, values, 0.9) == pytest.approx(-1e-9)
    assert measure.chord_slope(points, values, 1.2) == pytest.approx(-1e-9)
    assert measure.chord_slope(points, values, 0.6) == pytest.approx(-5e-9)
    with pytest.raises(measure.MeasureError):
        measure.chord_slope([0.8, 0.7], values[:2], 0.75)
    with pytest.raises(measure.MeasureError):
        measure.chord_slope(points, values[:2], 0.75)


def test_held_window_finds_the_first_hold_in_a_row():
    errors = np.array([30, 10, -5, 25, *([4] * 16), 30]) * 1e-12
    assert measure.held_window(errors) == 4
    assert measure.held_window(errors[:19]) is None
    assert measure.held_window([0.0, 1e-12, 0.0], hold=3) == 0
    assert measure.held_window([21e-12] * 20) is None


def kick_answer(gain=0.3, share=0.35, cycles=48, at=10, noise=0.3 * PS):
    ratio = math.exp(-2 * math.pi * 75e6 / 500e6)
    error = 11.7 * PS + measure.dll_answer(gain, ratio, cycles, state=(0.0, -20 * PS))
    error = error + share * measure.dll_answer(gain, ratio, cycles, [(at, 175 * PS)])
    return error + np.random.default_rng(5).normal(0, noise, cycles)


def test_dll_answer_of_a_first_order_loop():
    answer = measure.dll_answer(0.2, 0.0, 8, [(2, 10 * PS)])
    assert answer[:2] == pytest.approx(0, abs=1e-18)
    assert answer[2:] == pytest.approx(2 * PS * 0.8 ** np.arange(6), rel=1e-9)


def test_answer_bandwidth_of_a_first_order_loop():
    gain = 0.15
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    expected = math.acos(cosine) * 500e6 / (2 * math.pi)
    assert measure.answer_bandwidth(gain, 0.0, 500e6) == pytest.approx(expected, rel=0.01)


def test_kick_fit_reads_gain_pole_and_share():
    found = measure.kick_fit(kick_answer(), [(10, 175 * PS)], 500e6, skip=[])
    assert found.gain == pytest.approx(0.3, rel=0.05)
    assert found.share == pytest.approx(0.35, rel=0.05)
    assert found.pole_hz == pytest.approx(75e6, rel=0.1) and found.pole_fitted
    assert found.rms < 0.4 * PS
    held = measure.kick_fit(kick_answer(), [(10, 175 * PS)], 500e6, 75e6)
    assert held.gain == pytest.approx(0.3, rel=0.05) and not held.pole_fitted


def test_kick_fit_refuses_the_wrong_sign_a_poor_fit_and_a_small_answer():
    with pytest.raises(measure.MeasureError, match="wrong way"):
        measure.kick_fit(kick_answer(), [(10, -175 * PS)], 500e6, 75e6)
    with pytest.raises(measure.MeasureError, match="rms"):
        measure.kick_fit(kick_answer(noise=12 * PS), [(10, 175 * PS)], 500e6, 75e6)
    with pytest.raises(measure.MeasureError, match="too small|pin"):
        measure.kick_fit(kick_answer(share=0.01), [(10, 175 * PS)], 500e6, 75e6)


def test_kick_fit_refuses_a_gain_it_cannot_pin():
    with pytest.raises(measure.MeasureError, match="pin"):
        measure.kick_fit(kick_answer(gain=0.02, share=1.0), [(10, 175 * PS)], 500e6, 75e6)


@pytest.mark.parametrize("errors, steps, skip", [
    (np.zeros(6), [(3, 175 * PS)], []),
    (np.zeros(20), [(1, 175 * PS)], []),
    (np.zeros(20), [(10, 0.0)], []),
    (np.zeros(20), [(10, 175 * PS)], [25]),
    (np.where(np.arange(20) == 4, np.nan, 0.0), [(10, 175 * PS)], []),
])
def test_kick_fit_refuses_garbled_input(errors, steps, skip):
    with pytest.raises(measure.MeasureError):
        measure.kick_fit(errors, steps, 500e6, 75e6, skip=skip)
