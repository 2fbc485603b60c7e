import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import calibration  # noqa: E402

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


@pytest.mark.parametrize("means, best", [([100, 124, 140, 160], 1), ([100, 116, 131, 160], 2)])
def test_band_good_set_in_both_orders(means, best):
    counts = table(means)
    overflow = np.zeros((4, 4), bool)
    assert calibration.choose_band(counts, overflow) == best
    assert calibration.choose_band(counts[::-1], overflow) == 3 - best


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("band", range(4))
@pytest.mark.parametrize("section", [0, 3])
def test_band_refuses_a_count_that_is_not_finite(value, band, section):
    # band 1 wins on the good counts, so the bad count sits in the winner or in a band before or after it
    counts = table([100, 124, 140, 160])
    counts[band][section] = value
    with pytest.raises(calibration.CalibrationError, match="not a finite number"):
        calibration.choose_band(counts, np.zeros((4, 4), bool))
    with pytest.raises(calibration.CalibrationError, match="not a finite number"):
        calibration.choose_band(counts[::-1], np.zeros((4, 4), bool))


def test_band_refuses_a_count_that_is_not_finite_beside_an_overflow():
    counts = table([100, 124, 140, 160])
    counts[3][0] = math.nan
    overflow = np.zeros((4, 4), bool)
    overflow[3, 0] = True
    with pytest.raises(calibration.CalibrationError, match="not a finite number"):
        calibration.choose_band(counts, overflow)


def trim_counts(offsets, slope=1.0):
    codes = np.arange(16)[:, None]
    return 128 + np.asarray(offsets)[None, :] + slope * (codes - 8)


def test_trims_equalise_sections():
    codes, failed = calibration.choose_trims(trim_counts([-3, 2, 0, 1]))
    # the mid-code counts sum to 512, so each section aims at 128
    assert codes == [11, 6, 8, 7]
    assert failed == []


def test_trims_reversed_slope_fails():
    # the logic assumes a higher code counts higher, so a reversed trim cannot be equalised
    counts = trim_counts([-3, 2, 0, 1], slope=-1.0)
    codes, failed = calibration.choose_trims(counts)
    assert codes == [15, 1, 15, 1]
    assert failed == [0, 1, 2, 3]


def test_trims_flag_section_out_of_range():
    codes, failed = calibration.choose_trims(trim_counts([-20, 6, 7, 7]))
    assert codes[0] == 15
    assert failed == [0]
    codes, failed = calibration.choose_trims(trim_counts([20, -6, -7, -7]))
    assert codes[0] == 0
    assert failed == [0]


def test_trims_within_two_counts_pass():
    # section 0 ends 8 from the sum (two counts), section 1 ends 9 from it
    steps = np.arange(16)[:, None] * 4.0
    counts = np.hstack([100 + steps, 101 + steps, 128 + 0 * steps, 128 + 0 * steps])
    total = counts[8].sum()
    codes, failed = calibration.choose_trims(counts)
    errors = [abs(4 * counts[code, section] - total) for section, code in enumerate(codes)]
    assert failed == [section for section, error in enumerate(errors) if error > 8]


def brute_force(counts):
    total = counts[8].sum()
    codes = []
    for section in range(counts.shape[1]):
        error = np.abs(4 * counts[:, section] - total)
        codes.append(int(np.flatnonzero(error == error.min())[0]))
    return codes


@pytest.mark.parametrize("seed", range(20))
def test_trims_match_a_brute_force_search(seed):
    generator = np.random.default_rng(seed)
    steps = generator.integers(1, 4, size=(16, 4))
    counts = 100 + generator.integers(0, 30, size=(1, 4)) + np.cumsum(steps, axis=0)
    codes, _ = calibration.choose_trims(counts)
    assert codes == brute_force(counts)


