import copy
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import propel  # noqa: E402
from model import calibrate, fit, params  # noqa: E402
from propel import kit  # noqa: E402

CORNER = kit.Corner("tt", "tt", 1.8, 27.0)


def one_band(table, band, rings):
    """A table as the loop's own fit writes it: one band fitted, the code-8 ring of every band."""
    table = copy.deepcopy(table)
    for key in ("cell_law", "trim_weight", "ring_ratio"):
        table[key] = [value if index == band else None for index, value in enumerate(table[key])]
    table["bands"] = [band]
    table["band_rings"] = rings
    table.pop("startup", None)
    return table


def typical_table():
    return copy.deepcopy(params.typical().table)


def test_one_band_fit_gives_measured_rings_elsewhere():
    rings = [1.1e-9, 0.95e-9, 0.8e-9, 0.7e-9]
    p = params.Parameters(one_band(typical_table(), 1, rings))
    assert p.bands == (1,)
    assert p.startup_preset is None
    assert p.ring_period(0, 3, params.TRIM_MID, p.vcal) == pytest.approx(0.7e-9)
    assert p.ring_period(2, 0, params.TRIM_MID, p.vcal) == pytest.approx(1.1e-9)
    assert p.ring_period(0, 1, params.TRIM_MID, p.vcal) == pytest.approx(params.typical().ring_period(0, 1, 8, p.vcal))
    with pytest.raises(params.ParameterError, match="not fitted"):
        p.ring_period(0, 3, 9, p.vcal)
    with pytest.raises(params.ParameterError, match="not fitted"):
        p.cell_delay(0, params.RISE, 2, 8, 0.9)
    with pytest.raises(params.ParameterError, match="not fitted"):
        p.cell_table(0, [8] * 4)


def test_one_band_fit_calibrates_in_its_band():
    full = params.typical()
    band, trims, fails = calibrate.calibrate(full, 500e6)
    rings = [full.ring_period(0, other, params.TRIM_MID, full.vcal) for other in range(params.BANDS)]
    p = params.Parameters(one_band(full.table, band, rings))
    assert calibrate.calibrate(p, 500e6) == (band, trims, fails)


def test_one_band_fit_needs_every_band_ring():
    table = one_band(typical_table(), 1, [1e-9] * 4)
    del table["band_rings"]
    with pytest.raises(params.ParameterError, match="code-8 ring"):
        params.Parameters(table)
    table = one_band(typical_table(), 1, [1e-9, float("nan"), 1e-9, 1e-9])
    with pytest.raises(params.ParameterError):
        params.Parameters(table)
    table = one_band(typical_table(), 1, [1e-9] * 4)
    table["bands"] = [1, 1]
    with pytest.raises(params.ParameterError):
        params.Parameters(table)


def test_window_monitor_thresholds_are_read_in_order():
    table = typical_table()
    table["monitor"] = {"low": 0.42, "high": 1.31}
    p = params.Parameters(table)
    assert (p.vctrl_low, p.vctrl_high) == (0.42, 1.31)
    table["monitor"] = {"low": 1.31, "high": 0.42}
    with pytest.raises(params.ParameterError, match="thresholds"):
        params.Parameters(table)
    del table["monitor"]
    assert not hasattr(params.Parameters(table), "vctrl_low")


def test_fit_fails_clearly_without_the_window_monitor(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "propel.window", None)
    monkeypatch.delattr(propel, "window", raising=False)
    with pytest.raises(fit.FitError, match="propel.window is missing"):
        fit.monitor_thresholds(CORNER, tmp_path, lambda text: None)


def test_fit_refuses_thresholds_out_of_order(tmp_path, monkeypatch):
    class Window:
        @staticmethod
        def thresholds(corner, folder):
            return 1.3, 0.4

    monkeypatch.setitem(sys.modules, "propel.window", Window)
    monkeypatch.setattr(propel, "window", Window, raising=False)
    with pytest.raises(fit.FitError, match="not two levels"):
        fit.monitor_thresholds(CORNER, tmp_path, lambda text: None)


def test_band_choice_by_the_calibration_rule():
    period = 2e-9
    # counts 64 T / P: 100, 125, 129 and 600 (overflow)
    rings = {0: {8: 64 * period / 100.5}, 1: {8: 64 * period / 125.5}, 2: {8: 64 * period / 129.5},
             3: {8: 64 * period / 600.5}}
    assert fit.band_choice(rings, 1 / period, lambda text: None) == 2
    rings[2][8] = 64 * period / 131.5
    assert fit.band_choice(rings, 1 / period, lambda text: None) == 1
    rings[1][8] = 64 * period / 124.5
    assert fit.band_choice(rings, 1 / period, lambda text: None) == 2
    every = {band: {8: 64 * period / 700.5} for band in range(4)}
    with pytest.raises(fit.FitError):
        fit.band_choice(every, 1 / period, lambda text: None)


def test_cell_points_keep_the_middle_point_in_full_bands():
    assert fit.cell_points([0, 1], [1]) == {0: [0, 2], 1: [0, 1, 2]}


def test_running_line_recovers_scaled_cell_laws():
    p = params.typical()
    band, trims = 1, [8, 7, 9, 8]
    scaled = typical_table()
    law = np.asarray(scaled["cell_law"][band], dtype=float)
    law[..., 0] *= 1.08
    law[..., 1] *= 0.9
    scaled["cell_law"][band] = law.tolist()
    truth = params.Parameters(scaled)
    points = [0.75, 0.85, 0.95, 1.05]
    delays = [truth.line_delay(band, trims, value) for value in points]
    refit, residual = fit.running_line(p, band, trims, points, delays)
    assert residual < 1e-15
    assert refit.table["running_line"]["scale"] == pytest.approx([1.08, 0.9], rel=1e-6)
    for value in (0.7, 0.9, 1.1):
        assert refit.line_delay(band, trims, value) == pytest.approx(truth.line_delay(band, trims, value), rel=1e-9)
    assert refit.ring_period(0, band, 8, p.vcal) == pytest.approx(p.ring_period(0, band, 8, p.vcal), rel=1e-9)
    assert refit.line_delay(2, trims, 0.9) == pytest.approx(p.line_delay(2, trims, 0.9))


def test_running_line_refuses_too_few_or_garbled_points():
    p = params.typical()
    trims = [8] * 4
    delays = [p.line_delay(1, trims, value) for value in (0.8, 0.9, 1.0)]
    with pytest.raises(fit.FitError):
        fit.running_line(p, 1, trims, [0.8, 0.9], delays[:2])
    with pytest.raises(fit.FitError):
        fit.running_line(p, 1, trims, [0.8, 0.8, 0.9], delays)
    with pytest.raises(fit.FitError):
        fit.running_line(p, 1, trims, [0.8, 0.9, 1.0], [delays[0], float("nan"), delays[2]])
    with pytest.raises(fit.FitError):
        fit.running_line(p, 1, trims, [0.8, 0.9, 1.0], delays[:2])
    with pytest.raises(fit.FitError):
        fit.running_line(p, 1, trims, [0.8, 0.9, 1.0], delays[::-1])
