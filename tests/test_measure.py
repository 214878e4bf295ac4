# =============================================================================
# test_measure.py      known-answer tests of the clock measurements
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.measure import (MeasureError, average, corrects_toward_zero, count_errors, cycle_counts, edge_errors, edges, frequency,
                         period, settle_time, settled_error, spur_dbc, step_error_pct, worst)

PERIOD = 1e-9
F_REF = 50e6


def square(frequency_hz, stop, step, first_rise=0.2e-9, edge=50e-12, high=1.8):
    """Trapezoid clock whose rising edges cross mid-swing at first_rise + k / frequency_hz."""
    cycle = 1 / frequency_hz
    starts = np.arange(first_rise - cycle, stop + cycle, cycle)
    corners = np.column_stack([starts - edge / 2, starts + edge / 2,
                               starts + cycle / 2 - edge / 2, starts + cycle / 2 + edge / 2]).ravel()
    levels = np.tile([0.0, high, high, 0.0], starts.size)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners, levels)


def modulated_edges(beta, modulation_hz, count=2000, carrier_hz=1e9, start=3e-9):
    """Rising edges of a carrier whose phase is beta sin(2 pi f_m t)."""
    ideal = np.arange(count) / carrier_hz
    times = ideal
    for _ in range(20):
        times = ideal - beta / (2 * np.pi * carrier_hz) * np.sin(2 * np.pi * modulation_hz * (times + start))
    return times + start


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_sine_edges_land_on_zero_crossings():
    time = np.arange(-0.13e-9, 20e-9, 10e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD)
    rise = edges(time, value, 0.9, "rise")
    fall = edges(time, value, 0.9, "fall")

    assert rise.size == 20 and fall.size == 20
    assert np.max(np.abs(rise - np.arange(20) * PERIOD)) < 1e-3 * PERIOD
    assert np.max(np.abs(fall - (np.arange(20) + 0.5) * PERIOD)) < 1e-3 * PERIOD


def test_square_edges_with_finite_edges():
    time, value = square(1e9, 30e-9, 7e-12)
    rise = edges(time, value, 0.9, "rise")
    fall = edges(time, value, 0.9, "fall")

    expected = 0.2e-9 + np.arange(rise.size) * PERIOD
    assert rise.size == 30
    assert np.max(np.abs(rise - expected)) < 1e-3 * PERIOD
    assert np.max(np.abs(fall[:rise.size] - (expected + PERIOD / 2))) < 1e-3 * PERIOD


def test_signal_starting_high_gives_no_edge_at_start():
    time, value = square(1e9, 10e-9, 7e-12, first_rise=0.6e-9)
    assert value[0] > 0.9
    rise = edges(time, value, 0.9)
    assert rise[0] == pytest.approx(0.6e-9, abs=1e-12)


def test_hysteresis_gives_one_edge_per_crossing():
    generator = np.random.default_rng(7)
    time = np.arange(0.0, 200e-9, 5e-12)
    slow = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * time)
    noisy = slow + generator.uniform(-0.05, 0.05, time.size)

    assert edges(time, noisy, 0.9, hysteresis=0.0).size > 20
    rise = edges(time, noisy, 0.9, hysteresis=0.3)
    fall = edges(time, noisy, 0.9, "fall", hysteresis=0.3)
    assert rise.size == 19 and fall.size == 20
    assert np.max(np.abs(rise - (np.arange(1, 20) * 10e-9))) < 0.02 * 10e-9
    assert np.max(np.abs(fall - (np.arange(20) + 0.5) * 10e-9)) < 0.02 * 10e-9


# -----------------------------------------------------------------------------
# Period and frequency
# -----------------------------------------------------------------------------

def test_frequency_of_one_gigahertz_clock():
    time, value = square(1e9, 50e-9, 3e-12)
    assert frequency(edges(time, value, 0.9)) == pytest.approx(1e9, rel=1e-4)


