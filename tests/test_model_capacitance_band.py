import copy

import numpy as np
import pytest

from model import jitter, loop, params
from test_model import CAPACITANCE, linear_table, with_window

SHARE = [1.0, 0.65, 0.25, 0.15]


def banded_table():
    table = copy.deepcopy(linear_table())
    table["capacitance"] = [CAPACITANCE * share for share in SHARE]
    return table


def test_single_value_serves_every_band():
    p = params.Parameters(linear_table())
    for band in range(params.BANDS):
        assert p.capacitance(band) == pytest.approx(CAPACITANCE)


def test_values_follow_the_band():
    p = params.Parameters(banded_table())
    for band, share in enumerate(SHARE):
        assert p.capacitance(band) == pytest.approx(CAPACITANCE * share)


def test_loop_gain_scales_against_the_band_capacitance():
    flat = with_window(params.Parameters(linear_table()))
    banded = with_window(params.Parameters(banded_table()))
    trims = [8] * 4
    compared = 0
    for band, share in enumerate(SHARE):
        try:
            vctrl = loop.lock_vctrl(flat, 500e6, band, trims)
        except loop.LoopError:
            continue
        ratio = loop.loop_gain(banded, 500e6, band, trims, vctrl) / loop.loop_gain(flat, 500e6, band, trims, vctrl)
        assert ratio == pytest.approx(1 / share)
        compared += 1
    assert compared > 1


def test_engine_moves_vctrl_by_the_band_capacitance():
    flat = with_window(params.Parameters(linear_table()))
    banded = with_window(params.Parameters(banded_table()))
    trims = [8] * 4
    for band in (0, 1):
        vctrl = loop.lock_vctrl(flat, 500e6, band, trims) + 0.02
        slow = loop.simulate(flat, 500e6, band, trims, vctrl, 3).vctrl
        fast = loop.simulate(banded, 500e6, band, trims, vctrl, 3).vctrl
        moved = (fast[-1] - fast[0]) / (slow[-1] - slow[0])
        assert moved == pytest.approx(1 / SHARE[band], rel=0.05)


def test_ktc_follows_the_band_capacitance():
    flat = with_window(params.Parameters(linear_table()))
    banded = with_window(params.Parameters(banded_table()))
    frequency = np.geomspace(1e4, 2.5e8, 50)
    quiet = np.zeros_like(frequency)
    sources = jitter.Sources(frequency, quiet, quiet, quiet, quiet, quiet, (1.0, 1.0), 0.0)
    kicks = jitter.Sensitivity((0.0, 0.0), (0.0, 0.0), 0.0)
    trims = [8] * 4
    compared = 0
    for band, share in enumerate(SHARE):
        try:
            loop.lock_vctrl(flat, 500e6, band, trims)
        except loop.LoopError:
            continue
        # far below the loop's bandwidth the control path passes whole, so kT/C alone sets the ratio
        plain = jitter.spectrum(flat, 500e6, band, trims, sources, kicks, 27)["pump and mim"][0]
        switched = jitter.spectrum(banded, 500e6, band, trims, sources, kicks, 27)["pump and mim"][0]
        assert switched / plain == pytest.approx(1 / share, rel=0.02)
        compared += 1
    assert compared > 1


@pytest.mark.parametrize("values", [[CAPACITANCE] * 2, [CAPACITANCE] * 5, [[CAPACITANCE] * 4] * 2])
def test_wrong_shape_is_refused(values):
    table = linear_table()
    table["capacitance"] = values
    with pytest.raises(params.ParameterError, match="one value a band"):
        params.Parameters(table)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan")])
def test_bad_band_value_is_refused(bad):
    table = banded_table()
    table["capacitance"][2] = bad
    with pytest.raises(params.ParameterError, match="capacitance"):
        params.Parameters(table)


def test_band_outside_the_four_is_refused():
    p = params.Parameters(banded_table())
    with pytest.raises(params.ParameterError):
        p.capacitance(4)
    with pytest.raises(params.ParameterError):
        p.capacitance(-1)


def test_table_keeps_the_values_as_given():
    table = banded_table()
    p = params.Parameters(table)
    assert np.allclose(p.copy().table["capacitance"], table["capacitance"])
