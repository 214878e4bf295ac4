# =============================================================================
# test_jitter.py       known-answer tests of the jitter estimate
# =============================================================================
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import jitter  # noqa: E402
from pll.jitter import JitterError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PROVISIONAL = json.loads((CASES / "jitter_params_tt.json").read_text())


def white_spectrum(level_dbc, low=1e3, high=1e8, points=50):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    return frequency, np.full(points, jitter.time_noise_from_dbc(level_dbc))


# -----------------------------------------------------------------------------
# Loop transfer function
# -----------------------------------------------------------------------------

def test_first_order_loop_crosses_at_its_gain():
    crossover, margin = jitter.loop_figures(kp=2 * math.pi * 2.5e6, ki=0.0)

    assert crossover == pytest.approx(2.5e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-6)


def test_second_order_loop_bandwidth_and_margin():
    kp, ki = 1.6e7, 8e13
    omega = math.sqrt((kp ** 2 + math.sqrt(kp ** 4 + 4 * ki ** 2)) / 2)
    expected_margin = 90 - math.degrees(math.atan(ki / (kp * omega)))

    crossover, margin = jitter.loop_figures(kp=kp, ki=ki)

    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)
    assert 50 < margin < 80


def test_ripple_pole_and_delay_take_their_phase():
    kp, tau, delay = 1.6e7, 15e-9, 10e-9
    omega = math.sqrt((-1 + math.sqrt(1 + 4 * kp ** 2 * tau ** 2)) / (2 * tau ** 2))

    crossover, margin = jitter.loop_figures(kp=kp, ki=0.0, tau=tau)
    _, delayed = jitter.loop_figures(kp=kp, ki=0.0, tau=tau, delay_p=delay)

    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega * tau)), abs=1e-4)
    assert margin - delayed == pytest.approx(math.degrees(omega * delay), abs=1e-4)


def test_delay_past_half_a_turn_gives_a_negative_margin():
    kp = 2 * math.pi * 1e6
    delay = 200 / 360 / 1e6

    crossover, margin = jitter.loop_figures(kp=kp, ki=0.0, delay_p=delay)

    assert crossover == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90 - 200, abs=1e-3)


def test_loop_gains_from_parameters():
    gains = jitter.loop_gains(jitter.check_parameters(PROVISIONAL), bang_bang_per_s=1e11)

    assert gains["kp"] == pytest.approx(100e-6 * 6e3 * 0.536 * 50e6)
    assert gains["ki"] == pytest.approx(1e11 * 0.015625 * 0.0008 * 50e6)
    assert gains["tau"] == pytest.approx(15e-9)
    assert gains["delay_p"] == pytest.approx(10e-9) and gains["delay_i"] == pytest.approx(30e-9)
    crossover, _ = jitter.loop_figures(kp=gains["kp"], ki=0.0)
    assert crossover == pytest.approx(2.559e6, rel=1e-3)


def test_unequal_pump_currents_average():
    params = dict(PROVISIONAL, icp_up_a=80e-6, icp_dn_a=120e-6)
    swapped = dict(PROVISIONAL, icp_up_a=120e-6, icp_dn_a=80e-6)

    assert jitter.loop_gains(params, 0.0)["kp"] == pytest.approx(jitter.loop_gains(PROVISIONAL, 0.0)["kp"])
    assert jitter.loop_gains(swapped, 0.0)["kp"] == pytest.approx(jitter.loop_gains(params, 0.0)["kp"])


def test_ring_noise_is_high_passed_and_pump_noise_low_passed():
    gains = jitter.loop_gains(jitter.check_parameters(PROVISIONAL), 0.0)
    frequency = np.array([1e4, 1e8])
    loop = jitter.open_loop(frequency, **gains)
    flat = jitter.output_time_noise(frequency, np.ones(2), loop)

    # a white S_y reaches the output as S_y / Kp^2 in band and S_y / w^2 far out
    assert flat[0] == pytest.approx(1 / gains["kp"] ** 2, rel=1e-3)
    assert flat[1] == pytest.approx(1 / (2 * math.pi * 1e8) ** 2, rel=0.02)


def test_loop_rejects_garbled_gains():
    with pytest.raises(JitterError):
        jitter.loop_figures(kp=0.0, ki=1e13)
    with pytest.raises(JitterError):
        jitter.loop_figures(kp=float("nan"), ki=0.0)
    with pytest.raises(JitterError):
        jitter.loop_figures(kp=1.0, ki=0.0, low=1e3, high=1e4)


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def test_white_phase_noise_gives_its_jitter():
    frequency, density = white_spectrum(-100)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)

    assert jitter.rms_jitter(frequency, density) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(11.25e-12, rel=1e-3)


