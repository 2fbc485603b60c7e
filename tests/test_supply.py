import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from propel import supply

T = 2e-9
PS = 1e-12
RIPPLE = 25e6
CYCLES = 40


def edges(count=60, latency=2.3e-9, amplitude=0.0, phase=0.0, frequency=RIPPLE):
    reference = 0.5e-9 + T * np.arange(count)
    output = reference + latency + amplitude * np.sin(2 * math.pi * frequency * reference + phase)
    return reference, output


# displacement

@pytest.mark.parametrize("phase", [0.0, 0.3, math.pi / 20, 1.0, 2.5])
def test_sine_gives_twice_its_amplitude(phase):
    reference, output = edges(amplitude=12 * PS, phase=phase)
    result = supply.displacement(reference, output, T, 5e-9, CYCLES)
    assert result.peak_to_peak == pytest.approx(24 * PS, rel=0.01)
    assert result.deviation.size == CYCLES
    assert np.mean(result.deviation) == pytest.approx(0, abs=1e-3 * PS)


def test_amplitudes_in_both_orders():
    reference, small = edges(amplitude=5 * PS)
    _, large = edges(amplitude=20 * PS)
    first = supply.displacement(reference, small, T, 5e-9, CYCLES).peak_to_peak
    second = supply.displacement(reference, large, T, 5e-9, CYCLES).peak_to_peak
    assert first == pytest.approx(10 * PS, rel=0.01)
    assert second == pytest.approx(40 * PS, rel=0.01)


def test_constant_delay_gives_zero():
    reference, output = edges(latency=1.234e-9)
    assert supply.displacement(reference, output, T, 5e-9, CYCLES).peak_to_peak == pytest.approx(0, abs=1e-6 * PS)


def test_latency_over_a_period_gives_the_same_deviation():
    reference, near = edges(latency=0.4e-9, amplitude=8 * PS)
    _, far = edges(latency=0.4e-9 + 3 * T, amplitude=8 * PS)
    first = supply.displacement(reference, near, T, 5e-9, CYCLES)
    second = supply.displacement(reference, far, T, 11e-9, CYCLES)
    assert second.deviation == pytest.approx(first.deviation, abs=1e-3 * PS)


def test_late_output_reads_positive():
    reference, output = edges()
    output[20] += 30 * PS
    result = supply.displacement(reference, output, T, 0.4e-9, CYCLES)
    index = int(np.argmax(result.deviation))
    assert result.deviation[index] > 0
    assert output[index] == pytest.approx(output[20])
    assert result.peak_to_peak == pytest.approx(30 * PS, rel=1e-6)


def test_lost_output_edge_refused():
    reference, output = edges(amplitude=5 * PS)
    with pytest.raises(supply.SupplyError, match="lost or extra"):
        supply.displacement(reference, np.delete(output, 20), T, 5e-9, CYCLES)


def test_lost_reference_edge_refused():
    reference, output = edges(amplitude=5 * PS)
    with pytest.raises(supply.SupplyError, match="lost or extra"):
        supply.displacement(np.delete(reference, 25), output, T, 5e-9, CYCLES)


def test_extra_output_edge_refused():
    reference, output = edges()
    extra = np.sort(np.append(output, output[15] + 0.3e-9))
    with pytest.raises(supply.SupplyError, match="lost or extra"):
        supply.displacement(reference, extra, T, 5e-9, CYCLES)


def test_lost_edge_just_outside_the_window_refused():
    reference, output = edges()
    first = int(np.searchsorted(output, 5e-9))
    with pytest.raises(supply.SupplyError, match="lost or extra"):
        supply.displacement(reference, np.delete(output, first + CYCLES), T, 5e-9, CYCLES)


def test_nan_refused():
    reference, output = edges(amplitude=5 * PS)
    output[10] = np.nan
    with pytest.raises(supply.SupplyError, match="not a number"):
        supply.displacement(reference, output, T, 5e-9, CYCLES)
    with pytest.raises(supply.SupplyError):
        supply.displacement(reference, edges()[1], float("nan"), 5e-9, CYCLES)


def test_short_window_refused():
    reference, output = edges(count=20)
    with pytest.raises(supply.SupplyError, match="needed"):
        supply.displacement(reference, output, T, 5e-9, CYCLES)


def test_garbled_input_refused():
    reference, output = edges()
    with pytest.raises(supply.SupplyError):
        supply.displacement(reference, ["a"] * output.size, T, 5e-9, CYCLES)
    with pytest.raises(supply.SupplyError, match="order"):
        supply.displacement(reference, output[::-1], T, 5e-9, CYCLES)


# tone fit

