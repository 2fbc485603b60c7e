import copy
import json
import math

import numpy as np
import pytest

from model import calibrate, loop, params, plant, sequence

PUMP_CURRENT = 100e-6
CAPACITANCE = 1e-12
CELL_CONSTANT = 1.708e-14
CELL_INTRINSIC = 30e-12
WEIGHTS = [0.0085, 0.017, 0.034, 0.068]


def linear_table():
    """A line of equal cells, delay a / I + b with I linear in vctrl, equal pump currents and a fast bias path."""
    grid = [round(0.1 * step, 3) for step in range(19)]
    law = [[[[CELL_CONSTANT / (1 + 0.3 * band), CELL_INTRINSIC] for _ in range(2)] for _ in range(4)]
           for band in range(4)]
    return {
        "generated": "tests/test_model.py",
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
        "vcal": 0.85,
        "window": [0.5, 1.2],
        "replica": {"vctrl": grid, "current": [40e-6 + 100e-6 * value for value in grid]},
        "cell_law": law,
        "trim_weight": [WEIGHTS] * 4,
        "ring_ratio": [1.0] * 4,
        "pump": {"vctrl": grid, "up": [PUMP_CURRENT] * len(grid), "down": [PUMP_CURRENT] * len(grid)},
        "capacitance": CAPACITANCE,
        "reset_pulse": 0.25e-9,
        "bias_pole": 1e13,
        "startup": {"bias": 20e-9, "linebias": 30e-9, "preset": 10e-9},
    }


@pytest.fixture
def linear():
    return params.Parameters(linear_table())


def test_first_order_settling(linear):
    fref, band, trims = 500e6, 0, [8] * 4
    lock = loop.lock_vctrl(linear, fref, band, trims)
    gain = PUMP_CURRENT * abs(linear.gain(band, trims, lock)) / CAPACITANCE
    assert 0.1 < gain < 0.2
    for offset in (12e-12, -12e-12):
        start = lock - offset / linear.gain(band, trims, lock)
        run = loop.simulate(linear, fref, band, trims, start, 40)
        error = run.error[2:30]
        expected = error[0] * (1 - gain) ** np.arange(error.size)
        assert np.sign(error[0]) == np.sign(-offset)
        assert np.max(np.abs(error - expected)) < 0.08 * abs(error[0])


def test_bandwidth_follows_gain(linear):
    fref, band, trims = 500e6, 0, [8] * 4
    lock = loop.lock_vctrl(linear, fref, band, trims)
    gain = loop.loop_gain(linear, fref, band, trims, lock)
    expected = -math.log(1 - gain) * fref / (2 * math.pi)
    assert loop.bandwidth(linear, fref, band, trims) == pytest.approx(expected, rel=0.15)


def test_white_cell_noise_adds_as_root_count(linear):
    sigma = 1e-12
    fref, band, trims = 500e6, 0, [8] * 4
    lock = loop.lock_vctrl(linear, fref, band, trims)
    # the pump never turns on, so D is the open line's
    run = loop.simulate(linear, fref, band, trims, lock, 3000, cp_on_cycle=10 ** 6, cell_noise=sigma, seed=3)
    spread = np.nanstd(run.error[2:])
    assert spread == pytest.approx(math.sqrt(12) * sigma, rel=0.06)


@pytest.mark.parametrize("section", [0, 2, 3])
def test_skewed_section_is_flagged(linear, section):
    band, trims, fails = calibrate.calibrate(linear.skewed(section, 0.12), 500e6)
    assert fails == [int(index == section) for index in range(4)]


def test_small_skew_is_trimmed(linear):
    band, trims, fails = calibrate.calibrate(linear.skewed(1, 0.02), 500e6)
    assert fails == [0, 0, 0, 0]
    assert trims[1] > max(trims[0], trims[2], trims[3])


def test_band_nearest_target_slower_on_tie():
    counts = {0: 100, 1: 128, 2: 156, 3: 600}

    def count(section, band, trim):
        return counts[band] % 512, int(counts[band] >= 512)
    assert calibrate.choose_band(count)[0] == 1
    counts.update({0: 120, 1: 136})
    assert calibrate.choose_band(count)[0] == 0
    counts.update({0: 136, 1: 120})
    assert calibrate.choose_band(count)[0] == 0


def test_missing_key_refused():
    table = linear_table()
    del table["pump"]
    with pytest.raises(params.ParameterError):
        params.Parameters(table)


def test_nan_refused():
    table = linear_table()
    table["replica"]["current"][5] = math.nan
    with pytest.raises(params.ParameterError):
        params.Parameters(table)
    table = linear_table()
    table["capacitance"] = math.nan
    with pytest.raises(params.ParameterError):
        params.Parameters(table)


def test_file_without_generator_refused(tmp_path):
    table = linear_table()
    del table["generated"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(params.ParameterError):
        params.load(path)
    path.write_text("{not json")
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_typical_loads():
    p = params.typical()
    assert p.window[0] < p.vcal < p.window[1]


def test_garbled_plant_inputs_refused(linear):
    model = plant.Plant(linear, 500e6)
    inputs = {"band": 0, "trim": [8] * 4, "ring": [0] * 4, **{name: 0 for name in plant.BITS}}
    model.clock8(inputs)
    for change in ({"band": 7}, {"trim": [8, 8, 8]}, {"cp_en": 2}):
        with pytest.raises(plant.PlantError):
            model.clock8({**inputs, **change})
    broken = copy.deepcopy(inputs)
    del broken["stop"]
    with pytest.raises(plant.PlantError):
        model.clock8(broken)


def test_plant_counts_ring(linear):
    model = plant.Plant(linear, 500e6)
    inputs = {"band": 0, "trim": [8] * 4, "ring": [0, 1, 0, 0], **{name: 0 for name in plant.BITS}}
    inputs.update(bias_en=1, preset=1)
    for _ in range(4):
        model.clock8(inputs)
    inputs.update(cnt_rst=1)
    model.clock8(inputs)
    inputs.update(cnt_rst=0, cnt_en=1)
    for _ in range(8):
        out = model.clock8(inputs)
    expected, _ = calibrate.ring_count(2e-9, linear.ring_period(1, 0, 8, linear.vcal))
    assert abs(out["q"] - expected) <= 1


def test_settled_cycle():
    error = np.array([100, 50, 10, 30, 5, 1, 0, -2]) * 1e-12
    assert sequence.settled_cycle(error) == 4
    assert sequence.settled_cycle(error[::-1]) is None
    assert sequence.settled_cycle(np.array([-2, 0, 1, 5, 30, 10, 5, 1]) * 1e-12) == 5
    assert sequence.settled_cycle(np.array([100e-12, 50e-12])) is None