def test_level_and_span_each_count():
    frequency, density = white_spectrum(-100)
    base = jitter.rms_jitter(frequency, density)

    _, doubled = white_spectrum(-100 + 10 * math.log10(2))
    assert jitter.rms_jitter(frequency, doubled) == pytest.approx(math.sqrt(2) * base, rel=1e-6)
    half_span = jitter.rms_jitter(frequency, density, 10e3, 12.5e6)
    assert half_span == pytest.approx(base * math.sqrt((12.5e6 - 10e3) / (25e6 - 10e3)), rel=1e-6)


def test_random_walk_spectrum_integrates_log_log():
    frequency = np.logspace(3, 8, 11)
    density = 1e-20 / frequency ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 25e6))

    assert jitter.rms_jitter(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_dbc_round_trip():
    assert jitter.dbc_from_time_noise(jitter.time_noise_from_dbc(-93.5)) == pytest.approx(-93.5)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "band", "order"])
def test_integration_rejects_garbled_spectra(change):
    frequency, density = white_spectrum(-100)
    low, high = 10e3, 25e6
    if change == "nan":
        density[5] = float("nan")
    elif change == "negative":
        density[5] = -density[5]
    elif change == "short":
        density = density[:-1]
    elif change == "band":
        low = 100.0
    elif change == "order":
        frequency = frequency[::-1]
    with pytest.raises(JitterError):
        jitter.rms_jitter(frequency, density, low, high)


def test_sense_flop_and_truncation_densities():
    params = jitter.check_parameters(PROVISIONAL)
    f = np.array([1e3])
    sign = 2 * (1 - 2 / math.pi) / 50e6 * (0.015625 * 0.0008 * 50e6) ** 2 / (2 * math.pi * 1e3) ** 2
    truncation = 0.0008 ** 2 / (6 * 50e6) * (2 * math.pi * 1e3 / 50e6) ** 2

    assert jitter.sign_loop_noise(f, params)[0] == pytest.approx(sign, rel=1e-9)
    assert jitter.truncation_noise(f, params)[0] == pytest.approx(truncation, rel=1e-6)


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

PERIOD = 1e-9
CHARGE = 2e-15


def known_isf(phase):
    return 300.0 + 800.0 * np.cos(2 * np.pi * phase) - 250.0 * np.sin(4 * np.pi * phase)


def synthetic_runs(kicks=32, cycles=2, first=10e-9, charge=CHARGE, ringing=True):
    """Six crossings a cycle, n0 rising at whole periods; each kick steps later edges by ISF x charge."""
    reference = np.sort(np.concatenate([np.arange(0, 90) * PERIOD + offset * PERIOD / 6 for offset in range(6)]))
    times = first + np.arange(kicks) * cycles * PERIOD + (np.arange(kicks) + 0.5) / kicks * PERIOD
    phases = (np.arange(kicks) + 0.5) / kicks
    kicked = reference.copy()
    for time, phase in zip(times, phases):
        later = reference > time
        kicked[later] += known_isf(phase) * charge
        if ringing:
            # amplitude recovery disturbs the first edges after a kick
            age = reference[later] - time
            kicked[later] += 0.4 * known_isf(phase) * charge * np.exp(-age / (0.2 * PERIOD))
    return reference, kicked, times, phases


def test_isf_recovered_from_kicked_edges():
    reference, kicked, times, phases = synthetic_runs()

    found_phases, isf, spread = jitter.isf_from_edges(reference, kicked, times, phases, CHARGE, PERIOD)

    assert np.allclose(found_phases, np.sort(phases))
    assert np.allclose(isf, known_isf(found_phases), rtol=1e-3, atol=1.0)
    assert spread < 0.01 * CHARGE * 800
    assert np.mean(isf) == pytest.approx(300.0, rel=0.01)


def test_isf_scales_with_the_kick_charge_and_sign():
    reference, kicked, times, phases = synthetic_runs(charge=-CHARGE)

    _, isf, _ = jitter.isf_from_edges(reference, kicked, times, phases, -CHARGE, PERIOD)
    _, doubled, _ = jitter.isf_from_edges(reference, kicked, times, phases, -2 * CHARGE, PERIOD)

    assert np.allclose(isf, known_isf(np.sort(phases)), rtol=1e-3, atol=1.0)
    assert np.allclose(doubled, isf / 2)


def test_isf_without_settling_is_caught_by_its_spread():
    reference, kicked, times, phases = synthetic_runs()

    _, _, spread = jitter.isf_from_edges(reference, kicked, times, phases, CHARGE, PERIOD, settle=0.0)

    assert spread > 0.1 * CHARGE * 800


