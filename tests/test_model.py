# =============================================================================
# test_model.py        known-answer tests of the loop model's pieces
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402

# a law and loop near the typical corner's design values
PARAMS = {
    "f_ref_hz": 50e6, "n": 20, "icp_up_a": 100e-6, "icp_dn_a": 100e-6, "rp_ohm": 6e3, "cr_f": 2.5e-12,
    "kv_per_v": 0.5, "step_lsb": 0.125, "detector_offset_s": 20e-12, "reset_delay_s": 250e-12,
    "divider_latency_s": 0.8e-9, "realign_error_s": 0.6e-9, "bias_start_s": 1.2e-6, "ring_f0_hz": 0.95e9,
    "ring_range_ratio": 1.35, "ring_band_c": 0.05, "ring_dac_span": 0.2, "ring_dac_band_slope": 0.0,
    "ring_delay_s": 0.0,
}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    loop.build_ring(path)
    return path


@pytest.fixture(scope="module")
def core_folder(folder):
    loop.build_logic(folder, "core_driver")
    return folder


def copies(pairs):
    """d_buffer copies of constant levels onto named digital nodes."""
    lines = [f"acopy_{name} {'high_d' if level else 'low_d'} {name} copy" for name, level in pairs]
    return lines + [loop.digital_model("copy", "d_buffer", rise_delay=1e-12, fall_delay=1e-12, input_load=1e-15)]


