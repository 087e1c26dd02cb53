# ------------------------------------------------------------------------------
# test_measure.py   known answers for the measurement functions
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from quotientclock import measure
from quotientclock.measure import MeasurementError

from conftest import square_wave


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_and_falling_edges_differ():
    time, clock = square_wave(8000.0, 1e-3, edge=100e-9, delay=10e-6)
    rises = measure.crossings(time, clock, 0.9, "rise")
    falls = measure.crossings(time, clock, 0.9, "fall")
    assert rises[0] == pytest.approx(10e-6 + 50e-9, abs=1e-10)
    assert falls[0] == pytest.approx(10e-6 + 62.5e-6 + 50e-9, abs=1e-10)


def test_frequency_over_whole_periods():
    time, clock = square_wave(8000.0, 2e-3, edge=20e-9)
    edges = measure.crossings(time, clock, 0.9)
    assert measure.frequency(edges, 8) == pytest.approx(8000.0, rel=1e-6)
    time, clock = square_wave(4000.0, 4e-3, edge=20e-9)
    assert measure.frequency(measure.crossings(time, clock, 0.9), 8) == pytest.approx(4000.0, rel=1e-6)


def test_frequency_needs_enough_periods():
    time, clock = square_wave(8000.0, 0.5e-3)
    with pytest.raises(MeasurementError):
        measure.frequency(measure.crossings(time, clock, 0.9), 8)


def test_crossings_refuse_unequal_arrays():
    with pytest.raises(MeasurementError):
        measure.crossings(np.arange(4.0), np.arange(3.0), 0.5)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_remaining_error_of_a_geometric_approach():
    k = np.arange(12)
    frequencies = 8000.0 * (1 + 0.01 * 0.5 ** k)
    slope = np.polyfit(k, frequencies, 1)[0]
    expected = abs(slope) * 0.85 / 0.15 / frequencies.mean()
    assert measure.remaining_error(frequencies, 0.85) == pytest.approx(expected, rel=1e-9)
    assert measure.remaining_error(frequencies, 0.85) > 1e-4


def test_remaining_error_follows_the_slowest_ratio():
    k = np.arange(16)
    frequencies = 8000.0 * (1 + 0.01 * 0.5 ** k)
    slow = measure.remaining_error(frequencies, 0.85)
    fast = measure.remaining_error(frequencies, 0.6)
    # r / (1 - r) is 5.667 at 0.85 and 1.5 at 0.6
    assert slow / fast == pytest.approx(5.6667 / 1.5, rel=1e-4)
    for ratio in (0.0, 1.0, -0.2, 1.3):
        with pytest.raises(MeasurementError):
            measure.remaining_error(frequencies, ratio)


def test_remaining_error_keeps_its_size_from_below():
    k = np.arange(12)
    above = measure.remaining_error(8000.0 * (1 + 0.02 * 0.7 ** k), 0.85)
    below = measure.remaining_error(8000.0 * (1 - 0.02 * 0.7 ** k), 0.85)
    assert below == pytest.approx(above, rel=2e-2)
    assert measure.remaining_error(8000.0 * (1 + 0.01 * 0.7 ** k), 0.85) == pytest.approx(above / 2, rel=1e-2)


def test_remaining_error_of_a_settled_loop_is_small():
    assert measure.remaining_error(np.full(12, 8000.0), 0.85) < 1e-12
    noise = np.random.default_rng(7).normal(0.0, 1e-5, 12)
    assert measure.remaining_error(8000.0 * (1 + noise), 0.85) < 2e-4