@pytest.mark.parametrize("change", ["count", "large", "phase", "charge", "nan"])
def test_isf_rejects_garbled_runs(change):
    reference, kicked, times, phases = synthetic_runs()
    charge = CHARGE
    if change == "count":
        kicked = kicked[:-1]
    elif change == "large":
        kicked = kicked + np.where(reference > times[3], 0.3 * PERIOD, 0.0)
    elif change == "phase":
        phases = phases * 2
    elif change == "charge":
        charge = 0.0
    elif change == "nan":
        kicked[40] = float("nan")
    with pytest.raises((JitterError, ValueError)):
        jitter.isf_from_edges(reference, kicked, times, phases, charge, PERIOD)


def test_edges_near_the_end_pair_by_count():
    reference, kicked, times, phases = synthetic_runs()
    stop = reference[-1] + 0.1 * PERIOD
    late = kicked[kicked < stop]

    paired_reference, paired_kicked = jitter.pair_edges(reference, late, stop, PERIOD)

    assert paired_reference.size == paired_kicked.size
    assert paired_reference[-1] < stop - PERIOD / 2
    assert np.max(np.abs(paired_kicked - paired_reference)) < PERIOD / 4
    with pytest.raises(JitterError):
        jitter.pair_edges(reference, late[:100], stop, PERIOD)


def test_isf_interpolates_periodically():
    phases = np.array([0.1, 0.4, 0.9])
    isf = np.array([1.0, 4.0, 9.0])

    assert jitter.isf_at(phases, isf, np.array([0.25]))[0] == pytest.approx(2.5)
    assert jitter.isf_at(phases, isf, np.array([0.0, 1.0]))[0] == pytest.approx(5.0)
    assert jitter.isf_at(phases, isf, np.array([-0.5]))[0] == jitter.isf_at(phases, isf, np.array([0.5]))[0]


def test_ring_noise_through_a_constant_isf_is_its_square():
    frequency = np.array([1e4, 1e6, 1e9])
    gamma = {"device": np.full(24, 500.0)}
    amplitude = {"device": np.tile([4e-12, 2e-12, 1e-12], (24, 1))}

    noise = jitter.ring_frequency_noise(frequency, gamma, amplitude, white_index=2)

    assert np.allclose(noise, (500.0 * np.array([4e-12, 2e-12, 1e-12])) ** 2)


def test_ring_noise_through_a_zero_mean_isf_keeps_only_white():
    frequency = np.array([1e4, 1e6, 1e9])
    phase = np.arange(24) / 24
    gamma = {"device": 800.0 * np.cos(2 * np.pi * phase)}
    amplitude = {"device": np.tile([40e-12, 2e-12, 1e-12], (24, 1))}

    noise = jitter.ring_frequency_noise(frequency, gamma, amplitude, white_index=2)

    assert np.allclose(noise, 0.5 * 800.0 ** 2 * 1e-24, rtol=1e-9)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("change", ["missing", "text", "nan", "negative", "bool", "not a dict"])
def test_parameters_missing_or_garbled_raise(change):
    params = dict(PROVISIONAL)
    if change == "missing":
        del params["rp_ohm"]
    elif change == "text":
        params["kv_per_v"] = "0.5"
    elif change == "nan":
        params["cr_f"] = float("nan")
    elif change == "negative":
        params["icp_dn_a"] = -100e-6
    elif change == "bool":
        params["step_lsb"] = True
    elif change == "not a dict":
        params = list(params.items())
    with pytest.raises(JitterError):
        jitter.check_parameters(params)


def test_lock_state_from_the_ring_law():
    law = {"ring_f0_hz": 0.8e9, "ring_range_ratio": 1.35, "ring_band_c": 0.05, "ring_dac_span": 0.14}
    state = jitter.lock_state(law)
    ring_range, band, code, pump_range = state

    frequency = 0.8e9 * 1.35 ** (ring_range - 1) * (1 + 0.14 * code / 255) / (1 + 0.05 * band)
    assert frequency == pytest.approx(1e9, rel=0.0006)
    assert abs(code - 128) < 128
    # band 8 at mid code runs at 0.61 GHz at range 1: 39 or 40 counts at N = 20 take range 3,
    # and so do 780 to 800 for the pump
    assert (ring_range, pump_range) == (3, 3)
    assert jitter.lock_state(dict(PROVISIONAL)) == (2, 8, 104, 2)

    sloped = dict(law, ring_f0_hz=1.1e9, ring_dac_band_slope=0.05, ring_delay_s=0.3e-9)
    ring_range, band, code, _ = jitter.lock_state(sloped)
    base = 1.1e9 * 1.35 ** (ring_range - 1) * (1 + 0.14 * (1 + 0.05 * band) * code / 255) / (1 + 0.05 * band)
    assert base / (1 + 0.3e-9 * base) == pytest.approx(1e9, rel=0.0006)


