# =============================================================================
# test_fit.py          known-answer tests of the loop parameter fit
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll import fit
from pll.fit import FitError

PERIOD = 1e-9

LAW = {
    "ring_f0_hz":          1.30e9,
    "ring_range_ratio":    1.25,
    "ring_band_c":         0.07,
    "ring_dac_span":       0.20,
    "kv_per_v":            0.45,
    "ring_dac_band_slope": 0.01,
    "ring_delay_s":        0.25e-9,
}

AGREED = {**LAW, "ring_dac_band_slope": 0.0, "ring_delay_s": 0.0}


def ring_points(params, selected=2):
    """The fit's own set: band 8 mid code at every range, four bands at both codes, lock code and gain."""
    settings = [(ring_range, 8, 128, 0.0) for ring_range in range(4)]
    settings += [(selected, band, code, 0.0) for band in (0, 5, 10, 15) for code in (0, 255)]
    settings += [(selected, 9, 110, 0.0), (selected, 9, 142, 0.0), (selected, 9, 126, -0.05), (selected, 9, 126, 0.05)]
    return [(*setting, float(fit.law(params, *setting))) for setting in settings]


# -----------------------------------------------------------------------------
# Ring law
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("params", [LAW, AGREED], ids=["mended", "agreed"])
def test_law_parameters_come_back(params):
    fitted = fit.fit_law(ring_points(params))
    for key, value in params.items():
        assert fitted[key] == pytest.approx(value, rel=1e-5, abs=1e-12), key
    assert max(abs(row["error_steps"]) for row in fit.law_errors(fitted, ring_points(params))) < 1e-4


def test_agreed_fit_keeps_the_added_terms_at_zero():
    fitted = fit.fit_law(ring_points(AGREED), mended=False)
    for key, value in AGREED.items():
        assert fitted[key] == pytest.approx(value, rel=1e-5, abs=1e-12), key
    missed = fit.fit_law(ring_points(LAW), mended=False)
    assert missed["ring_delay_s"] == 0.0 and missed["ring_dac_band_slope"] == 0.0
    assert max(abs(row["error_steps"]) for row in fit.law_errors(missed, ring_points(LAW))) > 0.1


def test_measured_points_need_the_added_terms():
    """Points of pll/fit.py at ss, n = 20 (signoff sim build/fit/pll.toml fit --corner ss, 2026-12-20)."""
    rows = np.loadtxt(Path(__file__).parent / "cases/fit_ring_points_ss.csv", delimiter=",", skiprows=1)
    mended = fit.fit_law(rows)
    agreed = fit.fit_law(rows, mended=False)
    assert max(abs(row["error_steps"]) for row in fit.law_errors(mended, rows)) < fit.LAW_LIMIT
    assert max(abs(row["error_steps"]) for row in fit.law_errors(agreed, rows)) > fit.LAW_LIMIT


def test_law_reduces_to_the_agreed_form():
    setting = (3, 11, 200, 0.05)
    agreed = (AGREED["ring_f0_hz"] * AGREED["ring_range_ratio"] ** 2 * (1 + AGREED["ring_dac_span"] * 200 / 255)
              / (1 + AGREED["ring_band_c"] * 11) * (1 + AGREED["kv_per_v"] * 0.05))
    assert fit.law(AGREED, *setting) == pytest.approx(agreed, rel=1e-12)
    assert fit.law(LAW, *setting) < fit.law({**LAW, "ring_delay_s": 0.0}, *setting)


def test_law_error_counts_band_steps():
    points = ring_points(LAW)
    ring_range, band, code, offset, frequency = points[6]
    step = fit.law(LAW, ring_range, band, code, offset) - fit.law(LAW, ring_range, band + 1, code, offset)
    moved = points[:6] + [(ring_range, band, code, offset, frequency - step / 2)] + points[7:]
    errors = fit.law_errors(LAW, moved)
    assert errors[6]["error_steps"] == pytest.approx(0.5, rel=1e-9)
    assert all(abs(row["error_steps"]) < 1e-9 for index, row in enumerate(errors) if index != 6)


