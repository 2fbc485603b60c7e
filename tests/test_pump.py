import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import pump  # noqa: E402
from propel.measure import MeasureError  # noqa: E402

VCTRL = np.linspace(0.5, 1.2, 8)


def test_mismatch_known_answer():
    up = np.full(VCTRL.size, 100e-6)
    down = up.copy()
    down[5] = 104e-6
    share, where = pump.mismatch(VCTRL, up, down)
    assert share == pytest.approx(4e-6 / 102e-6, rel=1e-9)
    assert where == VCTRL[5]


@pytest.mark.parametrize("low, high", [(0, 7), (7, 0)])
def test_mismatch_picks_the_worst_in_either_order(low, high):
    up = np.full(VCTRL.size, 50e-6)
    down = up.copy()
    down[low] = 51e-6
    up[high] = 53e-6
    share, where = pump.mismatch(VCTRL, up, down)
    assert share == pytest.approx(3e-6 / 51.5e-6, rel=1e-9)
    assert where == VCTRL[high]


def test_mismatch_refuses_a_current_of_the_wrong_sign():
    up = np.full(VCTRL.size, 50e-6)
    with pytest.raises(MeasureError, match="wrong way"):
        pump.mismatch(VCTRL, up, -up)


@pytest.mark.parametrize("garble", ["nan", "ragged", "text", "empty"])
def test_mismatch_refuses_garbled_input(garble):
    up = np.full(VCTRL.size, 50e-6)
    down = up.copy()
    vctrl = VCTRL
    if garble == "nan":
        down[2] = np.nan
    elif garble == "ragged":
        down = down[:-1]
    elif garble == "text":
        down = ["50u"] * VCTRL.size
    elif garble == "empty":
        vctrl, up, down = [], [], []
    with pytest.raises(MeasureError):
        pump.mismatch(vctrl, up, down)


def test_charge_per_cycle_of_a_pulse_train():
    period = 2e-9
    time = np.arange(0.0, 20e-9, 1e-12)
    current = np.where((time % period) < 0.3e-9, 100e-6, 0.0)
    charge = pump.charge_per_cycle(time, current, 0.5e-9, period, 5)
    assert charge == pytest.approx(30e-15, rel=0.01)
    with pytest.raises(MeasureError, match="does not cover"):
        pump.charge_per_cycle(time, current, 15e-9, period, 5)


@pytest.mark.parametrize("sign", [1, -1])
def test_start_step_keeps_the_sign_of_the_largest_excursion(sign):
    period = 2e-9
    time = np.arange(0.0, 100e-9, 10e-12)
    vctrl = 0.85 + sign * 3e-3 * np.sin(2 * np.pi * time / 160e-9) * (time > 10e-9)
    vctrl += -sign * 1e-3 * (time > 80e-9)
    step = pump.start_step(time, vctrl, 10e-9, period, 40)
    assert step == pytest.approx(sign * 3e-3, rel=0.01)


def test_start_step_of_a_collapse():
    period = 2e-9
    time = np.arange(0.0, 200e-9, 10e-12)
    vctrl = 0.85 - 0.56 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 50e-9))
    step = pump.start_step(time, vctrl, 10e-9, period, 40)
    assert step == pytest.approx(-0.56 * (1 - math.exp(-80 / 50)), rel=0.01)


def test_start_step_ignores_ripple_within_a_cycle():
    period = 2e-9
    time = np.arange(0.0, 100e-9, 10e-12)
    # a 40 mV spike in every cycle away from the sampling phase, on a 5 mV ramp
    ramp = 0.85 - 5e-3 * np.clip(time - 10e-9, 0, None) / 80e-9
    spikes = 40e-3 * (((time - 10e-9) % period > 0.8e-9) & ((time - 10e-9) % period < 1.1e-9))
    step = pump.start_step(time, ramp + spikes, 10e-9, period, 40)
    assert step == pytest.approx(-5e-3, rel=0.02)


def test_start_step_needs_the_whole_window():
    time = np.arange(0.0, 50e-9, 10e-12)
    with pytest.raises(MeasureError, match="does not cover"):
        pump.start_step(time, np.full(time.size, 0.85), 10e-9, 2e-9, 40)


def test_bandwidth_of_the_first_loop():
    # 100 uA, 1.04 ns/V and 1.5 pF at 500 MHz, which gave 5.5 MHz
    frequency, per_cycle = pump.bandwidth(100e-6, -1.04e-9, 500e6, 1.5e-12)
    assert frequency == pytest.approx(5.52e6, rel=0.01)
    assert per_cycle == pytest.approx(0.0693, rel=0.01)
    capacitance = pump.capacitance_for(100e-6, 1.04e-9, 500e6, frequency)
    assert capacitance == pytest.approx(1.5e-12, rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), "wide"])
def test_bandwidth_refuses_bad_capacitance(bad):
    with pytest.raises(MeasureError):
        pump.bandwidth(100e-6, 1.04e-9, 500e6, bad)


def test_ports_follow_continuation_lines(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text(".subckt other a b\n.ends\n.subckt block in out\n+ en vdd vss w=2\nX1 out in vss vss n\n.ends\n")
    assert pump.ports(netlist, "block") == ["in", "out", "en", "vdd", "vss"]
    line = pump.instance("xb", netlist, "block", {"in": "a", "out": "b", "en": "c", "vdd": "d", "vss": "0"})
    assert line == "xb a b c d 0 block"
    with pytest.raises(MeasureError, match="does not connect"):
        pump.instance("xb", netlist, "block", {"in": "a"})
    with pytest.raises(MeasureError, match="no subcircuit"):
        pump.ports(netlist, "missing")