def test_lock_state_from_the_law_needs_a_whole_ratio():
    law = {"ring_f0_hz": 0.8e9, "ring_range_ratio": 1.35, "ring_band_c": 0.05, "ring_dac_span": 0.14}
    with pytest.raises(JitterError):
        jitter.lock_state(law, target_hz=1.01e9)


def test_lock_state_takes_the_fit_point_only_at_one_gigahertz():
    fitted = {"ring_range_selected": 2, "lock_band": 7, "lock_code": 90, "pump_range_selected": 3, "f_out_hz": 1.0e9}

    assert jitter.lock_state(fitted) == (2, 7, 90, 3)
    with pytest.raises(JitterError):
        jitter.lock_state(dict(fitted, f_out_hz=1.2e9))


@pytest.mark.parametrize("change", [{"code": 256}, {"band": -1}, {"range": 1.5}, {"code": None}, {"pump_range": 4}])
def test_lock_state_garbled_raises(change):
    with pytest.raises(JitterError):
        jitter.lock_state(dict(PROVISIONAL, **change))


def test_lock_state_missing_raises():
    params = {key: value for key, value in PROVISIONAL.items() if key not in ("range", "band", "code", "pump_range")}
    with pytest.raises(JitterError):
        jitter.lock_state(params)


def test_spectra_read_with_device_totals():
    frequency, spectra = jitter.read_spectra(CASES / "jitter_spectrum.txt")
    totals = jitter.device_totals(spectra)

    assert list(frequency) == [1e3, 1e4, 1e5]
    assert set(totals) == {"onoise.m.xring.xmsum.msky130_fd_pr__nfet_01v8_lvt", "onoise_r.xbias.xrf.x0.rbody"}
    assert jitter.device_path("onoise.m.xring.xmsum.msky130_fd_pr__nfet_01v8_lvt") == ("xring", "xmsum")
    assert jitter.device_path("onoise_r.xbias.xrf.x0.rbody") == ("xbias", "xrf")


@pytest.mark.parametrize("change", ["missing", "short row", "text", "nan", "empty", "order"])
def test_spectra_garbled_raise(tmp_path, change):
    lines = (CASES / "jitter_spectrum.txt").read_text().splitlines()
    path = tmp_path / "spectrum.txt"
    if change == "short row":
        lines[2] = " ".join(lines[2].split()[:-1])
    elif change == "text":
        lines[2] = lines[2].replace("1.500000e-07", "1.5e-07x", 1)
    elif change == "nan":
        lines[2] = lines[2].replace("1.500000e-07", "nan", 1)
    elif change == "empty":
        lines = []
    elif change == "order":
        lines[1], lines[2] = lines[2], lines[1]
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(JitterError):
        jitter.read_spectra(path)


def test_stage_devices_by_node():
    groups = jitter._stage_devices(CASES / "jitter_ring_stub.spice")

    assert groups[0] == ["onoise.m.xring.xminvp0.msky130_fd_pr__pfet_01v8",
                         "onoise.m.xring.xmstn0.msky130_fd_pr__nfet_01v8_lvt",
                         "onoise.m.xring.xmband0.msky130_fd_pr__nfet_01v8"]
    assert groups[1][1] == "onoise.m.xring.xmstn1.msky130_fd_pr__nfet_01v8_lvt"
    assert all("xmsum" not in name for group in groups for name in group)

    # an extracted switch is found through its MIM on n2, in either diffusion order;
    # a switch on a plate with no MIM belongs to no stage
    assert groups[2][-1] == "onoise.m.xring.x2.msky130_fd_pr__nfet_01v8"
    assert all("xring.x3." not in name for group in groups for name in group)
    assert all("xring.x2." not in name for group in groups[:2] for name in group)


def test_netlist_without_the_ring_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias vdd vss\n.ends bias\n")
    with pytest.raises(JitterError):
        jitter._stage_devices(path)
    with pytest.raises(JitterError):
        jitter._stage_devices(tmp_path / "absent.spice")


def test_estimate_missing_files_raise(tmp_path):
    with pytest.raises(JitterError):
        jitter.estimate(tmp_path, tmp_path / "header.spice", CASES / "jitter_ring_stub.spice", 1.8, PROVISIONAL)


def test_estimate_raises_on_a_failed_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n")
    with pytest.raises(JitterError):
        jitter.estimate(tmp_path / "run", header, CASES / "jitter_ring_stub.spice", 1.8, PROVISIONAL)