def test_trims_tie_takes_the_lower_code():
    counts = trim_counts([1, 0, 0, -1], slope=2.0)
    # section 0 reads 127 at code 7 and 129 at code 8, both 4 from the sum of 512, and section 3 reads
    # 127 and 129 at codes 8 and 9
    total = counts[8].sum()
    assert total == 512
    assert abs(4 * counts[7, 0] - total) == abs(4 * counts[8, 0] - total) == 4
    codes, failed = calibration.choose_trims(counts)
    assert codes == [7, 8, 8, 8]
    assert failed == []


def test_trims_reject_wrong_code_count():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_trims(np.zeros((8, 4)))
    with pytest.raises(calibration.CalibrationError):
        calibration.choose_trims(np.full((16, 4), np.nan))


# the whole rule on a count function

def linear_counter(band_means, offsets, slope=1.0, overflow_band=None):
    calls = []

    def count(section, band, trim):
        calls.append((section, band, trim))
        value = int(math.floor(band_means[band] + offsets[section] + slope * (trim - 8)))
        return value, band == overflow_band
    return count, calls


def test_calibrate_keeps_band_and_equalises():
    count, calls = linear_counter([100, 124, 140, 160], [-3, 2, 0, 1])
    result = calibration.calibrate(count)
    assert result.band == 1
    assert result.trims == [11, 6, 8, 7]
    assert result.sect_fail == [0, 0, 0, 0] and result.cal_fail == 0
    # sixteen band counts, then four or five more a section, none twice
    assert len(calls) == len(set(calls)) <= 16 + 4 * 5


def test_calibrate_flags_a_section_outside_the_range():
    count, _ = linear_counter([100, 128, 140, 160], [-20, 6, 7, 7])
    result = calibration.calibrate(count)
    assert result.band == 1
    assert result.trims[0] == 15
    assert result.sect_fail == [1, 0, 0, 0] and result.cal_fail == 1


def test_calibrate_reads_overflow_as_too_fast():
    count, _ = linear_counter([100, 120, 127, 160], [0, 0, 0, 0], overflow_band=2)
    assert calibration.calibrate(count).band == 1


def test_calibrate_overflow_during_trim_reads_too_fast():
    # section 0 would need code 15 but overflows from code 12
    def count(section, band, trim):
        if section == 0:
            return ((600 % 512), True) if trim >= 12 else (110 + trim, False)
        return 128 + trim - 8, False
    result = calibration.calibrate(count, bands=1)
    assert result.trims == [11, 5, 5, 5]
    assert result.sect_fail == [1, 0, 0, 0]


# band search that stops past 128

@pytest.mark.parametrize("means", [[100, 124, 140, 160], [100, 120, 127, 133], [130, 150, 170, 190],
                                   [90, 100, 110, 120], [100, 127, 129, 160]])
def test_stopping_past_target_keeps_the_same_calibration(means):
    full, _ = linear_counter(means, [-3, 2, 0, 1])
    short, calls = linear_counter(means, [-3, 2, 0, 1])
    expected = calibration.calibrate(full)
    result = calibration.calibrate(short, stop_past_target=True)
    assert result[:4] == expected[:4]
    past = [band for band in range(4) if np.mean([means[band] + offset for offset in (-3, 2, 0, 1)]) >= 128]
    counted = sorted({band for _, band, trim in calls if trim == calibration.TRIM_MID})
    assert counted == list(range((past[0] if past else 3) + 1))


def test_stopping_past_target_stops_at_an_overflow():
    count, calls = linear_counter([100, 120, 127, 160], [0, 0, 0, 0], overflow_band=2)
    assert calibration.calibrate(count, stop_past_target=True).band == 1
    assert max(band for _, band, _ in calls) == 2


def test_stopping_past_target_fails_when_the_slowest_band_overflows():
    count, _ = linear_counter([100, 120, 127, 160], [0, 0, 0, 0], overflow_band=0)
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(count, stop_past_target=True)