def test_tone_finds_amplitude_and_phase():
    cycle = np.arange(CYCLES)
    deviation = 7 * PS * np.sin(2 * math.pi * RIPPLE * T * cycle + 0.6) + 2 * PS
    fit = supply.tone(deviation, T, RIPPLE)
    assert fit.amplitude == pytest.approx(7 * PS, rel=1e-6)
    assert fit.phase == pytest.approx(0.6, abs=1e-6)


# liberty

LIBERTY = """library ("test") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 0.5;
        }
        cell_leakage_power : 0.0116;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.0020;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
    }
}
"""


def test_liberty_leakage(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(LIBERTY)
    found = supply.liberty_leakage(path, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"])
    assert found == {"sky130_fd_sc_hd__inv_1": pytest.approx(0.0020), "sky130_fd_sc_hd__dfrtp_1": pytest.approx(0.0116)}
    assert supply.liberty_unit(path) == pytest.approx(1e-9)


def test_liberty_cell_without_leakage_refused(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(LIBERTY)
    with pytest.raises(supply.SupplyError, match="cell_leakage_power"):
        supply.liberty_leakage(path, ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(supply.SupplyError, match="no cell"):
        supply.liberty_leakage(path, ["sky130_fd_sc_hd__dfxtp_1"])


# supply power

def test_constant_current_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -2e-6)
    assert supply.average_power(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-6, rel=1e-9)


def test_pulsed_current_power_over_whole_cycles():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time % T) < 0.5e-9, -40e-6, -1e-6)
    power = supply.average_power(time, current, 1.8, 2e-9, 6e-9)
    assert power == pytest.approx((0.25 * 40e-6 + 0.75 * 1e-6) * 1.8, rel=2e-3)


def test_sunk_current_reads_negative():
    time = np.linspace(0, 4e-9, 41)
    assert supply.average_power(time, np.full(time.size, 1e-6), 1.8, 0, 4e-9) == pytest.approx(-1.8e-6)


def test_power_window_outside_run_refused():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(supply.SupplyError, match="not inside"):
        supply.average_power(time, -np.ones(time.size), 1.8, 1e-9, 5e-9)


def test_power_nan_refused():
    time = np.linspace(0, 4e-9, 41)
    current = -np.ones(time.size)
    current[7] = np.nan
    with pytest.raises(supply.SupplyError, match="not a number"):
        supply.average_power(time, current, 1.8, 0, 4e-9)



def test_metered_power_of_a_steady_current():
    time = np.linspace(0, 10e-9, 11)
    meter = -2e-6 * time / supply.METER_FARADS
    assert supply.metered_power(time, meter, 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-6, rel=1e-9)


def test_metered_power_ignores_spikes_that_return_their_charge():
    time = np.linspace(0, 8e-9, 8001)
    charge = -1e-9 * time + 3e-15 * ((time % T) < 0.1e-9)
    assert supply.metered_power(time, charge / supply.METER_FARADS, 1.8, 1.5e-9, 5.5e-9) == pytest.approx(1.8e-9,
                                                                                                          rel=1e-6)


def test_metered_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(supply.SupplyError, match="not inside"):
        supply.metered_power(time, np.zeros(time.size), 1.8, 1e-9, 5e-9)


def test_metered_power_refuses_nan():
    time = np.linspace(0, 4e-9, 41)
    meter = np.zeros(time.size)
    meter[3] = np.nan
    with pytest.raises(supply.SupplyError, match="not a number"):
        supply.metered_power(time, meter, 1.8, 0, 4e-9)


def test_charge_meter_lines():
    lines = supply.charge_meter("vvdd_dig", "qdig")
    assert lines == ["fqdig 0 qdig vvdd_dig 1", "cqdig qdig 0 1e-12", ".ic v(qdig)=0"]


# cycle means

def test_cycle_means_of_a_square_wave():
    time = np.linspace(0, 8e-9, 8001)
    values = np.where((time % T) < 0.5e-9, 1.8, 0.0)
    means = supply.cycle_means(time, values, [0.0, 2e-9, 4e-9, 6e-9])
    assert means == pytest.approx([0.45, 0.45, 0.45], abs=2e-3)


def test_cycle_means_follow_a_settling_rail_in_order():
    time = np.linspace(0, 10e-9, 2001)
    rail = 0.85 - 0.006 * np.exp(-time / 4e-9)
    means = supply.cycle_means(time, rail, [0.0, 2e-9, 4e-9, 6e-9, 8e-9])
    assert np.all(np.diff(means) > 0)
    assert means[0] == pytest.approx(0.85 - 0.006 * 4e-9 / 2e-9 * (1 - math.exp(-0.5)), abs=1e-6)


def test_cycle_means_refuse_garbled_input():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(supply.SupplyError, match="rising time order"):
        supply.cycle_means(time, np.ones(time.size), [2e-9, 1e-9])
    with pytest.raises(supply.SupplyError, match="outside"):
        supply.cycle_means(time, np.ones(time.size), [1e-9, 5e-9])
    with pytest.raises(supply.SupplyError, match="not a number"):
        supply.cycle_means(time, np.full(time.size, np.nan), [1e-9, 2e-9])
    with pytest.raises(supply.SupplyError, match="two or more edges"):
        supply.cycle_means(time, np.ones(time.size), [1e-9])


# band choice

def test_kept_band_is_nearest_in_count_in_both_orders():
    # 2226 ps reads 115 against 128, 1778 ps reads 144, so the slower band is nearer in count
    assert supply.kept_band({0: 2226e-12, 1: 1778e-12}, T) == 0
    assert supply.kept_band({1: 1778e-12, 0: 2226e-12}, T) == 0
    assert supply.kept_band({2: 1900e-12, 1: 2300e-12}, T) == 2


def test_kept_band_takes_the_slower_on_a_tie():
    assert supply.kept_band({2: 1.9e-9, 1: 1.9e-9}, T) == 1
    assert supply.kept_band({1: 2.1e-9, 2: 2.1e-9}, T) == 1


def test_kept_band_refuses_missing_or_garbled_delays():
    with pytest.raises(supply.SupplyError, match="no band"):
        supply.kept_band({}, T)
    with pytest.raises(supply.SupplyError):
        supply.kept_band({0: "slow"}, T)
    with pytest.raises(supply.SupplyError, match="positive"):
        supply.kept_band({0: -1e-9}, T)


# tone beside a decay

WINDOW = 6.6e-9 + T * np.arange(20)


def onset_signal(amplitude=40 * PS, decay=-80 * PS, tau=8e-9, drift=0.0, times=WINDOW):
    span = times - times[0]
    return (amplitude * np.sin(2 * math.pi * RIPPLE * times + 0.4) + decay * np.exp(-span / tau) + 3 * PS
            + drift * span / span[-1])


TAUS = np.arange(3, 16.5, 0.5) * 1e-9


@pytest.mark.parametrize("decay", [-80 * PS, 60 * PS])
def test_onset_takes_off_the_decay(decay):
    fit = supply.onset(WINDOW, onset_signal(decay=decay), RIPPLE, TAUS)
    assert fit.amplitude == pytest.approx(40 * PS, rel=1e-3)
    assert fit.decay == pytest.approx(decay, rel=1e-3)
    assert fit.tau == pytest.approx(8e-9)
    assert fit.residual < 0.01 * PS
    assert abs(fit.drift) < 0.01 * PS
    clean = 40 * PS * np.sin(2 * math.pi * RIPPLE * WINDOW + 0.4)
    assert np.ptp(fit.corrected) == pytest.approx(np.ptp(clean), rel=1e-3)
    assert np.ptp(fit.corrected) == pytest.approx(80 * PS, rel=0.02)


def test_onset_keeps_the_second_harmonic_in_the_figure():
    harmonic = 6 * PS * np.cos(4 * math.pi * RIPPLE * WINDOW)
    clean = 40 * PS * np.sin(2 * math.pi * RIPPLE * WINDOW + 0.4) + harmonic
    fit = supply.onset(WINDOW, onset_signal() + harmonic, RIPPLE, TAUS)
    assert fit.decay == pytest.approx(-80 * PS, rel=1e-3)
    assert fit.residual < 0.01 * PS
    assert np.ptp(fit.corrected) == pytest.approx(np.ptp(clean), rel=1e-3)
    alone = supply.onset(WINDOW, onset_signal() + harmonic, RIPPLE, TAUS, harmonics=1)
    assert alone.residual > 1 * PS


def test_onset_amplitudes_in_both_orders():
    small = supply.onset(WINDOW, onset_signal(amplitude=10 * PS), RIPPLE, TAUS)
    large = supply.onset(WINDOW, onset_signal(amplitude=50 * PS), RIPPLE, TAUS)
    assert np.ptp(small.corrected) == pytest.approx(20 * PS, rel=0.03)
    assert np.ptp(large.corrected) == pytest.approx(100 * PS, rel=0.02)


def test_onset_reports_drift_beside_the_decay():
    # with tau given, a straight line cannot pass for part of the decay
    fit = supply.onset(WINDOW, onset_signal(drift=12 * PS), RIPPLE, [8e-9])
    assert fit.drift == pytest.approx(12 * PS, rel=1e-3)
    falling = supply.onset(WINDOW, onset_signal(drift=-6 * PS), RIPPLE, [8e-9])
    assert falling.drift == pytest.approx(-6 * PS, rel=1e-3)


def test_onset_residual_shows_what_the_terms_cannot_fit():
    deviation = onset_signal()
    deviation[7] += 15 * PS
    fit = supply.onset(WINDOW, deviation, RIPPLE, TAUS)
    assert fit.residual > 2 * PS


def test_onset_refuses_garbled_input():
    deviation = onset_signal()
    with pytest.raises(supply.SupplyError, match="not a number"):
        supply.onset(WINDOW, np.where(np.arange(WINDOW.size) == 3, np.nan, deviation), RIPPLE, TAUS)
    with pytest.raises(supply.SupplyError, match="fewer than the"):
        supply.onset(WINDOW[:5], deviation[:5], RIPPLE, TAUS)
    with pytest.raises(supply.SupplyError, match="does not rise"):
        supply.onset(WINDOW[::-1], deviation, RIPPLE, TAUS)
    with pytest.raises(supply.SupplyError, match="differ in shape"):
        supply.onset(WINDOW, deviation[:-1], RIPPLE, TAUS)
    with pytest.raises(supply.SupplyError, match="positive"):
        supply.onset(WINDOW, deviation, RIPPLE, [0.0])
    with pytest.raises(supply.SupplyError, match="harmonics"):
        supply.onset(WINDOW, deviation, RIPPLE, TAUS, harmonics=0)
    with pytest.raises(supply.SupplyError):
        supply.onset(WINDOW, ["a"] * WINDOW.size, RIPPLE, TAUS)


# settled value of a rise

def test_settled_value_of_a_rise():
    times = 4e-9 + T * np.arange(7)
    delays = T - 2.5 * PS - 80 * PS * np.exp(-(times - times[0]) / 8e-9)
    fit = supply.settled(times, delays, np.arange(3, 20.5, 0.5) * 1e-9)
    assert fit.value == pytest.approx(T - 2.5 * PS, abs=0.01 * PS)
    assert fit.decay == pytest.approx(-80 * PS, rel=1e-3)
    assert fit.tau == pytest.approx(8e-9)


def test_settled_value_of_a_fall_and_a_slower_rise():
    times = T * np.arange(7)
    falling = supply.settled(times, T + 30 * PS + 50 * PS * np.exp(-times / 5e-9), [3e-9, 5e-9, 12e-9])
    rising = supply.settled(times, T + 30 * PS - 50 * PS * np.exp(-times / 12e-9), [3e-9, 5e-9, 12e-9])
    assert (falling.value, falling.tau) == (pytest.approx(T + 30 * PS), 5e-9)
    assert (rising.value, rising.tau) == (pytest.approx(T + 30 * PS), 12e-9)


def test_settled_refuses_garbled_input():
    times = T * np.arange(7)
    with pytest.raises(supply.SupplyError, match="fewer than the"):
        supply.settled(times[:3], times[:3], [5e-9])
    with pytest.raises(supply.SupplyError, match="not a number"):
        supply.settled(times, np.full(7, np.nan), [5e-9])
    with pytest.raises(supply.SupplyError, match="positive"):
        supply.settled(times, times, [-5e-9])


# sensitivity implied by a displacement: 160.8 ps peak-to-peak at D = 2.5 ns under 30 mV on 1.8 V is
# (80.4 / 2500) / (0.03 / 1.8) = 1.9296

def test_ripple_sensitivity_known_answer():
    assert supply.ripple_sensitivity(160.8e-12, 2.5e-9, 0.03, 1.8) == pytest.approx(1.9296, rel=1e-6)
    assert supply.ripple_sensitivity(50e-12, 2.5e-9, 0.03, 1.8) == pytest.approx(0.6, rel=1e-6)


def test_ripple_sensitivity_scales_the_right_way():
    # twice the displacement, or half the delay or half the ripple, doubles it
    base = supply.ripple_sensitivity(100e-12, 2e-9, 0.03, 1.71)
    assert supply.ripple_sensitivity(200e-12, 2e-9, 0.03, 1.71) == pytest.approx(2 * base)
    assert supply.ripple_sensitivity(100e-12, 1e-9, 0.03, 1.71) == pytest.approx(2 * base)
    assert supply.ripple_sensitivity(100e-12, 2e-9, 0.015, 1.71) == pytest.approx(2 * base)
    assert supply.ripple_sensitivity(100e-12, 2e-9, 0.03, 3.42) == pytest.approx(2 * base)
    assert supply.ripple_sensitivity(0.0, 2e-9, 0.03, 1.71) == 0


@pytest.mark.parametrize("values", [
    (-100e-12, 2e-9, 0.03, 1.8), (100e-12, 0.0, 0.03, 1.8), (100e-12, 2e-9, 0.0, 1.8), (100e-12, 2e-9, 0.03, -1.8),
    (float("nan"), 2e-9, 0.03, 1.8), (100e-12, float("inf"), 0.03, 1.8), ("100p", 2e-9, 0.03, 1.8),
    (None, 2e-9, 0.03, 1.8), (100e-12, 2e-9, True, 1.8),
])
def test_ripple_sensitivity_refuses_garbled_input(values):
    with pytest.raises(supply.SupplyError):
        supply.ripple_sensitivity(*values)