# -----------------------------------------------------------------------------
# Dividers, retime and PFD edges
# -----------------------------------------------------------------------------

EDGE_FREQUENCY = np.array([1e3, 1e6, 1e9, 1e10])


def test_white_node_noise_through_its_slope_gives_a_known_time():
    # 1 pA/rtHz on 10 fF at 20 V/ns: T = 0.9 V / slew = 45 ps, sigma_v = sqrt(S T / 2) / C = 0.474 mV
    noise = np.full(4, 1e-12)
    sigma_v = math.sqrt(1e-24 * 45e-12 / 2) / 10e-15

    sigma, delay_density = jitter.edge_timing(EDGE_FREQUENCY, noise, 10e-15, 20e9, 1.8)

    assert sigma_v == pytest.approx(0.4743e-3, rel=1e-3)
    assert sigma == pytest.approx(sigma_v / 20e9, rel=1e-9)
    assert sigma == pytest.approx(23.72e-15, rel=1e-3)
    assert np.all(delay_density == 0)


def test_edge_timing_scales_with_slew_and_capacitance_and_ignores_the_edge_sign():
    noise = np.full(4, 1e-12)
    base, _ = jitter.edge_timing(EDGE_FREQUENCY, noise, 10e-15, 20e9, 1.8)

    falling, _ = jitter.edge_timing(EDGE_FREQUENCY, noise, 10e-15, -20e9, 1.8)
    faster, _ = jitter.edge_timing(EDGE_FREQUENCY, noise, 10e-15, 40e9, 1.8)
    larger, _ = jitter.edge_timing(EDGE_FREQUENCY, noise, 20e-15, 20e9, 1.8)
    louder, _ = jitter.edge_timing(EDGE_FREQUENCY, 2 * noise, 10e-15, 20e9, 1.8)

    assert falling == pytest.approx(base, rel=1e-12)
    assert faster == pytest.approx(base / 2 ** 1.5, rel=1e-9)
    assert larger == pytest.approx(base / 2, rel=1e-9)
    assert louder == pytest.approx(2 * base, rel=1e-9)


def test_flicker_excess_modulates_the_delay():
    noise = np.array([10e-12, 2e-12, 1e-12, 1e-12])
    window, current = 0.9 / 20e9, 10e-15 * 20e9

    _, delay_density = jitter.edge_timing(EDGE_FREQUENCY, noise, 10e-15, 20e9, 1.8)

    assert delay_density[0] == pytest.approx((window / current) ** 2 * (100e-24 - 1e-24), rel=1e-9)
    assert delay_density[1] == pytest.approx((window / current) ** 2 * 3e-24, rel=1e-9)
    assert delay_density[3] == 0


@pytest.mark.parametrize("change", ["nan", "negative", "short", "capacitance", "slew", "vdd"])
def test_edge_timing_rejects_garbled_inputs(change):
    frequency, noise, capacitance, slew, vdd = EDGE_FREQUENCY, np.full(4, 1e-12), 10e-15, 20e9, 1.8
    if change == "nan":
        noise[1] = float("nan")
    elif change == "negative":
        noise[1] = -1e-12
    elif change == "short":
        noise = noise[:-1]
    elif change == "capacitance":
        capacitance = -10e-15
    elif change == "slew":
        slew = 0.0
    elif change == "vdd":
        vdd = None
    with pytest.raises(JitterError):
        jitter.edge_timing(frequency, noise, capacitance, slew, vdd)


def test_edges_sampled_once_a_reference_period():
    frequency = np.array([1e4, 1e6])
    edges = [(100e-15, np.array([1e-32, 0.0])), (200e-15, np.zeros(2))]

    density = jitter.detector_time_noise(frequency, edges, 50e6)

    white = 2 * (100e-15 ** 2 + 200e-15 ** 2) / 50e6
    assert density == pytest.approx([white + 1e-32, white], rel=1e-9)
    with pytest.raises(JitterError):
        jitter.detector_time_noise(frequency, [], 50e6)


def test_edge_noise_reaches_the_output_through_the_closed_loop():
    params = jitter.check_parameters(PROVISIONAL)
    grid = np.logspace(2, math.log10(25e6), jitter.GRID_POINTS)
    detector = np.full(grid.size, 1e-32)

    result = jitter.combine(grid, {}, params, detector=detector)
    plain = jitter.combine(grid, {}, params)

    loop = jitter.open_loop(grid, **result["gains"])
    expected = 1e12 * jitter.rms_jitter(grid, detector * np.abs(loop / (1 + loop)) ** 2)
    assert result["sources_ps"]["dividers"] == pytest.approx(expected, rel=1e-9)
    assert "dividers" not in plain["sources_ps"]
    # in band the pass is unity: a white 1e-32 s^2/Hz over the loop's noise bandwidth
    assert expected == pytest.approx(1e12 * math.sqrt(1e-32 * result["noise_bandwidth_hz"]), rel=1e-6)
    assert result["total_ps"] == pytest.approx(math.sqrt(sum(value ** 2 for value in result["sources_ps"].values())))