def test_half_rate_clock_reads_half():
    time, value = square(0.5e9, 50e-9, 3e-12)
    assert frequency(edges(time, value, 0.9)) == pytest.approx(0.5e9, rel=1e-4)


def test_period_spans_first_to_last_used_edge():
    times = np.array([0.0, 0.3, 1.3, 2.3, 3.3]) * 1e-9
    assert period(times) == pytest.approx(0.825e-9)
    assert period(times, skip=1) == pytest.approx(1e-9)


# -----------------------------------------------------------------------------
# Edge errors and settling
# -----------------------------------------------------------------------------

def reference(count=40, start=5e-9):
    return start + np.arange(count) / F_REF


def test_late_feedback_reads_positive():
    assert np.allclose(edge_errors(reference(), reference() + 30e-12), 30e-12, atol=1e-15)


def test_early_feedback_reads_negative():
    assert np.allclose(edge_errors(reference(), reference() - 30e-12), -30e-12, atol=1e-15)


def test_missing_feedback_edge_fails():
    feedback = np.delete(reference() + 30e-12, 12)
    with pytest.raises(MeasureError, match="no feedback edge"):
        edge_errors(reference(), feedback)


def test_two_feedback_edges_near_one_reference_fail():
    feedback = np.sort(np.append(reference() + 30e-12, reference()[5] + 3e-9))
    with pytest.raises(MeasureError, match="ambiguous"):
        edge_errors(reference(), feedback)


@pytest.mark.parametrize("first, last", [(-40e-12, 25e-12), (25e-12, -40e-12)])
def test_settled_error_takes_largest_of_last_cycles(first, last):
    errors = np.full(40, 5e-12)
    errors[:24] = 500e-12
    errors[24], errors[-1] = first, last
    result = settled_error(reference(), reference() + errors, cycles=16)
    assert result == pytest.approx(40e-12, abs=1e-15)


def test_settled_error_needs_enough_cycles():
    with pytest.raises(MeasureError, match="need 16"):
        settled_error(reference(10), reference(10), cycles=16)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, 1.0, -3.0], [-3.0, 2.0, 1.0]])
def test_worst_picks_largest_magnitude_in_any_order(values):
    assert worst(values) == -3.0


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def test_known_phase_modulation_reads_its_sideband():
    assert spur_dbc(modulated_edges(0.01, F_REF), F_REF) == pytest.approx(-46.02, abs=0.5)


def test_doubled_modulation_reads_six_db_more():
    single = spur_dbc(modulated_edges(0.01, F_REF), F_REF)
    double = spur_dbc(modulated_edges(0.02, F_REF), F_REF)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_clean_clock_reads_no_spur():
    assert spur_dbc(modulated_edges(0.0, F_REF), F_REF) < -100


def test_other_modulation_frequency_is_not_a_reference_spur():
    assert spur_dbc(modulated_edges(0.01, 30e6), F_REF) < -66
    assert spur_dbc(modulated_edges(0.01, 30e6), 30e6) == pytest.approx(-46.02, abs=0.5)


def test_slow_wander_does_not_leak_into_spur():
    # a phase tail near the loop bandwidth, larger than the spur, over a short record
    assert spur_dbc(modulated_edges(0.1, 2.5e6, count=400), F_REF) < -80


def test_spur_from_sampled_waveform():
    time = np.arange(0.0, 1e-6, 5e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time + 0.01 * np.sin(2 * np.pi * F_REF * time))
    assert spur_dbc(edges(time, value, 0.9), F_REF) == pytest.approx(-46.02, abs=0.5)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="reference periods"):
        spur_dbc(modulated_edges(0.01, F_REF, count=70), F_REF)


def test_missing_clock_edge_fails():
    with pytest.raises(MeasureError, match="quarter period"):
        spur_dbc(np.delete(modulated_edges(0.01, F_REF), 300), F_REF)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

def test_empty_waveform_fails():
    with pytest.raises(MeasureError):
        edges([], [], 0.9)


