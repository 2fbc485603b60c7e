import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import loop as model_loop  # noqa: E402
from propel import kit, measure  # noqa: E402

T = 2e-9
PS = 1e-12
POLE = -math.log(0.8) * 500e6 / (2 * math.pi)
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
    schedule = loop.closed_schedule(0.32)
    delays = T + np.array([30, -12, 5, 0, -40, 8]) * PS
    data, first = run_data(delays, schedule)
    index, lin, t12, delay = loop.cycles_of(data, CORNER, T, schedule)
    assert list(index) == list(range(first, first + delays.size))
    assert delay == pytest.approx(delays, abs=0.1 * PS)
    assert t12 - lin == pytest.approx(delays, abs=0.1 * PS)


def test_cycles_of_a_line_longer_than_a_period():
    schedule = loop.closed_schedule(0.32)
    delays = T * np.array([1.1, 1.12, 1.15, 1.18])
    data, _ = run_data(delays, schedule)
    assert loop.cycles_of(data, CORNER, T, schedule)[3] == pytest.approx(delays, abs=0.1 * PS)


def test_cycles_of_refuses_a_lost_t12_edge():
    schedule = loop.closed_schedule(0.32)
    data, _ = run_data(T + np.zeros(8), schedule, lost=3)
    with pytest.raises(measure.MeasureError):
        loop.cycles_of(data, CORNER, T, schedule)


def test_cycles_of_refuses_a_lin_edge_off_the_reference():
    schedule = loop.closed_schedule(0.32)
    first = int(np.ceil(schedule.enable))
    data, _ = run_data(T + np.zeros(8), schedule, extra=schedule.seconds(first + 4, T) + 600 * PS)
    with pytest.raises((loop.BenchError, measure.MeasureError)):
        loop.cycles_of(data, CORNER, T, schedule)


def test_cycles_of_refuses_a_quiet_line():
    schedule = loop.closed_schedule(0.32)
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
    schedule = loop.closed_schedule(0.32)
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
    schedule = loop.closed_schedule(0.32)
    text = loop.reference(schedule, T).split("\n")[0]
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].replace("{vdd}", "1").split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)] - loop.REFERENCE_EDGE / 2
    cycle = (rises - schedule.start(T)) / T
    shift = (cycle - np.round(cycle)) * T
    at = schedule.steps[0][0]
    assert shift[:at] == pytest.approx(0, abs=1e-3 * PS)
    assert shift[at:] == pytest.approx(loop.STEP, abs=1e-3 * PS)
    assert 150 * PS <= loop.STEP <= 200 * PS


def test_closed_schedule_lasts_five_time_constants_and_holds_before_the_step():
    for gain in (0.8, 0.32, 0.2, 0.15):
        schedule = loop.closed_schedule(gain)
        step = schedule.steps[0][0]
        planned = loop.PLAN_SHARE * gain
        assert schedule.enable < schedule.pump_on < schedule.closed <= schedule.hold[0]
        assert schedule.hold == (step - 17, step - 1)
        assert step - schedule.closed >= 3 / planned + 16
        assert schedule.cycles - step >= max(1.5 / planned, loop.STEP_AFTER)
        assert schedule.cycles - schedule.closed >= 5 / planned
        assert schedule.cycles <= loop.RUN_MOST
    capped = loop.closed_schedule(0.06)
    assert capped.cycles == loop.RUN_MOST
    assert capped.cycles - capped.steps[0][0] == loop.WEAK_AFTER


def test_closed_schedule_cuts_short_a_loop_too_weak_to_show_lock():
    for gain in (0.035, 0.011):
        weak = loop.closed_schedule(gain)
        step = weak.steps[0][0]
        assert weak.closed + 5 / (loop.WEAK_SHARE * gain) > loop.RUN_MOST
        assert weak.cycles - step == loop.WEAK_AFTER
        assert step - weak.closed >= loop.STEP_AHEAD + loop.CLEAR_AFTER + 2
        assert weak.hold == (step - 17, step - 1) and weak.closed <= weak.hold[0]
        assert weak.cycles < loop.RUN_MOST and weak.short


