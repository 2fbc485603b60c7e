import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spacing  # noqa: E402
from propel import measure  # noqa: E402

PS = 1e-12

# ring periods logged by the spacing bench in sign-off, section 0 at tt and ff, 500 MHz, band 0, code 8
TT = [1080.38, 1107.41, 1108.94, 1112.90, 1114.13, 1112.95, 1115.29, 1113.98]
FF = [830.57, 829.96, 829.47, 829.36, 834.97, 833.10, 832.81, 837.57]


def edges(periods, first=260 * PS):
    return first + np.concatenate([[0], np.cumsum(periods)]) * PS


def test_window_opens_at_the_first_edge_after_the_rails_settle():
    assert spacing.window_skip(edges(TT), spacing.RING_OPEN) == 4


def test_window_waits_while_the_periods_before_it_disagree():
    # at ff the period steps up 0.7 % just before the opening; one more period is skipped
    assert spacing.window_skip(edges(FF), spacing.RING_OPEN) == 5
    jumped = FF[:4] + [value * 1.02 for value in FF[4:]]
    assert spacing.window_skip(edges(jumped), spacing.RING_OPEN) == 6


def test_window_is_unknown_until_an_edge_passes_the_opening():
    assert spacing.window_skip(edges(TT[:3]), spacing.RING_OPEN) is None


def test_window_skips_at_least_two_periods():
    slow = [2600.0, 2600.0, 2600.0, 2600.0]
    assert spacing.window_skip(edges(slow), 1 * PS) == spacing.RING_SKIP_LEAST


def test_window_that_never_settles_is_refused():
    wandering = [1000.0 * (1.03 ** index) for index in range(14)]
    with pytest.raises(measure.MeasureError, match="still moved"):
        spacing.window_skip(edges(wandering), spacing.RING_OPEN)