def test_nan_in_waveform_fails():
    time, value = square(1e9, 5e-9, 7e-12)
    value[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        edges(time, value, 0.9)


def test_time_going_backwards_fails():
    time, value = square(1e9, 5e-9, 7e-12)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasureError, match="not increasing"):
        edges(time, value, 0.9)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError, match="points"):
        edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_unknown_direction_fails():
    time, value = square(1e9, 5e-9, 7e-12)
    with pytest.raises(MeasureError, match="direction"):
        edges(time, value, 0.9, "up")


@pytest.mark.parametrize("call", [
    lambda: period([1e-9]),
    lambda: frequency([1e-9, 2e-9], skip=1),
    lambda: period([1e-9, np.nan, 3e-9]),
    lambda: period([2e-9, 1e-9, 3e-9]),
    lambda: edge_errors([], [1e-9]),
    lambda: edge_errors(reference(), []),
    lambda: settled_error(reference(), reference(), cycles=1),
    lambda: worst([]),
    lambda: spur_dbc(modulated_edges(0.01, F_REF), 0.0),
    lambda: spur_dbc(reference(), F_REF),
])
def test_too_few_or_garbled_edges_fail(call):
    with pytest.raises(MeasureError):
        call()


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-9, 100001)
    value = 1.8 * (1 - np.exp(-time / 1e-9))
    # within 10% of 1.8 V after ln(10) time constants
    found = settle_time(time, value, 1.8, 0.18, 0.0, 10e-9)
    assert found == pytest.approx(np.log(10) * 1e-9, rel=1e-3)


def test_settle_time_sees_a_late_excursion_and_the_other_rail():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(time < 2e-9, 1.8, 0.0)
    value[(time > 6e-9) & (time < 6.5e-9)] = 1.0
    assert settle_time(time, value, 0.0, 0.18, 0.0, 9e-9) == pytest.approx(6.5e-9, abs=2e-12)
    # settling to the high rail instead reads the other way round
    high = 1.8 - value
    assert settle_time(time, high, 1.8, 0.18, 0.0, 9e-9) == pytest.approx(6.5e-9, abs=2e-12)


def test_settle_time_is_none_when_never_outside():
    time = np.linspace(0, 1e-9, 101)
    assert settle_time(time, np.full(101, 1.79), 1.8, 0.18, 0.0, 1e-9) is None


def test_settle_time_fails_when_not_settled_or_window_outside():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros(101), 1.8, 0.18, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros(101), 0.0, 0.18, 0.0, 2e-9)
    with pytest.raises(MeasureError):
        settle_time(time, np.full(101, np.nan), 0.0, 0.18, 0.0, 1e-9)


# -----------------------------------------------------------------------------
# Count and step response
# -----------------------------------------------------------------------------

def divided(count=200, divide=20, period=1e-9, offset=0.3e-9, drop=None):
    """A fast clock and every `divide`-th edge of it, delayed by `offset`; `drop` removes one fast edge."""
    fast = 1e-9 + np.arange(count) * period
    slow = fast[::divide][1:-1] + offset
    if drop is not None:
        fast = np.delete(fast, drop)
    return fast, slow


def test_divided_clock_counts_its_ratio():
    fast, slow = divided()
    counts = cycle_counts(fast, slow)
    assert counts.size == slow.size - 1
    assert np.all(counts == 20)
    assert count_errors(counts, 20) == 0
    assert count_errors(counts, 10) == counts.size


def test_missing_fast_edge_gives_one_count_error():
    fast, slow = divided(drop=75)
    counts = cycle_counts(fast, slow)
    assert count_errors(counts, 20) == 1
    assert sorted(set(counts)) == [19, 20]


def test_half_rate_divider_reads_double_count():
    fast, _ = divided()
    slow = fast[::40][1:-1] + 0.3e-9
    assert np.all(cycle_counts(fast, slow) == 40)


def test_fast_clock_not_spanning_the_divider_fails():
    fast, slow = divided()
    with pytest.raises(MeasureError, match="span"):
        cycle_counts(fast[30:], slow)