def test_settle_time_of_a_known_step():
    periods = np.concatenate([np.full(10, 1 / 6000.0), np.full(20, 1 / 8000.0)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    settle, final = measure.settle_time(edges, 0.01, 8, 8)
    assert final == pytest.approx(8000.0)
    assert settle == pytest.approx(10 / 6000.0)


def test_settle_time_refuses_a_run_that_ends_unsettled():
    periods = np.concatenate([np.full(20, 1 / 8000.0), np.full(3, 1 / 6000.0)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(MeasurementError):
        measure.settle_time(edges, 0.01, 2, 8)


# ------------------------------------------------------------------------------
# Levels and power
# ------------------------------------------------------------------------------

def test_swing_of_full_and_partial_clocks():
    time, clock = square_wave(8000.0, 2e-3)
    assert measure.swing_pct(time, clock, 1.8, 0.5e-3, 1.5e-3) == pytest.approx(100.0, abs=0.01)
    time, clock = square_wave(8000.0, 2e-3, supply=1.7, low=0.1)
    assert measure.swing_pct(time, clock, 1.8, 0.5e-3, 1.5e-3) == pytest.approx(100 * 1.6 / 1.8, abs=0.01)


def test_supply_power_and_its_sign():
    time = np.linspace(0.0, 1e-3, 1001)
    current = np.where(time < 0.5e-3, 100e-9, 20e-9)
    assert measure.supply_power(time, np.full_like(time, 1.8), current, 0.0, 1e-3) == pytest.approx(
        1.8 * 60e-9, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, np.full_like(time, 1.8), -current, 0.0, 1e-3)


def test_start_time_of_an_exponential():
    time = np.linspace(0.0, 2e-3, 200001)
    current = 5e-9 * (1 - np.exp(-time / 100e-6))
    assert measure.start_time(time, current, 0.1) == pytest.approx(100e-6 * math.log(10), rel=1e-3)


def test_start_time_refuses_a_current_that_never_settles():
    time = np.linspace(0.0, 1e-3, 1001)
    with pytest.raises(MeasurementError):
        measure.start_time(time, np.where(time < 0.999e-3, 1e-9, 2e-9), 0.1, final_share=0.5)
    with pytest.raises(MeasurementError):
        measure.start_time(time, -1e-9 * np.ones_like(time), 0.1)


# ------------------------------------------------------------------------------
# Stability figures
# ------------------------------------------------------------------------------

def test_box_in_either_order():
    assert measure.box_pct([8000.0, 8040.0, 8020.0]) == pytest.approx(100 * 40 / 8020.0)
    assert measure.box_pct([8040.0, 8000.0, 8020.0]) == pytest.approx(100 * 40 / 8020.0)
    with pytest.raises(MeasurementError):
        measure.box_pct([8000.0])


def test_line_sensitivity_in_either_order():
    expected = 100 * 40 / 8020.0 / 0.36
    assert measure.line_sensitivity([1.62, 1.98], [8000.0, 8040.0]) == pytest.approx(expected)
    assert measure.line_sensitivity([1.98, 1.62], [8040.0, 8000.0]) == pytest.approx(expected)
    assert measure.line_sensitivity([1.62, 1.98], [8040.0, 8000.0]) == pytest.approx(expected)
    assert measure.line_sensitivity([1.62, 1.98], [8000.0, 8040.0], reference=8000.0) == pytest.approx(
        100 * 40 / 8000.0 / 0.36)
    with pytest.raises(MeasurementError):
        measure.line_sensitivity([1.8, 1.8], [8000.0, 8040.0])


def test_shift_keeps_its_sign():
    assert measure.shift_pct(8016.0, 8000.0) == pytest.approx(0.2)
    assert measure.shift_pct(8000.0, 8016.0) == pytest.approx(-100 * 16 / 8016.0)


def test_phase_margin_of_one_and_two_poles():
    frequency = np.logspace(-1, 7, 801)
    one_pole = 1000.0 / (1 + 1j * frequency / 10.0)
    margin, crossover = measure.phase_margin(frequency, one_pole.real, one_pole.imag)
    assert crossover == pytest.approx(10.0 * math.sqrt(1000.0 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(90.0 + math.degrees(math.atan(10.0 / crossover)), abs=0.05)

    two_poles = one_pole / (1 + 1j * frequency / 10e3)
    margin, crossover = measure.phase_margin(frequency, two_poles.real, two_poles.imag)
    phase = -math.degrees(math.atan(crossover / 10.0)) - math.degrees(math.atan(crossover / 10e3))
    assert margin == pytest.approx(180.0 + phase, abs=0.2)
    assert 40.0 < margin < 60.0


def test_phase_margin_refuses_positive_feedback_and_no_crossover():
    frequency = np.logspace(0, 5, 51)
    gain = 1000.0 / (1 + 1j * frequency / 10.0)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -gain.real, -gain.imag)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, np.full(51, 10.0), np.zeros(51))
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, np.full(51, 0.5), np.zeros(51))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_integrated_white_noise():
    frequency = np.linspace(1.0, 1e6 + 1.0, 100001)
    density = np.full_like(frequency, 1e-8)
    assert measure.integrated_noise(frequency, density, 1.0) == pytest.approx(1e-8 * math.sqrt(1e6), rel=1e-6)
    assert measure.integrated_noise(frequency, density, 250001.0) == pytest.approx(1e-8 * math.sqrt(0.75e6),
                                                                                rel=1e-4)


def test_integrated_noise_of_a_first_order_filter():
    frequency = np.logspace(0, 9, 90001)
    corner, white = 1e4, 1e-8
    density = white / np.sqrt(1 + (frequency / corner) ** 2)
    expected = white * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1.0 / corner)))
    assert measure.integrated_noise(frequency, density, 1.0) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_refuses_bad_sweeps():
    with pytest.raises(MeasurementError):
        measure.integrated_noise([1.0, 10.0], [1e-8, -1e-8], 1.0)
    with pytest.raises(MeasurementError):
        measure.integrated_noise([1.0, 10.0], [1e-8, 1e-8], 20.0)