def test_closed_deck_turns_the_pump_on_after_the_line():
    schedule = loop.closed_schedule(0.32)
    text = loop.control("cp_en", [(0, 0), (schedule.seconds(schedule.pump_on, T), 1)])
    assert text.startswith("vcp_en cp_en_src 0 pwl(0 0")
    assert f"{schedule.seconds(schedule.pump_on, T):.6e} 0" in text


def test_open_points_bracket_vcal_and_the_lock_point():
    points = loop.open_points(0.85, 0.80)
    assert len(points) == 3
    assert points[0] == pytest.approx(0.75) and points[-1] == pytest.approx(0.90)
    wide = loop.open_points(0.70, 1.10)
    assert len(wide) == 3
    assert wide[0] == pytest.approx(0.65) and wide[-1] == pytest.approx(1.15)
    assert loop.open_points(0.80, 0.85) == pytest.approx(points)


def test_top_level_swaps_the_counter_and_lane_for_their_loads():
    closed = loop.top_level("closed")
    line = loop.top_level("line")
    for text in (closed, line):
        instance = next(row for row in text.split("\n") if row.startswith("xcounter"))
        assert instance.split()[-1] == "loop_counter_load"
        assert " clk " in next(row for row in text.split("\n") if row.startswith("Xiclkn"))
    assert next(row for row in closed.split("\n") if row.startswith("xlane0")).split()[-1] == "interp"
    assert next(row for row in line.split("\n") if row.startswith("xlane0")).split()[-1] == "loop_lane_load"
    assert sum(row.startswith("xt") and row.endswith("interp_tri") for row in line.split("\n")) == 12


def test_line_deck_keeps_the_line_and_loads_the_rest():
    rows = loop.top_level("line").split("\n")
    block = {row.split()[0]: row.split()[-1] for row in rows if row[:1] in "xX" and len(row.split()) > 2}
    for name, load in (("xpfd", "loop_pfd_load"), ("xfld", "loop_fld_load"), ("xdiv8", "loop_div8_load"),
                       ("xvwin", "loop_monitor_load")):
        assert block[name] == load
    for name, kept in (("xline", "line"), ("xrefbuf", "refbuf"), ("xcp", "cp"), ("xb0", "obuf"), ("xb1", "obufi")):
        assert block[name] == kept
    text = "\n".join(rows)
    pfd = text[text.index(".subckt loop_pfd_load"):text.index(".ends loop_pfd_load")].split("\n")[1:]
    gates = {row.split()[2] for row in pfd if row.startswith("x")}
    assert gates == {"ref", "fb", "clk"}
    # the PFD's input inverter on t12 still switches its own output
    drains = {row.split()[1] for row in pfd if row.startswith("x") and row.split()[2] == "fb"}
    assert len(drains) == 1 and not drains & set(kit.ports("pfd"))
    assert "rupb upb vdd 1meg" in pfd and "rup up vss 1meg" in pfd


def test_gate_load_of_a_known_block(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "tests" / "cases" / "gate_load.sp"))
    loop.definition.cache_clear()
    try:
        text = loop.gate_load("gl_block", "gl_load", ["a"])
    finally:
        loop.definition.cache_clear()
    assert text.split("\n") == [
        ".subckt gl_load a en y vdd vss",
        "cwire a vss 3f",
        "cstage_in a vss 1f",
        "xstage_1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1",
        "xflop_17 flop_a_27_47# a vss vss sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "xflop_18 flop_a_27_47# a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u",
        "xin1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84",
        "xin2 n1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
        "xen n1 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
        "ren en vss 1meg",
        "ry y vss 1meg",
        ".ends gl_load",
    ]


def test_gate_load_refuses_a_missing_port_and_an_ungated_block(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "tests" / "cases" / "gate_load.sp"))
    loop.definition.cache_clear()
    try:
        with pytest.raises(loop.BenchError, match="no port b"):
            loop.gate_load("gl_block", "gl_load", ["b"])
        with pytest.raises(loop.BenchError, match="no device gated"):
            loop.gate_load("gl_block", "gl_load", ["y"])
    finally:
        loop.definition.cache_clear()