def step_response(step=1e-9, pole=0.35, cycles=8):
    """FB - REF errors after a reference late by step: -step, shrinking by exp(-pole) a cycle."""
    return -step * np.exp(-pole * np.arange(cycles))


def test_right_sign_correction_is_seen():
    assert corrects_toward_zero(step_response(), 1e-9)


def test_wrong_sign_correction_is_caught():
    growing = -1e-9 * np.exp(0.35 * np.arange(8))
    assert not corrects_toward_zero(growing, 1e-9)


def test_step_seen_with_the_wrong_sign_is_caught():
    assert not corrects_toward_zero(-step_response(), 1e-9)
    assert corrects_toward_zero(-step_response(), -1e-9)


def test_overshoot_past_zero_is_not_a_plain_correction():
    ringing = -1e-9 * np.array([1.0, -0.4, 0.2, -0.1])
    assert not corrects_toward_zero(ringing, 1e-9)


def test_step_that_never_arrived_is_caught():
    assert not corrects_toward_zero(0.1 * step_response(), 1e-9)


def test_step_error_known_answer():
    measured = step_response()
    modelled = measured.copy()
    modelled[3] += 0.12e-9
    assert step_error_pct(measured, modelled, 1e-9) == pytest.approx(12.0)


@pytest.mark.parametrize("where", [0, -1])
def test_step_error_takes_largest_difference_in_both_orders(where):
    measured = step_response()
    modelled = measured + 0.02e-9
    modelled[where] += 0.15e-9
    assert step_error_pct(measured, modelled, 1e-9) == pytest.approx(17.0)
    assert step_error_pct(modelled, measured, 1e-9) == pytest.approx(17.0)


def test_step_error_catches_a_factor_of_two():
    assert step_error_pct(step_response(), 2 * step_response(), 1e-9) == pytest.approx(100.0)
    assert step_error_pct(step_response(), step_response(pole=0.7), 1e-9) > 20


def test_step_error_catches_a_swapped_sign():
    assert step_error_pct(step_response(), -step_response(), 1e-9) == pytest.approx(200.0)


@pytest.mark.parametrize("call", [
    lambda: step_error_pct([], step_response(), 1e-9),
    lambda: step_error_pct(step_response(), None, 1e-9),
    lambda: step_error_pct(step_response(), step_response()[:-1], 1e-9),
    lambda: step_error_pct(step_response(), step_response(), 0.0),
    lambda: step_error_pct(step_response(), np.full(8, np.nan), 1e-9),
    lambda: corrects_toward_zero(step_response()[:2], 1e-9),
    lambda: corrects_toward_zero(step_response(), 0),
    lambda: count_errors([], 20),
    lambda: count_errors([20, 20], 0),
    lambda: cycle_counts([1e-9], [1e-9, 2e-9]),
])
def test_missing_or_garbled_response_fails(call):
    with pytest.raises(MeasureError):
        call()


# -----------------------------------------------------------------------------
# Average
# -----------------------------------------------------------------------------

def test_average_of_a_clock_is_half_its_high_level():
    time, value = square(1e9, 40e-9, 3e-12, edge=10e-12)
    assert average(time, value, 5.2e-9, 35.2e-9) == pytest.approx(0.9, rel=2e-3)


def test_average_weights_uneven_steps_by_time():
    time = np.array([0.0, 1.0, 1.001, 4.0])
    value = np.array([0.0, 0.0, 3.0, 3.0])
    assert average(time, value, 0.0, 4.0) == pytest.approx(3.0 * 2.9995 / 4, rel=1e-6)


def test_average_window_ends_are_interpolated():
    time = np.array([0.0, 10.0])
    value = np.array([0.0, 10.0])
    assert average(time, value, 2.0, 4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 11.0), (3.0, 3.0), (4.0, 2.0), (np.nan, 2.0)])
def test_average_window_outside_the_record_fails(start, stop):
    with pytest.raises(MeasureError):
        average([0.0, 10.0], [1.0, 1.0], start, stop)
