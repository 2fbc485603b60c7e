import numpy as np
import pytest

from propel import calibration

def table(means):
    return [[mean - 1.5, mean - 0.5, mean + 0.5, mean + 1.5] for mean in means]


def test_band_nearest_target_either_order():
    assert calibration.choose_band(table([100, 124, 140, 160]), np.zeros((4, 4), bool)) == 1
    assert calibration.choose_band(table([100, 116, 131, 160]), np.zeros((4, 4), bool)) == 2


def test_band_tie_takes_slower():
    assert calibration.choose_band(table([110, 120, 136, 150]), np.zeros((4, 4), bool)) == 1


def test_band_skips_overflow():
    overflow = np.zeros((4, 4), bool)
    overflow[1, 2] = True
    assert calibration.choose_band(table([100, 127, 140, 160]), overflow) == 2


def test_band_fails_when_all_overflow():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_band(table([511, 511, 511, 511]), np.ones((4, 4), bool))


def test_band_rejects_garbled_tables():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_band([[128, 128]], [[False]])
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_band([], [])


def trim_counts(offsets, slope=1.0):
    codes = np.arange(16)[:, None]
    return 128 + np.asarray(offsets)[None, :] + slope * (codes - 8)


def test_trims_equalise_sections():
    codes, failed = calibration.choose_trims(trim_counts([-3, 2, 0, 1]))
    # target is the mid-code mean, 128
    assert codes == [11, 6, 8, 7]
    assert failed == []


def test_trims_follow_sign_of_slope():
    codes, failed = calibration.choose_trims(trim_counts([-3, 2, 0, 1], slope=-1.0))
    assert codes == [5, 10, 8, 9]
    assert failed == []


def test_trims_flag_section_out_of_range():
    codes, failed = calibration.choose_trims(trim_counts([-20, 6, 7, 7]))
    assert codes[0] == 15
    assert failed == [0]


def test_trims_reject_wrong_code_count():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_trims(np.zeros((8, 4)))