def fitted(gain=0.15, ratio=0.8, steps=((6, 20 * PS), (14, -20 * PS)), cycles=22, start=-30 * PS, noise=0.1 * PS):
    error = 2 * PS + model_loop.dll_response(gain, ratio, cycles, list(steps), state=(0.0, start))
    return error + np.random.default_rng(3).normal(0, noise, cycles)


def found_for(error, steps):
    return model_loop.fit_response(error, steps, 500e6, POLE)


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


def test_dll_response_of_a_first_order_loop():
    response = model_loop.dll_response(0.2, 0.0, 8, [(2, 10 * PS)])
    assert response[:2] == pytest.approx(0, abs=1e-18)
    assert response[2:] == pytest.approx(2 * PS * 0.8 ** np.arange(6), rel=1e-9)


def test_dll_response_through_the_pole_rises_later_and_rings():
    response = model_loop.dll_response(0.15, 0.84, 80, [(0, 10 * PS)])
    assert response[0] == pytest.approx(0.15 * 0.16 * 10 * PS, rel=1e-9)
    assert int(np.argmax(response)) > 0
    assert response.min() < 0
    assert abs(response[-1]) < 0.05 * response.max()


def test_fit_response_finds_gain_and_pole():
    steps = [(6, 20 * PS), (14, -20 * PS)]
    for gain in (0.08, 0.15, 0.3):
        error = fitted(gain=gain, steps=steps, noise=0.03 * PS)
        held = model_loop.fit_response(error, steps, 500e6, POLE)
        free = model_loop.fit_response(error, steps, 500e6)
        assert held.gain == pytest.approx(gain, rel=0.05)
        assert free.gain == pytest.approx(gain, rel=0.1)
        assert free.pole_hz == pytest.approx(POLE, rel=0.2)
        assert held.baseline == pytest.approx(2 * PS, abs=0.3 * PS)
        assert held.rms < 0.2 * PS


def test_fit_response_bandwidth_of_a_first_order_loop():
    gain = 0.15
    steps = [(6, 20 * PS), (14, -20 * PS)]
    found = model_loop.fit_response(fitted(gain=gain, ratio=0.0, steps=steps, noise=0.0), steps, 500e6, 1e15)
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    assert found.bandwidth == pytest.approx(math.acos(cosine) * 500e6 / (2 * math.pi), rel=0.01)


def test_fit_response_refuses_a_response_of_the_wrong_sign():
    steps = [(6, 20 * PS), (14, -20 * PS)]
    error = fitted(steps=[(6, -20 * PS), (14, 20 * PS)])
    with pytest.raises(model_loop.ResponseError):
        model_loop.fit_response(error, steps, 500e6, POLE)


def test_fit_response_refuses_a_poor_fit_and_a_small_response():
    steps = [(6, 20 * PS), (14, -20 * PS)]
    with pytest.raises(model_loop.ResponseError, match="rms"):
        model_loop.fit_response(fitted(steps=steps, noise=3 * PS), steps, 500e6, POLE)
    with pytest.raises(model_loop.ResponseError, match="too small"):
        model_loop.fit_response(fitted(gain=0.02, steps=steps), steps, 500e6, POLE)


def test_fit_response_refuses_garbled_input():
    steps = [(6, 20 * PS)]
    error = fitted(steps=steps)
    with pytest.raises(model_loop.ResponseError):
        model_loop.fit_response(np.where(np.arange(22) == 3, np.nan, error), steps, 500e6, POLE)
    with pytest.raises(model_loop.ResponseError):
        model_loop.fit_response(error[:6], steps, 500e6, POLE)
    with pytest.raises(model_loop.ResponseError):
        model_loop.fit_response(error, [(20, 20 * PS)], 500e6, POLE)
    with pytest.raises(model_loop.ResponseError):
        model_loop.fit_response(error, [(6, 0.0)], 500e6, POLE)