def test_reference_floor_through_a_first_order_loop():
    corner = 2.5e6
    gains = {"kp": 2 * math.pi * corner, "ki": 0.0, "tau": 0.0, "delay_p": 0.0, "delay_i": 0.0}
    floor = 2 * 10 ** (-150 / 10) / (2 * math.pi * 50e6) ** 2
    expected = math.sqrt(floor * corner * (math.atan(25e6 / corner) - math.atan(10e3 / corner)))

    found = jitter.reference_jitter(-150.0, gains, 50e6)

    assert found == pytest.approx(expected, rel=1e-3)
    assert found == pytest.approx(0.2524e-12, rel=1e-3)
    assert jitter.reference_jitter(-147.0, gains, 50e6) == pytest.approx(found * 10 ** (3 / 20), rel=1e-6)
    # at the output, 20 log10(N) above the reference floor: the same jitter at 1.0 GHz
    assert jitter.time_noise_from_dbc(-150 + 20 * math.log10(20)) == pytest.approx(floor, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "bool", "not a floor", "gains", "f_ref"])
def test_reference_jitter_rejects_garbled_inputs(change):
    level, gains, f_ref = -150.0, {"kp": 1.6e7, "ki": 0.0, "tau": 0.0, "delay_p": 0.0, "delay_i": 0.0}, 50e6
    if change == "nan":
        level = float("nan")
    elif change == "bool":
        level = True
    elif change == "not a floor":
        level = -20.0
    elif change == "gains":
        del gains["tau"]
    elif change == "f_ref":
        f_ref = 0.0
    with pytest.raises(JitterError):
        jitter.reference_jitter(level, gains, f_ref)


def chain_links():
    return {"start": {"a"}, "a": {"b", "start"}, "b": {"up", "dn", "side", "a"}, "old": {"b"}, "up": {"dn"},
            "dn": {"up"}}


def chain_crossings():
    return {"start": [0.5e-9, 1.0e-9, 1.5e-9], "a": [1.05e-9], "b": [1.12e-9], "up": [1.2e-9],
            "dn": [1.21e-9], "side": [1.18e-9], "old": [0.2e-9, 1.9e-9]}


def test_edge_path_traced_from_start_to_ends():
    path = jitter.trace_path(chain_links(), chain_crossings(), "start", ("up", "dn"), after=0.0)

    assert path == [("start", 1.0e-9), ("a", 1.05e-9), ("b", 1.12e-9), ("up", 1.2e-9), ("dn", 1.21e-9)]


@pytest.mark.parametrize("change", ["broken", "silent end", "early end", "stale"])
def test_edge_path_breaks_raise(change):
    crossings = chain_crossings()
    after = 0.0
    if change == "broken":
        crossings["a"] = [0.3e-9]
    elif change == "silent end":
        del crossings["dn"]
    elif change == "early end":
        after = 1.3e-9
    elif change == "stale":
        crossings["b"] = [1.5e-9]
        crossings["a"] = [1.05e-9, 1.4e-9]
        crossings["start"] = [0.5e-9, 1.0e-9]
    with pytest.raises(JitterError):
        jitter.trace_path(chain_links(), crossings, "start", ("up", "dn"), after=after)


def test_netlist_flattened_with_ngspice_names():
    subcircuits = jitter.read_subcircuits([CASES / "jitter_edge_stub.spice"])
    devices = jitter.flatten(subcircuits, "stub_top", "xtop", ["vdd", "0", "in", "en", "out"])
    links = jitter.device_links(devices)
    names = {device.name for device in devices}

    assert ("xtop.xfirst.xp", "sky130_fd_pr__pfet_01v8", ["xtop.mid", "in", "vdd", "vdd"],
            ("w=1", "l=0.15")) in devices
    assert "xtop.xgate.x2" in names and "xtop.xlast.xn" in names
    assert ("xtop.xfirst.cw", "c", ["xtop.mid", "0"], ("1f",)) in devices
    assert {"xtop.mid", "vdd"} <= links["in"]
    assert "xtop.far" in links["xtop.gated"] and "xtop.gated" in links["xtop.far"]
    assert "out" in links["xtop.far"]
    gates = jitter.gate_nodes(devices)
    assert {"in", "xtop.mid", "en", "xtop.far"} <= gates
    assert "xtop.xgate.a_1#" not in gates and "xtop.gated" not in gates