def test_point_off_by_a_factor_of_two_shows():
    points = ring_points(LAW)
    points[5] = (*points[5][:4], 2 * points[5][4])
    fitted = fit.fit_law(points)
    assert max(abs(row["error_steps"]) for row in fit.law_errors(fitted, points)) > 1


def test_swapped_vctrl_offsets_raise():
    points = [(*point[:3], -point[3], point[4]) for point in ring_points(LAW)]
    with pytest.raises(FitError, match="kv_per_v"):
        fit.fit_law(points)


def test_bands_in_reverse_order_raise():
    points = [(point[0], 15 - point[1] if point[0] == 2 else point[1], *point[2:]) for point in ring_points(LAW)]
    with pytest.raises(FitError, match="ring_band_c"):
        fit.fit_law(points)


def test_codes_in_reverse_order_raise():
    points = [(point[0], point[1], 255 - point[2], *point[3:]) for point in ring_points(LAW)]
    with pytest.raises(FitError, match="ring_dac_span"):
        fit.fit_law(points)


def test_gain_is_zero_without_offset_points():
    points = [point for point in ring_points(LAW) if point[3] == 0.0]
    fitted = fit.fit_law(points)
    assert fitted["kv_per_v"] == 0.0
    assert fitted["ring_band_c"] == pytest.approx(LAW["ring_band_c"], rel=1e-5)


def test_offsets_on_one_side_raise():
    points = [point for point in ring_points(LAW) if point[3] >= 0.0]
    with pytest.raises(FitError, match="both sides"):
        fit.fit_law(points)


@pytest.mark.parametrize("garbled", [
    [],
    [(2, 0, 0, 0.0)] * 9,
    [(2, 0, 0, 0.0, float("nan"))] * 9,
    [(2, 0, 0, 0.0, "fast")] * 9,
    [(2, 16, 0, 0.0, 1e9)] * 9,
    [(2, 0, 0, 0.0, -1e9)] * 9,
    None,
])
def test_garbled_points_raise(garbled):
    with pytest.raises(FitError):
        fit.fit_law(garbled if garbled is not None else [None] * 9)


def test_missing_law_parameter_raises():
    params = dict(LAW)
    del params["ring_delay_s"]
    with pytest.raises(FitError, match="ring_delay_s"):
        fit.law(params, 2, 8, 128)


def test_lock_point_reaches_the_target():
    target = 1.0e9
    band, code = fit.lock_point(LAW, 2, target)
    lsb = fit.law(LAW, 2, band, code + 1) - fit.law(LAW, 2, band, code)
    assert abs(fit.law(LAW, 2, band, code) - target) <= lsb / 2
    for other in range(16):
        low, high = fit.law(LAW, 2, other, 0), fit.law(LAW, 2, other, 255)
        if other != band and low <= target <= high:
            assert abs(255 * (target - low) / (high - low) - 127.5) > abs(code - 127.5) - 2


def test_unreachable_target_raises():
    with pytest.raises(FitError, match="reaches"):
        fit.lock_point(LAW, 2, 5e9)


# -----------------------------------------------------------------------------
# Detector and pump figures
# -----------------------------------------------------------------------------

def test_crossing_of_a_line():
    levels = np.arange(-64, 65, 16) * 1e-12
    charges = 2.0 * (levels - 7e-12)
    assert fit.crossing(levels, charges) == pytest.approx(7e-12, abs=1e-18)
    assert fit.crossing(levels, -charges) == pytest.approx(7e-12, abs=1e-18)


@pytest.mark.parametrize("values", [[1, 2, 3], [-1, 1, -1], [0.0, float("nan"), 1.0]])
def test_crossing_without_one_sign_change_raises(values):
    with pytest.raises(FitError):
        fit.crossing([1, 2, 3], values)