def bus(prefix, value, width):
    return [(f"{prefix}{bit}_d", (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


# -----------------------------------------------------------------------------
# Ring law
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ring_range, band, code, offset, slope, delay, swallow",
                         [(2, 5, 200, 0.10, 0.0, 0.0, 0), (0, 12, 17, -0.05, 0.0, 0.0, 1),
                          (3, 9, 90, 0.03, 0.04, 60e-12, 0)])
def test_ring_runs_at_the_law(folder, ring_range, band, code, offset, slope, delay, swallow):
    values = loop.checked(dict(PARAMS, ring_dac_band_slope=slope, ring_delay_s=delay))
    lines = ["* ring alone", *loop.constant_lines(),
             *copies(bus("code", code, 8) + bus("band", band, 4) + bus("range", ring_range, 2)
                     + [("park_d", 0), ("fb_rst_d", 0), ("mod_d", swallow)]),
             *loop.ring_lines(values, 0.0, 0.0, None),
             "vvref vref 0 0.9", f"vcontrol vctrl vref {offset}"]
    data = loop.simulate(folder, f"ring_{code}", lines, 300e-9, ["pre", "mon"])
    expected = loop.ring_frequency(values, ring_range, band, code, offset)

    # the prescaler's output at a quarter, or a fifth with mod high; the monitor's at 1/32
    rises = loop.clock_edges(data, "pre")
    measured = (loop.PRESCALE + swallow) / np.mean(np.diff(rises[rises > 20e-9]))
    assert abs(measured / expected - 1) < 1e-3
    rises = loop.clock_edges(data, "mon")
    measured = loop.MONITOR * (rises.size - 1) / (rises[-1] - rises[0])
    assert abs(measured / expected - 1) < 1e-3


def test_law_moves_each_way():
    values = loop.checked(PARAMS)
    middle = loop.ring_frequency(values, 1, 8, 128)
    assert loop.ring_frequency(values, 2, 8, 128) == pytest.approx(1.35 * middle)
    assert loop.ring_frequency(values, 1, 9, 128) < middle < loop.ring_frequency(values, 1, 8, 129)
    assert loop.ring_frequency(values, 1, 8, 128, 0.1) == pytest.approx(1.05 * middle)
    delayed = loop.checked(dict(PARAMS, ring_delay_s=100e-12, ring_dac_band_slope=0.1))
    span = 0.2 * (1 + 0.1 * 8)
    base = 0.95e9 * (1 + span * 128 / 255) / 1.4
    assert loop.ring_frequency(delayed, 1, 8, 128) == pytest.approx(base / (1 + 100e-12 * base))


# -----------------------------------------------------------------------------
# Divider and realignment
# -----------------------------------------------------------------------------
def test_program_and_swallow_counts():
    assert loop.program_swallow(17) == (4, 1) and loop.cycle_lengths(17) == [5, 4, 4, 4]
    assert loop.program_swallow(23) == (5, 3) and loop.cycle_lengths(23) == [5, 5, 5, 4, 4]
    assert loop.program_swallow(24) == (6, 0) and sum(loop.cycle_lengths(24)) == 24
    for n in (15, 25, 20.0, "20"):
        with pytest.raises(loop.ModelError):
            loop.program_swallow(n)


def parked_run(folder, n, realign_error, probes=()):
    values = loop.checked(dict(PARAMS, n=n, realign_error_s=realign_error))
    preset = loop.preset_for(values, n)
    frequency = loop.ring_frequency(values, preset[2], preset[1], preset[0])
    rises = loop.reference_edges(0.6e-6)
    data = loop.run_model(folder, f"parked_{n}", values, n, "core_driver",
                          loop.core_settings(preset, n, 7, parked=True), rises, 0.6e-6, extra_probes=probes)
    return data, frequency


# The FB period is N ring periods within 0.02 ps (1e-6 of 20 ns): a swapped P and S, a
# wrong modulus or a mod switch without its compensation (0.3 ps a period) fails. The
# last two put the held prescaler phase on its rising and its falling edge; 17 and 23
# restart the swallow count with the first cycle of 5 held.
@pytest.mark.parametrize("n, realign_error", [(16, 0.6e-9), (17, 0.6e-9), (23, 0.6e-9), (24, 1.1015e-9),
                                              (20, -0.8985e-9)])
def test_divider_divides_by_n_and_realigns(core_folder, n, realign_error):
    data, frequency = parked_run(core_folder, n, realign_error)
    feedback = loop.clock_edges(data, "fb")
    assert np.allclose(np.diff(feedback), n / frequency, rtol=1e-6, atol=0)

    # the first edge after release comes realign_error_s late, less the preset's frequency error
    reference = loop.clock_edges(data, "ref")
    first = reference[loop.RELEASE + 1]
    expected = realign_error + n / frequency - loop.PERIOD
    assert feedback[0] - first == pytest.approx(expected, abs=2e-12)


def test_modulus_switch_lands_as_stated(core_folder):
    """At N = 23 the prescaler's cycles are 5 5 5 4 4 ring cycles, the first short and the
    fourth long by a quarter of the switch delay, each within 0.02 ps; the switch delay is
    SWITCH_UP and the ring's landing past the edge."""
    data, frequency = parked_run(core_folder, 23, 0.6e-9, probes=["pre"])
    ring = 1 / frequency
    feedback = loop.clock_edges(data, "fb")
    prescaler = loop.clock_edges(data, "pre")
    # the prescaler edge that starts a period leads fb by the divider latency
    start = prescaler[np.argmin(np.abs(prescaler - (feedback[2] - PARAMS["divider_latency_s"])))]
    cycles = np.diff(prescaler[(prescaler >= start - 1e-12)][:6])
    expected = np.array([5 * ring - (loop.SWITCH_UP + loop.LANDING) / 4, 5 * ring, 5 * ring,
                         4 * ring + (loop.SWITCH_DOWN + loop.LANDING) / 5, 4 * ring])
    assert loop.SWITCH_DOWN / 5 == pytest.approx(loop.SWITCH_UP / 4, rel=1e-9, abs=0)
    assert np.max(np.abs(cycles - expected)) < 0.02e-12


@pytest.mark.parametrize("n", [20, 23])
def test_realignment_reaches_both_ways(n):
    late = loop.realignment(loop.checked(dict(PARAMS, realign_error_s=3e-9)), n)
    early = loop.realignment(loop.checked(dict(PARAMS, realign_error_s=-2.5e-9)), n)
    path = loop.COSIM_DELAY + loop.GATE + loop.HOLD_EDGE / 2 + PARAMS["divider_latency_s"]
    margin = loop.HOLD_MARGIN
    ring = 1 / (n * loop.F_REF)
    first = loop.cycle_lengths(n)[0]
    assert late[:2] == (0, margin) and late[2] == pytest.approx(3e-9 - path + first * margin * ring, abs=1e-15)
    assert early[2] == 0.0 and first * (early[0] + early[1]) * ring == pytest.approx(path + 2.5e-9, abs=1e-15)
    starts = np.concatenate([[0], np.cumsum(loop.cycle_lengths(n))])
    held = []
    for error in np.linspace(-6e-9, 3e-9, 91):
        hot, phase, release = loop.realignment(loop.checked(dict(PARAMS, realign_error_s=error)), n)
        assert margin <= phase <= 1 - margin and abs(phase - 0.5) >= margin
        length = loop.cycle_lengths(n)[hot]
        assert (starts[hot] + phase * length) * ring - release == pytest.approx(path - error, abs=1e-15)
        held.append(hot)
    assert max(held) >= 1


# -----------------------------------------------------------------------------
# Pump
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("pulse, sign", [(2e-9, 1), (0.5e-9, -1)])
def test_pump_step_gives_its_charge(folder, pulse, sign):
    values = loop.checked(dict(PARAMS, rp_ohm=1e12, icp_up_a=100e-6, icp_dn_a=80e-6))
    up, down = ("up_d", "dn_d") if sign > 0 else ("dn_d", "up_d")
    (folder / "pump.txt").write_text(f"0 0s\n10e-9 1s\n{10e-9 + pulse:.6e} 0s\n")
    lines = ["* pump step", *loop.constant_lines(),
             f"apulse [{up}] pulse", '.model pulse d_source(input_file="pump.txt")',
             *copies([(down, 0), ("park_d", 0)]),
             "apark [park_d] [park_a] park_level",
             loop.digital_model("park_level", "dac_bridge", out_low=0.0, out_high=1.0, out_undef=0.0,
                                input_load=1e-15, t_rise=1e-12, t_fall=1e-12),
             *loop.pump_lines(values)]
    data = loop.simulate(folder, "pump", lines, 30e-9, [up[:-2]])
    step = np.interp(25e-9, data["time"], data["v(vctrl)"]) - loop.VREF
    current = values["icp_up_a"] if sign > 0 else -values["icp_dn_a"]
    assert step * values["cr_f"] == pytest.approx(current * pulse, rel=0.01)


# -----------------------------------------------------------------------------
# Loop sign
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("step", [1e-9, -0.6e-9])
def test_proportional_path_corrects_a_phase_step(core_folder, step):
    errors = loop.step_response(core_folder, PARAMS, 20, step)
    # a late reference leaves FB early by the step, and the loop pulls it back
    assert errors[0] == pytest.approx(-step, abs=60e-12)
    assert abs(errors[1]) < 0.85 * abs(errors[0])
    assert np.sign(errors[1]) == np.sign(errors[0])
    assert np.max(np.abs(errors[-16:])) < 100e-12


def test_bandwidth_of_the_design_values():
    crossing, margin = loop.bandwidth(loop.checked(PARAMS))
    # Icp Rp kv fref / 2 pi = 2.39 MHz, lowered a little by the ripple pole at 10.6 MHz
    assert 2.2e6 < crossing < 2.39e6
    assert 60 < margin < 80


# -----------------------------------------------------------------------------
# Lock detection
# -----------------------------------------------------------------------------
def test_lock_time_ends_at_the_sixteenth_cycle():
    reference = loop.FIRST_EDGE + loop.PERIOD * np.arange(60)
    error = 1e-9 * 0.7 ** np.arange(60)
    feedback = reference + error
    first_inside = int(np.argmax(error <= 100e-12))
    assert loop.lock_time(reference, feedback, 0) == pytest.approx(reference[first_inside + 15])

    # a late run of errors outside the window pushes lock past it
    error[15] = -150e-12
    assert loop.lock_time(reference, reference + error, 0) == pytest.approx(reference[31])


def test_lock_time_without_lock_is_none():
    reference = loop.FIRST_EDGE + loop.PERIOD * np.arange(40)
    assert loop.lock_time(reference, reference + 0.3e-9, 0) is None
    assert loop.lock_time(reference, reference[::2] + 1e-12, 0) is None

    # 20 cycles in the window that the loop then leaves are no lock
    error = np.where(np.arange(40) < 25, 20e-12, 0.4e-9)
    error[:5] = 1e-9
    assert loop.lock_time(reference, reference + error, 0) is None


def test_worst_n_takes_the_largest_in_either_order():
    wanted = tuple(range(16, 25))
    rising = {n: 10 + 0.1 * (n - 16) for n in wanted}
    falling = {n: 10 - 0.1 * (n - 16) for n in wanted}
    assert loop.worst(rising, wanted) == (24, rising[24])
    assert loop.worst(falling, wanted) == (16, falling[16])
    assert loop.worst({**rising, 19: 12.5}, wanted) == (19, 12.5)


def test_worst_n_needs_every_n():
    wanted = tuple(range(16, 25))
    figures = {n: 1.0 for n in wanted}
    assert loop.worst({n: 1.0 for n in (16, 20, 24)}, wanted) is None
    assert loop.worst({**figures, 21: None}, wanted) is None


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------
def test_missing_or_garbled_parameters_raise():
    with pytest.raises(loop.ModelError):
        loop.checked({key: value for key, value in PARAMS.items() if key != "kv_per_v"})
    with pytest.raises(loop.ModelError):
        loop.checked(dict(PARAMS, cr_f="2.5 pF"))
    with pytest.raises(loop.ModelError):
        loop.checked(dict(PARAMS, rp_ohm=-6e3))
    with pytest.raises(loop.ModelError):
        loop.checked(dict(PARAMS, ring_f0_hz=float("nan")))
    with pytest.raises(loop.ModelError):
        loop.loop_deck(loop.checked(PARAMS), 25, "core_driver", [])


def test_garbled_vcd_raises(tmp_path):
    good = "$timescale 1 fs $end\n$var wire 1 ! fb_d $end\n$enddefinitions $end\n#0\n0!\n#5\n1!\n"
    (tmp_path / "good.vcd").write_text(good)
    time, level = loop.read_vcd(tmp_path / "good.vcd", ["fb"], 1e-12)["fb"]
    assert loop.measure.edges(time, level, 0.5)[0] == pytest.approx(5e-15)
    with pytest.raises(loop.ModelError):
        loop.read_vcd(tmp_path / "good.vcd", ["ref"], 1e-12)
    (tmp_path / "bad.vcd").write_text(good + "x!\n")
    with pytest.raises(loop.ModelError):
        loop.read_vcd(tmp_path / "bad.vcd", ["fb"], 1e-12)
    with pytest.raises(loop.ModelError):
        loop.read_vcd(tmp_path / "absent.vcd", ["fb"], 1e-12)


def test_failed_simulation_raises(tmp_path):
    # no ring.osdi in this folder, so the ring's model never loads
    lines = ["* ring without its model", *loop.constant_lines(),
             *loop.ring_lines(loop.checked(PARAMS), 0.0, 0.0, None), "vvref vref 0 0.9", "vcontrol vctrl 0 0.9",
             "amod_level low_d mod_d low_copy", loop.digital_model("low_copy", "d_buffer", rise_delay=1e-12,
                                                                   fall_delay=1e-12, input_load=1e-15)]
    with pytest.raises(loop.ModelError):
        loop.simulate(tmp_path, "broken", lines, 10e-9, ["pre"])


def test_unreachable_target_raises():
    with pytest.raises(loop.ModelError):
        loop.preset_for(loop.checked(dict(PARAMS, ring_f0_hz=0.2e9)), 20)