def test_relative_gain_sign_and_size():
    assert measure.relative_gain(48e3, 48e3 * math.exp(0.28), 0.01) == pytest.approx(28.0)
    assert measure.relative_gain(48e3 * math.exp(0.28), 48e3, 0.01) == pytest.approx(-28.0)
    with pytest.raises(MeasurementError):
        measure.relative_gain(48e3, 50e3, 0.0)


# ------------------------------------------------------------------------------
# Paired shift
# ------------------------------------------------------------------------------

def edges_of(frequencies, start=0.2e-3):
    return start + np.concatenate([[0.0], np.cumsum(1.0 / np.asarray(frequencies))])


def settling(count, shift=0.0):
    k = np.arange(count)
    return 8000.0 * (1 + shift) * (1 + 0.01 * 0.8 ** k)


def test_paired_shift_cancels_the_common_settling():
    shift, remaining = measure.paired_shift(edges_of(settling(28, 1e-3)), edges_of(settling(28)), 8, 16, 0.85)
    assert shift == pytest.approx(0.1, abs=1e-6)
    assert remaining < 1e-9
    # the other order gives the opposite sign, and a lone run would read 0.01% high
    back, _ = measure.paired_shift(edges_of(settling(28)), edges_of(settling(28, 2e-3)), 8, 16, 0.85)
    assert back == pytest.approx(-100 * (1 - 1 / 1.002), abs=1e-6)


def test_paired_shift_that_still_moves_is_not_settled():
    k = np.arange(28)
    moving = 8000.0 * (1 + 1e-3 + 6e-3 * 0.9 ** k)
    _, remaining = measure.paired_shift(edges_of(moving), edges_of(settling(28)), 8, 16, 0.85)
    assert remaining > 2e-4


def test_paired_shift_needs_periods_and_rising_edges():
    with pytest.raises(MeasurementError, match="needed"):
        measure.paired_shift(edges_of(settling(10)), edges_of(settling(28)), 8, 16, 0.85)
    garbled = edges_of(settling(28))
    garbled[5] = garbled[4]
    with pytest.raises(MeasurementError, match="rise"):
        measure.paired_shift(garbled, edges_of(settling(28)), 8, 16, 0.85)


# ------------------------------------------------------------------------------
# Interval means and corner frequency
# ------------------------------------------------------------------------------

def test_interval_means_of_a_ramp():
    time = np.linspace(0.0, 10.0, 10001)
    means = measure.interval_means(time, 2.0 * time, [0.0, 4.0], [2.0, 10.0])
    assert means == pytest.approx([2.0, 14.0], rel=1e-6)


def test_interval_means_refuse_unpaired_intervals():
    time = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasurementError):
        measure.interval_means(time, time, [0.0, 0.5], [0.4])


def test_corner_frequency_of_one_pole():
    frequency = np.logspace(0, 6, 241)
    response = 50.0 / (1 + 1j * frequency / 2e3)
    assert measure.corner_frequency(frequency, response.real, response.imag) == pytest.approx(2e3, rel=0.01)


def test_corner_frequency_refuses_a_flat_response():
    frequency = np.logspace(0, 6, 241)
    with pytest.raises(MeasurementError):
        measure.corner_frequency(frequency, np.ones_like(frequency), np.zeros_like(frequency))