def test_stopping_past_target_leaves_a_band_that_cannot_win():
    count, calls = linear_counter([120, 150, 170, 190], [0, 0, 0, 0])
    result = calibration.calibrate(count, stop_past_target=True)
    assert result.band == 0
    # after three sections of band 1 the fourth cannot bring its mean within 8 of 128
    assert sorted(section for section, band, _ in calls if band == 1) == [0, 1, 2]
    assert not any(band > 1 for _, band, _ in calls)


def test_stopping_past_target_reads_on_while_a_band_can_still_win():
    count, calls = linear_counter([120, 133, 170, 190], [0, 0, 0, 0])
    full, _ = linear_counter([120, 133, 170, 190], [0, 0, 0, 0])
    assert calibration.calibrate(count, stop_past_target=True)[:4] == calibration.calibrate(full)[:4]
    assert sorted(section for section, band, trim in calls if band == 1 and trim == 8) == [0, 1, 2, 3]


# trims by bracketing on rising counts

def rising_table(seed):
    generator = np.random.default_rng(seed)
    base = generator.uniform(100, 150)
    step = generator.uniform(0.4, 2.5)
    counts = np.floor(base + step * (np.arange(16) - 8) + generator.uniform(0, 0.99, 16))
    return np.maximum.accumulate(counts), int(generator.integers(4 * base - 40, 4 * base + 40))


@pytest.mark.parametrize("seed", range(40))
def test_bracket_gives_the_codes_of_approximation(seed):
    counts, total = rising_table(seed)
    full = calibration.approximate(lambda trim: (counts[trim], False), total)
    for guess in (0, 8, 15, full[0]):
        read = []

        def count(trim):
            read.append(trim)
            return counts[trim], False
        assert calibration.bracket(count, total, guess=guess) == full
        assert len(read) == len(set(read))


def test_bracket_reads_two_codes_from_a_good_guess():
    counts = np.arange(16) + 120.0
    read = []

    def count(trim):
        read.append(trim)
        return counts[trim], False
    # 4 * 129 <= 518 < 4 * 130, so code 9, then 10 to compare
    assert calibration.bracket(count, 518, guess=9)[0] == 9
    assert sorted(read) == [9, 10]


def test_bracket_falls_back_on_counts_that_do_not_rise():
    # codes 9 and 10 read 131 and 129 on the walk down from 10
    counts = np.array([120, 121, 122, 123, 124, 125, 126, 126, 127, 131, 129, 133, 134, 135, 136, 137], float)
    read = []

    def count(trim):
        read.append(trim)
        return counts[trim], False
    full = calibration.approximate(lambda trim: (counts[trim], False), 512)
    assert calibration.bracket(count, 512, guess=10) == full
    assert 12 in read


def test_bracket_reads_an_overflow_as_too_fast():
    counts = np.arange(16) + 126.0

    def count(trim):
        return (0, True) if trim >= 12 else (counts[trim], False)
    assert calibration.bracket(count, 4 * 137, guess=11)[0] == 11


def test_calibrate_with_trim_step_matches_and_reports_codes():
    count, calls = linear_counter([100, 124, 140, 160], [-3, 2, 0, 1])
    full, _ = linear_counter([100, 124, 140, 160], [-3, 2, 0, 1])
    told = {}
    result = calibration.calibrate(count, trim_step=0.008, trimmed=told.__setitem__)
    assert result[:4] == calibration.calibrate(full)[:4]
    assert told == dict(enumerate(result.trims))
    assert len([call for call in calls if call[2] != calibration.TRIM_MID]) < 4 * 4


@pytest.mark.parametrize("search", [calibration.approximate,
                                    lambda count, total: calibration.bracket(count, total, guess=10)])
def test_each_code_is_counted_once(search):
    # falling counts at 9 and 10 send bracket back to the full approximation, which must reuse its reads
    counts = np.array([120, 121, 122, 123, 124, 125, 126, 126, 127, 131, 129, 133, 134, 135, 136, 137], float)
    read = []

    def count(trim):
        read.append(trim)
        return counts[trim], trim == 15
    code, value, error = search(count, 512)
    assert (code, value, error) == (8, 127, 4)
    assert len(read) == len(set(read))