def pumped(slope, cycles=16, steps=((8, 40 * PS),), leak=-0.2e-3):
    """vctrl ahead of each lin edge for a pump that moves it, at each lin edge, by slope (V/s) times the error
    the PFD sees there."""
    index = np.arange(2, 2 + cycles)
    error = 30 * PS * 0.8 ** np.arange(cycles) + np.tile([0.5 * PS, -0.5 * PS], cycles // 2)
    moves = {at: size for at, size in steps}
    before = [0.8, 0.8]
    for n in range(1, cycles - 1):
        seen = error[n - 1] - moves.get(index[n], 0.0)
        before.append(before[-1] + slope * seen + leak)
    return index, error, np.array(before)


class Held:
    bias_pole = POLE


def test_response_keeps_the_fitted_pole_where_both_fits_agree():
    steps = [(12, 20 * PS), (20, -20 * PS)]
    index = np.arange(4, 28)
    error = fitted(steps=[(at - 4, size) for at, size in steps], cycles=index.size, noise=0.03 * PS)
    schedule = loop.Schedule("locked", 1.25, 3.25, (4, 12), steps, 28)
    found, begin, reason = loop.response(Held, 500e6, error, index, schedule, 4, lambda text: None)
    assert reason is None and begin == 4
    assert found.pole_fitted
    assert found.gain == pytest.approx(0.15, rel=0.1)


def test_response_refuses_fits_that_disagree(monkeypatch):
    import types

    held = {}

    def fake(errors, steps, fref, pole=None, skip=()):
        return types.SimpleNamespace(gain=0.1, spread=0.01, pole_hz=1e7, baseline=0.0, rms=0.1 * PS,
                                     bandwidth=10e6 if pole is None else held["bandwidth"], pole_fitted=pole is None)
    monkeypatch.setattr(model_loop, "fit_response", fake)
    steps = [(12, 20 * PS), (20, -20 * PS)]
    index = np.arange(4, 28)
    schedule = loop.Schedule("locked", 1.25, 3.25, (4, 12), steps, 28)
    for bandwidth in (13e6, 7e6):
        held["bandwidth"] = bandwidth
        found, _, reason = loop.response(Held, 500e6, np.zeros(index.size), index, schedule, 4, lambda text: None)
        assert found is None and "apart" in reason
    held["bandwidth"] = 11.5e6
    found, _, reason = loop.response(Held, 500e6, np.zeros(index.size), index, schedule, 4, lambda text: None)
    assert reason is None and found.pole_fitted and found.bandwidth == 10e6
    with pytest.raises(loop.BenchError):
        loop.response(Held, 500e6, np.zeros(index.size - 1), np.delete(index, 3), schedule, 4, lambda text: None)


def test_static_error_is_the_mean_of_the_hold_window():
    index = np.arange(6, 40)
    error = np.where(index < 24, 50 * PS, 3 * PS) + np.where(index >= 40, 100 * PS, 0)
    schedule = loop.Schedule("closed", 1.25, 5.25, (24, 40), [(40, loop.STEP)], 56)
    value, (first, last) = loop.static_error(error, index, schedule)
    assert value == pytest.approx(3 * PS)
    assert (first, last) == (24, 39)
    error[index == 30] = -1 * PS
    assert loop.static_error(error, index, schedule)[0] == pytest.approx(3 * PS - 4 * PS / 16)


def test_static_error_refuses_a_drifting_window_and_missing_cycles():
    index = np.arange(6, 40)
    schedule = loop.Schedule("closed", 1.25, 5.25, (24, 40), [(40, loop.STEP)], 56)
    with pytest.raises(measure.MeasureError):
        loop.static_error(np.where(index < 24, 0, (index - 24) * PS), index, schedule)
    with pytest.raises(loop.BenchError):
        loop.static_error(np.zeros(index.size - 1), np.delete(index, 25), schedule)




def test_fit_response_skips_the_cycles_a_step_disturbs():
    steps = [(10, 175 * PS)]
    clean = fitted(gain=0.15, ratio=0.8, steps=steps, cycles=40, noise=0.2 * PS)
    spoiled = clean.copy()
    spoiled[9] -= 8 * PS
    spoiled[10] += 30 * PS
    found = model_loop.fit_response(spoiled, steps, 500e6, None, skip=[9, 10])
    assert found.gain == pytest.approx(0.15, rel=0.05)
    assert found.rms < 0.5 * PS
    assert model_loop.fit_response(spoiled, steps, 500e6, None).rms > 3 * found.rms
    with pytest.raises(model_loop.ResponseError):
        model_loop.fit_response(clean, steps, 500e6, None, skip=[40])


def test_disturbed_cycles_are_the_step_and_the_one_before():
    schedule = loop.closed_schedule(0.32)
    at = schedule.steps[0][0]
    assert loop.disturbed(schedule) == [at - 1, at]


def kick_case(gain, share):
    path = ROOT / "tests" / "cases" / "kick_answers.txt"
    names = path.read_text().split("\n")[0].split()[2:]
    return np.loadtxt(path)[:, 1 + names.index(f"g{gain:g}_a{share:g}")]


KICK_STEPS = [(10, 175 * PS)]
KICK_POLE = 75e6


@pytest.mark.parametrize("share", [1.0, 0.35])
@pytest.mark.parametrize("gain", [0.1, 0.2, 0.3, 0.45])
def test_step_fits_read_the_gain_of_a_known_answer(gain, share):
    for found, size, problem in loop.step_fits(kick_case(gain, share), KICK_STEPS, 500e6, [None, KICK_POLE], [9, 10]):
        assert problem is None
        assert found.gain == pytest.approx(gain, rel=0.05)
        assert found.pole_hz == pytest.approx(KICK_POLE, rel=0.1)
        assert found.baseline == pytest.approx(11.7 * PS, abs=0.5 * PS)
        assert size.startswith("answer's size tied") == (share == 1.0)
        assert getattr(found, "share", 1.0) == pytest.approx(share, rel=0.1)


def test_step_fits_of_the_weakest_known_answer():
    for found, size, _ in loop.step_fits(kick_case(0.05, 1.0), KICK_STEPS, 500e6, [None, KICK_POLE], [9, 10]):
        assert found.gain == pytest.approx(0.05, rel=0.05) and size.startswith("answer's size tied")


@pytest.mark.xfail(strict=True, reason="listed miss: at 0.05 a cycle and a share of 0.35, 38 cycles after the step "
                   "do not pin the gain with the answer's size free, and the tied fit reads 0.021")
def test_step_fits_of_a_weak_answer_that_arrives_in_part():
    found, _, _ = loop.step_fits(kick_case(0.05, 0.35), KICK_STEPS, 500e6, [KICK_POLE], [9, 10])[0]
    assert found.gain == pytest.approx(0.05, rel=0.2)


def test_step_fits_need_the_disturbed_cycles_left_out():
    error = kick_case(0.3, 0.35)
    found, _, _ = loop.step_fits(error, KICK_STEPS, 500e6, [KICK_POLE], [])[0]
    assert found is None or abs(found.gain - 0.3) > 0.015 or found.rms > 1 * PS
    clean = error.copy()
    clean[9] += 5 * PS
    clean[10] -= 12 * PS
    found, _, problem = loop.step_fits(clean, KICK_STEPS, 500e6, [KICK_POLE], [])[0]
    assert problem is None and found.gain == pytest.approx(0.3, rel=0.05)


def test_step_fits_use_one_model_for_every_pole(monkeypatch):
    import types

    def free(errors, steps, fref, pole=None, skip=()):
        share = 0.5 if pole is None else 0.95
        return types.SimpleNamespace(gain=0.2, share=share, share_spread=0.01, bandwidth=20e6)

    def tied(errors, steps, fref, pole=None, skip=()):
        return types.SimpleNamespace(gain=0.1, bandwidth=10e6)

    monkeypatch.setattr(measure, "kick_fit", free)
    monkeypatch.setattr(model_loop, "fit_response", tied)
    fits = loop.step_fits(np.zeros(30), KICK_STEPS, 500e6, [None, KICK_POLE], [])
    assert all(size.startswith("answer's size tied") for _, size, _ in fits)


def test_step_fits_refuse_an_answer_of_the_wrong_sign():
    error = kick_case(0.2, 0.35)
    mirrored = 2 * error[:9].mean() - error
    for found, _, problem in loop.step_fits(mirrored, KICK_STEPS, 500e6, [None, KICK_POLE], [9, 10]):
        assert found is None and "wrong way" in problem
