import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from propel import kit, measure  # noqa: E402

T = 2e-9
PS = 1e-12
CORNER = kit.Corner("tt", "tt", 1.8, 27.0)


def square(time, edges, width):
    """0/1.8 V pulses rising at each edge time for width, with 10 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge + 5 * PS) / (10 * PS), 0, 1)
                           * np.clip((edge + width - time + 5 * PS) / (10 * PS), 0, 1))
    return 1.8 * value


def run_data(delays, schedule, lost=None, extra=None):
    """lin rising 200 ps after each reference falling edge from line_en on, t12 a delay later."""
    cycles = len(delays)
    first = int(np.ceil(schedule.enable))
    lin = np.array([schedule.seconds(first + n, T) + T / 2 + 200 * PS for n in range(cycles)])
    t12 = lin + np.asarray(delays)
    if lost is not None:
        t12 = np.delete(t12, lost)
    if extra is not None:
        lin = np.sort(np.append(lin, extra))
    time = np.arange(0, schedule.seconds(first + cycles + 3, T), 2 * PS)
    data = {"time": time, "lin": square(time, lin, T / 4), "t12": square(time, t12, T / 4)}
    return data, first


def test_cycles_of_pairs_each_lin_edge_with_its_own_t12_edge():
    schedule = loop.locked_schedule()
    delays = T + np.array([30, -12, 5, 0, -40, 8]) * PS
    data, first = run_data(delays, schedule)
    index, lin, t12, delay = loop.cycles_of(data, CORNER, T, schedule)
    assert list(index) == list(range(first, first + delays.size))
    assert delay == pytest.approx(delays, abs=0.1 * PS)
    assert t12 - lin == pytest.approx(delays, abs=0.1 * PS)


def test_cycles_of_a_line_longer_than_a_period():
    schedule = loop.locked_schedule()
    delays = T * np.array([1.1, 1.12, 1.15, 1.18])
    data, _ = run_data(delays, schedule)
    assert loop.cycles_of(data, CORNER, T, schedule)[3] == pytest.approx(delays, abs=0.1 * PS)


def test_cycles_of_refuses_a_lost_t12_edge():
    schedule = loop.locked_schedule()
    data, _ = run_data(T + np.zeros(8), schedule, lost=3)
    with pytest.raises(measure.MeasureError):
        loop.cycles_of(data, CORNER, T, schedule)


def test_cycles_of_refuses_a_lin_edge_off_the_reference():
    schedule = loop.locked_schedule()
    first = int(np.ceil(schedule.enable))
    data, _ = run_data(T + np.zeros(8), schedule, extra=schedule.seconds(first + 4, T) + 600 * PS)
    with pytest.raises((loop.BenchError, measure.MeasureError)):
        loop.cycles_of(data, CORNER, T, schedule)


def test_cycles_of_refuses_a_quiet_line():
    schedule = loop.locked_schedule()
    time = np.linspace(0, 40e-9, 1000)
    data = {"time": time, "lin": np.zeros_like(time), "t12": np.zeros_like(time)}
    with pytest.raises(loop.BenchError, match="did not start"):
        loop.cycles_of(data, CORNER, T, schedule)


def test_average_power_of_known_currents():
    time = np.linspace(0, 10e-9, 1001)
    data = {"time": time}
    for number, supply in enumerate(loop.SUPPLIES):
        # a source delivers current as a negative branch current
        data[supply] = -(number + 1) * 100e-6 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * time))
    power = loop.average_power(data, CORNER, 0, 10e-9)
    for number, supply in enumerate(loop.SUPPLIES):
        assert power[supply] == pytest.approx((number + 1) * 100e-6 * 1.8, rel=1e-3)


def test_average_power_needs_points_in_the_window():
    time = np.linspace(0, 10e-9, 11)
    data = {"time": time, **{supply: np.zeros_like(time) for supply in loop.SUPPLIES}}
    with pytest.raises(loop.BenchError):
        loop.average_power(data, CORNER, 2e-9, 3e-9)


def test_lock_flags_count_only_the_hold_window():
    schedule = loop.locked_schedule()
    start, end = (schedule.seconds(cycle, T) for cycle in schedule.hold)
    time = np.linspace(0, end + 4 * T, 4001)
    data = {"time": time}
    for flag in loop.FLAGS:
        data[flag] = np.zeros_like(time)
    data["late"][time < start - T / 2] = 1.8
    data["early"][(time > start + T) & (time < start + 2 * T)] = 1.8
    flags = loop.lock_flags(data, CORNER, T, schedule)
    assert flags["late"] == 0
    assert flags["early"] == 1
    assert sum(flags.values()) == 1


def test_reference_shifts_every_edge_from_the_step_on():
    schedule = loop.whole_schedule()
    text = loop.reference(schedule, T).split("\n")[0]
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].replace("{vdd}", "1").split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)] - loop.REFERENCE_EDGE / 2
    cycle = (rises - schedule.start(T)) / T
    shift = (cycle - np.round(cycle)) * T
    up, down = schedule.steps[0][0], schedule.steps[1][0]
    assert shift[:up] == pytest.approx(0, abs=1e-3 * PS)
    assert shift[up:down] == pytest.approx(loop.STEP, abs=1e-3 * PS)
    assert shift[down:] == pytest.approx(0, abs=1e-3 * PS)
    assert loop.STEP == pytest.approx(20 * PS)
    assert schedule.steps[1][1] == pytest.approx(-20 * PS)


def test_locked_schedule_is_twelve_cycles_with_one_step():
    schedule = loop.locked_schedule()
    assert schedule.cycles == 12
    assert len(schedule.steps) == 1 and schedule.steps[0][1] == pytest.approx(100 * PS)
    assert schedule.hold[0] < schedule.steps[0][0] <= schedule.cycles - 6


def test_trend_of_a_start_decaying_at_the_fitted_gain():
    index = np.arange(1, 13)
    gain = 0.17
    settled = -4 * PS + 6 * PS * (1 - gain) ** (index - 1)
    error = settled + np.where(index >= 5, 3.4 * PS * (1 - gain) ** np.clip(index - 5, 0, None), 0)
    base = loop.trend(error, index, 1, 5, 13, gain)
    assert base == pytest.approx(settled, abs=1e-3 * PS)
    assert (error - base)[index >= 5][0] == pytest.approx(3.4 * PS, abs=1e-3 * PS)


def test_trend_without_a_fit_is_the_line_through_the_cycles_before():
    index = np.arange(1, 13)
    error = 1 * PS * index - 2 * PS
    error[index >= 5] -= 3 * PS
    base = loop.trend(error, index, 1, 5, 13)
    assert base == pytest.approx(1 * PS * index - 2 * PS, abs=1e-3 * PS)
    with pytest.raises(loop.BenchError):
        loop.trend(error, index, 4, 5, 13)


def test_quiet_start_refuses_a_line_at_mid_supply():
    loop.quiet_start({"lin": np.array([1.75, 0.0])}, CORNER)
    loop.quiet_start({"lin": np.array([0.02, 1.8])}, CORNER)
    with pytest.raises(loop.BenchError, match="operating point"):
        loop.quiet_start({"lin": np.array([0.93, 1.8])}, CORNER)


def test_ngspice_times_from_rusage(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 120.5 \nTotal analysis time (seconds) = 100.5\n"
                                      "Transient analysis time = 70.25\n")
    parse, operating, transient = loop.ngspice_times(tmp_path, "run")
    assert (parse, operating, transient) == pytest.approx((20.0, 30.25, 70.25))
    (tmp_path / "short.log").write_text("Total elapsed time (seconds) = 12\n")
    assert loop.ngspice_times(tmp_path, "short") is None


def test_correction_is_read_above_the_scatter_before_the_step():
    after = np.arange(10) >= 4
    scatter = np.tile([0.2 * PS, -0.2 * PS], 5)
    for size in (3 * PS, -3 * PS):
        deviation = scatter + np.where(after, size * 0.85 ** np.clip(np.arange(10) - 4, 0, None), 0)
        shown, floor = loop.correction(deviation, after, np.zeros(10))
        assert np.sign(shown) == np.sign(size) and abs(shown) > floor
    shown, floor = loop.correction(np.tile([0.4 * PS, -0.4 * PS], 5) + np.where(after, 0.6 * PS, 0), after,
                                   np.zeros(10))
    assert floor == pytest.approx(1.2 * PS)
    assert abs(shown) < floor
    with pytest.raises(loop.BenchError):
        loop.correction(np.zeros(4), np.ones(4, dtype=bool), np.zeros(4))


def test_correction_needs_a_trend_that_has_stopped_moving():
    after = np.arange(10) >= 4
    deviation = np.where(after, 3 * PS, 0.0)
    assert loop.correction(deviation, after, 0.5 * PS * np.arange(10))[1] == pytest.approx(1 * PS)
    shown, floor = loop.correction(deviation, after, 18 * PS * np.arange(10))
    assert floor == pytest.approx(36 * PS) and abs(shown) < floor