def test_crossing_needs_increasing_levels():
    with pytest.raises(FitError, match="increase"):
        fit.crossing([3, 2, 1], [-1, 0.5, 1])


def test_balance_is_the_middle_of_the_flip():
    offsets = [-8e-12, -4e-12, 0.0, 4e-12, 8e-12]
    assert fit.balance(offsets, [0, 0, 0, 1, 1]) == pytest.approx(2e-12)
    assert fit.balance(offsets, [0, 1, 1, 1, 1]) == pytest.approx(-6e-12)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0, 0], [0, 1, 0, 1, 1], [0, 0, 0, 0, 0], [0, 0, 2, 1, 1], [0, 1]])
def test_balance_refuses_a_wrong_decision_run(decisions):
    with pytest.raises(FitError):
        fit.balance([-8, -4, 0, 4, 8], decisions)


def sweep_record(offsets, balance_ps, zero_ps, vdd=1.8):
    """A detector record: early decides 1 where FB is later than balance_ps, and the
    pump's charge in each cycle is proportional to the offset less zero_ps."""
    time = np.arange(0, fit.SWEEP_START + len(offsets) * fit.CYCLE, 10e-12)
    early = np.zeros_like(time)
    current = np.full_like(time, 1e-6)
    for index, offset in enumerate(offsets):
        start = fit.SWEEP_START + index * fit.CYCLE
        inside = (time >= start) & (time < start + fit.CYCLE)
        early[inside] = vdd if offset > balance_ps * 1e-12 else 0.0
        pulse = inside & (time < start + 1e-9)
        current[pulse] += 1e-3 * (offset - zero_ps * 1e-12) / 1e-9
    return {"time": time, "v(early)": early, "i(vamm)": current}


def test_narrow_sweep_brackets_flips_near_zero():
    offsets = [value * 1e-12 for value in fit.COARSE_PS]
    assert fit.brackets(sweep_record(offsets, 2, 7), offsets, 1.8)
    assert fit.brackets(sweep_record(offsets, -20, -28), offsets, 1.8)


@pytest.mark.parametrize("balance_ps, zero_ps", [(40, 7), (-40, 7), (2, 35), (2, -35)])
def test_narrow_sweep_misses_a_flip_outside_it(balance_ps, zero_ps):
    offsets = [value * 1e-12 for value in fit.COARSE_PS]
    assert not fit.brackets(sweep_record(offsets, balance_ps, zero_ps), offsets, 1.8)
    wide = [value * 1e-12 for value in fit.WIDE_PS]
    assert fit.brackets(sweep_record(wide, balance_ps, zero_ps), wide, 1.8)


def test_sweeps_share_the_coarse_step_and_zero():
    assert set(fit.COARSE_PS) <= set(fit.WIDE_PS) and 0 in fit.COARSE_PS
    assert set(np.diff(fit.COARSE_PS)) == set(np.diff(fit.WIDE_PS)) == {fit.COARSE_PS[1] - fit.COARSE_PS[0]}


