import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ripple  # noqa: E402

# settled D of the running line at ss, 400 MHz, band 1, from the ripple bench's search runs; the point at vcal
# is its first cycle's D plus the 23 ps the line rose by after the first cycle at 0.70 V
SS400 = [(0.8179, 2233.6e-12), (0.6962, 2385.1e-12), (0.6334, 2501.1e-12), (0.6145, 2536.8e-12)]


class Line(ripple.Search):
    """The search on a line whose 1/D bends through the measured points, without a simulator."""

    def __init__(self, points, period, lag=25e-12):
        self.period, self.points, self.count = period, [], 0
        volts, delays = zip(*points)
        self.bend = np.polyfit(volts, 1 / np.array(delays), 2)
        self.lag = lag
        self.runs = []

    def delay(self, vctrl):
        return 1 / np.polyval(self.bend, vctrl)

    def rise(self, band, vctrl):
        self.runs.append(vctrl)
        return self.delay(vctrl) - self.lag, self.delay(vctrl)


def test_search_holds_the_line_near_lock_where_it_bends():
    line = Line(SS400, 2.5e-9)
    vctrl = line.lock(1, (0.8179, 2210.6e-12))
    assert abs(line.delay(vctrl) / line.period - 1) < 0.005
    assert len(line.runs) <= 3


def test_search_does_not_stop_on_a_settled_delay_far_from_lock():
    line = Line(SS400, 2.5e-9)
    line.lock(1, (0.8179, 2210.6e-12))
    assert abs(line.delay(line.runs[-1]) / line.period - 1) <= ripple.SETTLED_NEAR


def test_search_refuses_a_line_that_does_not_slow_with_lower_control():
    line = Line([(0.6, 2.3e-9), (0.7, 2.4e-9), (0.8, 2.5e-9)], 2.5e-9)
    with pytest.raises(ripple.BenchError):
        line.lock(0, (0.75, 2.45e-9))
