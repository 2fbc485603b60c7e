import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import startup  # noqa: E402
from propel.measure import MeasureError  # noqa: E402

STEP = 0.1e-9
ENABLE = 10e-9
QUIET = 20e-9


def rc_step(tau, start=0.0, final=1.0, stop=200e-9):
    time = np.arange(0.0, stop, STEP)
    value = np.where(time < ENABLE, start, final + (start - final) * np.exp(-(time - ENABLE) / tau))
    return time, value


def test_rc_step_settles_at_tau_ln_100():
    time, value = rc_step(5e-9)
    taken, final = startup.settle_time(time, value, ENABLE, QUIET)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert taken == pytest.approx(5e-9 * math.log(100), abs=0.2e-9)


def test_falling_step_from_the_rail():
    time, value = rc_step(3e-9, start=1.8, final=1.1)
    taken, final = startup.settle_time(time, value, ENABLE, QUIET)
    assert final == pytest.approx(1.1, abs=1e-6)
    # the band is 1 % of 1.1 V out of a 0.7 V step
    assert taken == pytest.approx(3e-9 * math.log(0.7 / 0.011), abs=0.2e-9)


def test_flat_trace_is_refused():
    time = np.arange(0.0, 200e-9, STEP)
    with pytest.raises(MeasureError, match="already"):
        startup.settle_time(time, np.full(time.size, 0.855), ENABLE, QUIET)


def test_trace_on_before_its_enable_is_refused():
    time, value = rc_step(5e-9)
    with pytest.raises(MeasureError, match="already"):
        startup.settle_time(time, value, ENABLE + 60e-9, QUIET)


def test_trace_that_never_settles_is_refused():
    time, value = rc_step(100e-9)
    with pytest.raises(MeasureError, match="does not settle"):
        startup.settle_time(time, value, ENABLE, QUIET)


def test_ramp_is_refused():
    time = np.arange(0.0, 200e-9, STEP)
    value = np.clip((time - ENABLE) * 5e6, 0.0, None)
    with pytest.raises(MeasureError, match="does not settle"):
        startup.settle_time(time, value, ENABLE, QUIET)


@pytest.mark.parametrize("first, second", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_slowest_trace_is_reported(first, second):
    time, fast = rc_step(first)
    _, slow = rc_step(second)
    worst, name, found = startup.startup(time, {"a": fast, "b": slow}, ENABLE, QUIET)
    assert name == ("b" if second > first else "a")
    assert worst == pytest.approx(max(first, second) * math.log(100), abs=0.2e-9)
    assert found["a"][0] == pytest.approx(first * math.log(100), abs=0.2e-9)


def test_enable_edge():
    time = np.arange(0.0, 50e-9, STEP)
    enable = np.clip((time - 9.98e-9) / 40e-12, 0.0, 1.0) * 1.8
    assert startup.enable_time(time, enable, 0.9) == pytest.approx(10e-9, abs=STEP)
    with pytest.raises(MeasureError, match="rose 0 times"):
        startup.enable_time(time, np.zeros(time.size), 0.9)


@pytest.mark.parametrize("garble", ["nan", "short", "ragged", "text", "backwards", "late_enable"])
def test_garbled_input_is_refused(garble):
    time, value = rc_step(5e-9)
    enable = ENABLE
    if garble == "nan":
        value = value.copy()
        value[500] = np.nan
    elif garble == "short":
        time, value = time[:3], value[:3]
    elif garble == "ragged":
        value = value[:-5]
    elif garble == "text":
        value = ["high"] * time.size
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "late_enable":
        enable = 190e-9
    with pytest.raises(MeasureError):
        startup.settle_time(time, value, enable, QUIET)


def test_kick_on_the_enable_edge_is_read_from_its_foot():
    time, value = rc_step(5e-9)
    kicked = value.copy()
    kicked[(time > ENABLE - 0.3e-9) & (time < ENABLE)] = 0.995
    with pytest.raises(MeasureError, match="already"):
        startup.settle_time(time, kicked, ENABLE, QUIET)
    taken, _ = startup.settle_time(time, kicked, ENABLE, QUIET, off=ENABLE - 0.5e-9)
    assert taken == pytest.approx(5e-9 * math.log(100), abs=0.2e-9)


def test_off_time_after_the_enable_is_refused():
    time, value = rc_step(5e-9)
    with pytest.raises(MeasureError, match="off time"):
        startup.settle_time(time, value, ENABLE, QUIET, off=ENABLE + 1e-9)