def test_pulse_width_of_a_trapezoid():
    time = np.arange(0, 4e-9, 1e-12)
    pulse = np.interp(time, [0, 1e-9, 1.05e-9, 1.30e-9, 1.35e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert fit.pulse_width(time, pulse, 0.9, 0.5e-9) == pytest.approx(300e-12, abs=1e-13)
    with pytest.raises(FitError, match="no pulse"):
        fit.pulse_width(time, pulse, 0.9, 2e-9)


# -----------------------------------------------------------------------------
# Divider realignment
# -----------------------------------------------------------------------------

def releases_and_edges(late, divide=20, latency=0.3e-9):
    """Ring edges every PERIOD from 0.1 ns; feedback after each release, late by whole periods as given."""
    ring = 0.1e-9 + PERIOD * np.arange(400)
    releases, feedback = [], []
    for index, extra in enumerate(late):
        release = 5e-9 + index * 80e-9 + index * PERIOD / 4
        first = ring[ring > release][0]
        releases.append(release)
        feedback += [first + divide * PERIOD + latency + extra * PERIOD + k * divide * PERIOD for k in range(2)]
    return np.array(releases), ring, np.array(feedback)


@pytest.mark.parametrize("late, error", [([0, 0, 0, 1], PERIOD), ([1, 0, 0, 0], PERIOD),
                                         ([0, -1, 0, 0], -PERIOD), ([0, 0, 0, 0], 0.0)])
def test_realignment_latency_and_worst_error(late, error):
    latency, worst, latencies = fit.realignment(*releases_and_edges(late), 20, PERIOD)
    assert latency == pytest.approx(0.3e-9, abs=1e-15)
    assert worst == pytest.approx(error, abs=1e-15)
    assert len(latencies) == 4


def test_realignment_catches_a_miscount():
    releases, ring, feedback = releases_and_edges([0, 0, 0, 0])
    with pytest.raises(FitError, match="not 10"):
        fit.realignment(releases, ring, feedback, 10, PERIOD)


def test_realignment_needs_feedback_after_every_release():
    releases, ring, feedback = releases_and_edges([0, 0, 0, 0])
    with pytest.raises(FitError, match="no feedback edge"):
        fit.realignment(releases, ring, feedback[feedback < releases[-1]], 20, PERIOD)


def test_realignment_needs_one_checked_period():
    releases, ring, feedback = releases_and_edges([0, 0, 0, 0])
    with pytest.raises(FitError, match="unchecked"):
        fit.realignment(releases, ring, feedback[::2], 20, PERIOD)


# -----------------------------------------------------------------------------
# Bias start-up
# -----------------------------------------------------------------------------

def test_start_time_of_a_rising_current():
    time = np.linspace(0, 4e-6, 4001)
    current = 20e-6 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 0.2e-6))
    expected = 0.5e-6 - 0.2e-6 * math.log(0.05)
    assert fit.start_time(time, current, 20e-6) == pytest.approx(expected, abs=2e-9)


def test_start_time_takes_the_last_rise():
    time = np.linspace(0, 4e-6, 4001)
    current = np.interp(time, [0, 0.2e-6, 0.3e-6, 0.6e-6, 1.5e-6, 4e-6], [0, 20e-6, 20e-6, 5e-6, 20e-6, 20e-6])
    assert fit.start_time(time, current, 20e-6) == pytest.approx(0.6e-6 + 0.9e-6 * 14 / 15, abs=2e-9)


def test_a_bias_that_never_started_raises():
    time = np.linspace(0, 4e-6, 4001)
    current = np.interp(time, [0, 1e-6, 4e-6], [0, 2e-6, 2e-6])
    with pytest.raises(FitError, match="did not start"):
        fit.start_time(time, current, 20e-6)
    with pytest.raises(FitError, match="positive"):
        fit.start_time(time, current, 0.0)


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n, measure", [(15, ("all",)), (25, ("all",)), (20.0, ("all",)), (20, ("noise",)), (20, ())])
def test_fit_refuses_bad_arguments(tmp_path, n, measure):
    with pytest.raises(FitError):
        fit.fit(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, n, measure)


def test_fit_refuses_a_missing_header(tmp_path):
    with pytest.raises(FitError, match="missing file"):
        fit.fit(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 20, ("bias",))


def test_fit_runs_the_pump_at_the_lock_range_only(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(FitError, match="ring group"):
        fit.fit(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 20, ("pump",))


def test_detector_deck_drives_the_pump_range():
    for pump_range, nets in ((1, "tie_high tie_low"), (2, "tie_low tie_high"), (3, "tie_high tie_high")):
        text = fit.detector_deck("header.spice", "netlist.spice", 1.8, [0.0], fit.FINE_START, 30e-9, "trial", pump_range)
        line = next(line for line in text.splitlines() if line.startswith("xcp"))
        assert f"park {nets} icp" in line