def test_flatten_missing_or_mismatched_raises(tmp_path):
    subcircuits = jitter.read_subcircuits([CASES / "jitter_edge_stub.spice"])
    with pytest.raises(JitterError):
        jitter.flatten(subcircuits, "stub_top", "xtop", ["vdd", "0", "in"])
    with pytest.raises(JitterError):
        jitter.flatten(subcircuits, "absent", "xtop", [])
    with pytest.raises(JitterError):
        jitter.read_subcircuits([tmp_path / "absent.spice"])


def test_top_ports_read_and_unknown_port_refused(tmp_path):
    ports = jitter.top_ports()

    assert ports[:2] == ["vdd", "vss"] and {"ref", "fb", "fb_rst", "park"} <= set(ports)
    with pytest.raises(JitterError):
        jitter.top_ports(tmp_path / "absent.spice")
    with pytest.raises(JitterError):
        jitter.divider_deck(tmp_path / "h", tmp_path / "n", 1.8, (2, 8, 104, 2), 20, 10e-9, ports=["vdd", "vss", "mystery"])


# -----------------------------------------------------------------------------
# Path-only snapshot of the edge path
# -----------------------------------------------------------------------------

def stub_devices():
    subcircuits = jitter.read_subcircuits([CASES / "jitter_edge_stub.spice"])
    return jitter.flatten(subcircuits, "stub_top", "xtop", ["vdd", "0", "in", "en", "out"])


def stub_snapshot(devices, nodes):
    """Path devices, forced nodes and one event at mid-rail for each path node."""
    on_path = jitter.path_devices(devices, nodes)
    forced = sorted({node for device in on_path for node in device.nodes} - {"0", "vdd"})
    events = [(node, 1e-9 * (number + 1), {other: 0.9 for other in forced}) for number, node in enumerate(sorted(nodes))]
    return on_path, forced, events


def deck_elements(text):
    """Names of a snapshot deck's device lines (the deck's own probe resistor left out)."""
    return [line.split()[0] for line in text.splitlines() if re.match(r"[xrc]\d+_", line)]


