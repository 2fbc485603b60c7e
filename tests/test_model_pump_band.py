import copy

import pytest

from model import loop, params
from test_model import PUMP_CURRENT, linear_table, with_window

SCALE = [1.0, 1.5, 3.0, 6.0]


def banded_table():
    table = copy.deepcopy(linear_table())
    grid = table["pump"]["vctrl"]
    table["pump"]["up"] = [[PUMP_CURRENT * scale] * len(grid) for scale in SCALE]
    table["pump"]["down"] = [[PUMP_CURRENT * scale * (0.98 if scale > 1 else 1)] * len(grid) for scale in SCALE]
    return table


def test_single_row_serves_every_band():
    p = params.Parameters(linear_table())
    for band in range(params.BANDS):
        assert p.pump_up(0.85, band) == pytest.approx(PUMP_CURRENT)
        assert p.pump_down(0.85, band) == pytest.approx(PUMP_CURRENT)


def test_rows_follow_the_band():
    p = params.Parameters(banded_table())
    for band, scale in enumerate(SCALE):
        assert p.pump_up(0.85, band) == pytest.approx(PUMP_CURRENT * scale)
        assert p.pump_down(0.85, band) == pytest.approx(PUMP_CURRENT * scale * (0.98 if scale > 1 else 1))


def test_loop_gain_scales_with_the_band_current():
    flat = with_window(params.Parameters(linear_table()))
    banded = with_window(params.Parameters(banded_table()))
    trims = [8] * 4
    for band, scale in enumerate(SCALE):
        try:
            vctrl = loop.lock_vctrl(flat, 500e6, band, trims)
        except loop.LoopError:
            continue
        ratio = loop.loop_gain(banded, 500e6, band, trims, vctrl) / loop.loop_gain(flat, 500e6, band, trims, vctrl)
        assert ratio == pytest.approx(scale * (0.99 if scale > 1 else 1))


def test_engine_charges_with_the_band_current():
    flat = with_window(params.Parameters(linear_table()))
    banded = with_window(params.Parameters(banded_table()))
    trims = [8] * 4
    vctrl = loop.lock_vctrl(flat, 500e6, 0, trims) + 0.02
    slow = loop.simulate(flat, 500e6, 0, trims, vctrl, 12).vctrl
    same = loop.simulate(banded, 500e6, 0, trims, vctrl, 12).vctrl
    assert same[-1] == pytest.approx(slow[-1], abs=2e-3)

    compared = 0
    for band in range(1, params.BANDS):
        try:
            vctrl = loop.lock_vctrl(flat, 500e6, band, trims) + 0.02
        except loop.LoopError:
            continue
        slow = loop.simulate(flat, 500e6, band, trims, vctrl, 6).vctrl
        fast = loop.simulate(banded, 500e6, band, trims, vctrl, 6).vctrl
        assert abs(fast[-1] - fast[0]) > abs(slow[-1] - slow[0])
        compared += 1
    assert compared > 0


@pytest.mark.parametrize("rows", [2, 5])
def test_wrong_number_of_rows_is_refused(rows):
    table = banded_table()
    table["pump"]["up"] = table["pump"]["up"][:1] * rows
    with pytest.raises(params.ParameterError):
        params.Parameters(table)


def test_rows_of_another_length_are_refused():
    table = banded_table()
    table["pump"]["down"][2] = table["pump"]["down"][2][:-1]
    with pytest.raises(params.ParameterError):
        params.Parameters(table)


def test_band_outside_the_four_is_refused():
    p = params.Parameters(banded_table())
    with pytest.raises(params.ParameterError):
        p.pump_up(0.85, 4)
    with pytest.raises(params.ParameterError):
        p.pump_down(0.85, -1)