def test_flatten_keeps_each_devices_parameters():
    devices = {device.name: device for device in stub_devices()}

    assert devices["xtop.xgate.x3"].params == ("w=420000u", "l=150000u")
    assert devices["xtop.xlast.xn"].params == ("w=0.5", "l=0.15")
    assert devices["xtop.rlink"] == ("xtop.rlink", "r", ["xtop.gated", "xtop.far"], ("100",))
    assert jitter.device_line(devices["xtop.xgate.x2"], 7) == (
        "x7_xtop_xgate_x2 xtop.gated xtop.mid xtop.xgate.a_1# 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    assert jitter.device_line(devices["xtop.rlink"], 3) == "r3_xtop_rlink xtop.gated xtop.far 100"


def test_path_deck_holds_exactly_the_devices_on_the_path(tmp_path):
    devices = stub_devices()
    on_path, forced, events = stub_snapshot(devices, {"xtop.mid", "xtop.far"})
    text = jitter.snapshot_deck(tmp_path / "header.spice", 1.8, on_path, events, forced, "stub")

    assert {device.name for device in on_path} == {
        "xtop.xfirst.xp", "xtop.xfirst.xn", "xtop.xfirst.cw", "xtop.xgate.x0", "xtop.xgate.x2",
        "xtop.rlink", "xtop.xlast.xp", "xtop.xlast.xn"}
    assert forced == ["in", "out", "xtop.far", "xtop.gated", "xtop.mid", "xtop.xgate.a_1#"]
    elements = deck_elements(text)
    assert len(elements) == len(on_path) and len(set(elements)) == len(elements)
    assert all(f"vforce{number} {node} 0 dc" in text for number, node in enumerate(forced))
    assert [line for line in text.splitlines() if line.startswith(".include")] == [f'.include "{tmp_path / "header.spice"}"']
    assert "pll_top" not in text and "wrdata jitter_edge_stub_1.txt" in text


def test_path_node_untouched_or_sourced_or_a_loose_terminal_raises(tmp_path):
    devices = stub_devices()
    with pytest.raises(JitterError, match="no device touches"):
        jitter.path_devices(devices, {"xtop.mid", "xtop.nowhere"})
    with pytest.raises(JitterError, match="source of the bench"):
        jitter.path_devices(devices, {"xtop.mid", "xtop.far"}, sourced={"0", "vdd", "xtop.far"})
    on_path, forced, events = stub_snapshot(devices, {"xtop.mid"})
    with pytest.raises(JitterError, match="not held"):
        jitter.snapshot_deck(tmp_path / "h", 1.8, on_path, events, [node for node in forced if node != "in"], "stub")


@pytest.mark.parametrize("params", [("w={wn}", "l=0.15"), ("w=wn", "l=0.15"), ("w=", "l=0.15"), ("w=1", "l='2*x'")])
def test_device_value_not_resolved_raises(tmp_path, params):
    device = jitter.Device("xtop.xa.xn", "sky130_fd_pr__nfet_01v8", ["xtop.y", "xtop.a", "0", "0"], params)
    with pytest.raises(JitterError, match="not a plain number"):
        jitter.device_line(device, 0)
    events = [("xtop.y", 1e-9, {"xtop.a": 0.0, "xtop.y": 0.9})]
    with pytest.raises(JitterError):
        jitter.snapshot_deck(tmp_path / "h", 1.8, [device], events, ["xtop.a", "xtop.y"], "stub")


@pytest.mark.parametrize("text", [
    ".subckt inv a y params: wn=1\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n.ends\n",
    ".subckt inv a y wn=1\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n.ends\n"])
def test_subcircuit_parameters_refused(tmp_path, text):
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(JitterError, match="declares parameters"):
        jitter.read_subcircuits([tmp_path / "cell.spice"])


@pytest.mark.parametrize("line", ["xi a y inv m=2", "m1 y a 0 0 nmos w=1 l=1", "v1 a 0 1"])
def test_flatten_refuses_what_it_cannot_place(tmp_path, line):
    (tmp_path / "cell.spice").write_text(".subckt inv a y\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
                                         f".subckt top a y\n{line}\n.ends\n")
    subcircuits = jitter.read_subcircuits([tmp_path / "cell.spice"])
    with pytest.raises(JitterError):
        jitter.flatten(subcircuits, "top", "xtop", ["a", "y"])


def test_deck_devices_bring_the_benchs_loads_and_name_its_sources():
    subcircuits = jitter.read_subcircuits([CASES / "jitter_edge_stub.spice"])
    lines = ["* bench", '.include "h"', "vsup vdd 0 1.8", "cload_out out 0 10f",
             "xtop vdd 0 in en out stub_top", "istart 0 xtop.mid pwl(0 0 1n 0)"]
    devices, sourced = jitter.deck_devices(subcircuits, lines)

    assert [device for device in devices if device.name.startswith("xtop.")] == stub_devices()
    assert ("cload_out", "c", ["out", "0"], ("10f",)) in devices
    assert sourced == {"vdd", "0", "xtop.mid"}


def test_path_deck_matches_the_whole_circuit_in_ngspice(tmp_path):
    # an RC net: the path node a, its neighbours b and c, and d, e beyond them with their own noise
    netlist = ["r1 a b 1k", "c1 a 0 2f", "r2 a c 2k", "c2 a b 1f", "r3 b d 5k", "c3 d 0 3f", "r4 c e 1k",
               "r5 e 0 10k", "r6 d vdd 3k", "c4 e c 4f", "r7 b 0 7k"]
    devices = [jitter.Device(words[0], words[0][0], words[1:3], (words[3],)) for words in map(str.split, netlist)]
    on_path, forced, events = stub_snapshot(devices, {"a"})
    events = [("a", 1e-9, {"a": 0.9, "b": 0.4, "c": 1.2})]
    (tmp_path / "header.spice").write_text("* no models\n")
    path_text = jitter.snapshot_deck(tmp_path / "header.spice", 1.8, on_path, events, forced, "path")
    rest = [jitter.device_line(device, 100 + number) for number, device in enumerate(devices) if device not in on_path]
    whole_text = jitter.snapshot_deck(tmp_path / "header.spice", 1.8, on_path, events, forced, "whole").replace(
        "vsup vdd 0 1.8\n", "vsup vdd 0 1.8\n" + "\n".join(rest) + "\n")

    assert len(deck_elements(path_text)) == 4 and len(deck_elements(whole_text)) == 11
    found = {}
    for name, text in (("path", path_text), ("whole", whole_text)):
        figures = jitter.ngspice.run(tmp_path, name, text, minutes=1)
        found[name] = figures["cap_0"], jitter.read_spectra(tmp_path / f"jitter_edge_{name}_0.txt")[1]["onoise_spectrum"]
    assert found["path"][0] == pytest.approx(3e-15, rel=1e-6)
    assert found["whole"][0] == pytest.approx(found["path"][0], rel=1e-9)
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * (1 / 1e3 + 1 / 2e3))
    assert found["path"][1][0] == pytest.approx(thermal, rel=1e-3)
    assert np.allclose(found["whole"][1], found["path"][1], rtol=1e-9, atol=0)
