# =============================================================================
# test_supply.py       known answers of the supply bench's measurements
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for place in (ROOT / "benches", ROOT):
    sys.path.insert(0, str(place))

import supply as bench  # noqa: E402
from model import loop  # noqa: E402
from pll.measure import MeasureError  # noqa: E402

PERIOD = 1e-9
STEP_AT = 60e-9
EDGE = 10e-9


# -----------------------------------------------------------------------------
# Step shapes and the fast and slow fit
# -----------------------------------------------------------------------------
def test_lagged_ramp_matches_the_lag_integrated():
    times = np.linspace(0, 400e-9, 40001)
    tau = 50e-9
    drive = bench.ramp(times, STEP_AT, EDGE)
    lagged = np.zeros_like(times)
    for index in range(1, times.size):
        rate = (drive[index - 1] - lagged[index - 1]) / tau
        lagged[index] = lagged[index - 1] + rate * (times[index] - times[index - 1])
    assert np.max(np.abs(bench.lagged_ramp(times, STEP_AT, EDGE, tau) - lagged)) < 2e-3
    assert bench.lagged_ramp(np.array([STEP_AT - 1e-9]), STEP_AT, EDGE, tau)[0] == 0


def ring_cycles(fast, static, tau, stop=460e-9, seed=1, noise=1e-4):
    """Cycle midpoints and fractional shifts of a ring with a known fast part and slow lag."""
    times = np.arange(20e-9, stop, PERIOD)
    shifts = fast * bench.ramp(times, STEP_AT, EDGE) + (static - fast) * bench.lagged_ramp(times, STEP_AT, EDGE, tau)
    return times, shifts + np.random.default_rng(seed).normal(0, noise, times.size)


@pytest.mark.parametrize("fast, static, tau", [(0.008, 0.012, 80e-9), (-0.006, -0.010, 150e-9),
                                               (0.004, 0.003, 60e-9)])
def test_step_response_finds_the_fast_part_and_the_lag(fast, static, tau):
    times, shifts = ring_cycles(fast, static, tau)
    found_fast, found_tau, rms = bench.step_response(times, shifts, STEP_AT, EDGE, static)
    assert found_fast == pytest.approx(fast, rel=0.03)
    assert found_tau == pytest.approx(tau, rel=0.1)
    assert rms < 2e-4


def test_step_response_leaves_a_lag_it_cannot_see_unresolved():
    # a slow part of 0.3% through 3 us shows only 0.04% in the record, under the noise
    times, shifts = ring_cycles(0.0085, 0.0115, 3e-6, noise=3e-4)
    found_fast, found_tau, _ = bench.step_response(times, shifts, STEP_AT, EDGE, 0.0115)
    assert found_tau is None
    assert found_fast == pytest.approx(0.0085, rel=0.05)


@pytest.mark.parametrize("times, shifts", [(np.arange(10) * 1e-9, np.zeros(10)),
                                           (np.arange(20e-9, 400e-9, 1e-9), np.full(380, np.nan)),
                                           (np.arange(5) * 1e-7, np.zeros(5))])
def test_step_response_refuses_a_record_that_cannot_show_the_step(times, shifts):
    with pytest.raises(bench.SupplyError):
        bench.step_response(times, shifts, STEP_AT, EDGE, 0.01)


# -----------------------------------------------------------------------------
# The transient's waveform as the model's supply response
# -----------------------------------------------------------------------------
def transient(fast, dip, static, tau, stop=470e-9):
    """Cycle midpoints every ns and a shift of a fast part, a dip after the edge and a slow lag, no noise."""
    times = np.arange(20e-9, stop, PERIOD) + PERIOD / 2
    return times, waveform(times, fast, dip, static, tau)


def waveform(times, fast, dip, static, tau):
    since = times - STEP_AT - EDGE
    sag = dip * np.where(since > 0, np.sin(np.pi * np.clip(since, 0, 50e-9) / 50e-9), 0.0)
    return fast * bench.ramp(times, STEP_AT, EDGE) + (static - fast) * bench.lagged_ramp(times, STEP_AT, EDGE, tau) + sag


@pytest.mark.parametrize("fast, dip, static, tau", [(0.0085, -0.0025, 0.0110, 300e-9),
                                                    (-0.0080, 0.0030, -0.0105, 150e-9)])
def test_response_table_follows_the_transient_then_joins_the_static_value(fast, dip, static, tau):
    times, shifts = transient(fast, dip, static, tau)
    offsets, values = bench.response_table(times, shifts, STEP_AT, EDGE, static, tau)
    assert offsets[0] == 0 and values[0] == 0 and np.all(np.diff(offsets) > 0)
    # a point every 5 ns at its bin's middle over the record, to 405 ns
    recorded = offsets <= 410e-9
    assert np.count_nonzero(recorded) == 82
    assert offsets[1] == pytest.approx(2.5e-9) and offsets[81] == pytest.approx(402.5e-9)
    # the bin means against the waveform at the bins' middles: the edge and the dip are in it
    expected = waveform(STEP_AT + offsets[1:82], fast, dip, static, tau)
    assert np.max(np.abs(values[1:82] - expected)) < 1e-4
    # the dip, 25 ns into it, of its own sign and size
    dipped = values[1:82] - waveform(STEP_AT + offsets[1:82], fast, 0.0, static, tau)
    deepest = int(np.argmax(np.abs(dipped)))
    assert dipped[deepest] == pytest.approx(dip, rel=0.02)
    assert offsets[1 + deepest] in (pytest.approx(32.5e-9), pytest.approx(37.5e-9))
    # then static + (last - static) exp(-t / tau), and the static value held
    last = values[81]
    join = np.interp(offsets[81] + tau, offsets, values)
    assert join == pytest.approx(static + (last - static) * np.exp(-1), abs=2e-6)
    assert values[-1] == static
    assert offsets[-1] == pytest.approx(offsets[81] + 9 * tau)


def test_response_table_without_a_slow_time_constant_joins_within_the_edge():
    times, shifts = transient(0.0085, 0.0, 0.0086, 3e-6)
    offsets, values = bench.response_table(times, shifts, STEP_AT, EDGE, 0.0086, None)
    assert offsets[-1] - offsets[81] == pytest.approx(9 * EDGE)
    assert values[-1] == 0.0086


def garble(kind):
    times, shifts = transient(0.0085, -0.0025, 0.0110, 300e-9)
    if kind == "nan":
        shifts[200] = np.nan
    elif kind == "gap":
        keep = (times < 150e-9) | (times > 160e-9)
        times, shifts = times[keep], shifts[keep]
    elif kind == "short":
        times, shifts = times[times < STEP_AT + 15e-9], shifts[times < STEP_AT + 15e-9]
    elif kind == "apart":
        shifts[times < STEP_AT] += 1e-3
    elif kind == "unordered":
        times[[100, 101]] = times[[101, 100]]
    elif kind == "unequal":
        shifts = shifts[:-1]
    return times, shifts


@pytest.mark.parametrize("kind", ["nan", "gap", "short", "apart", "unordered", "unequal"])
def test_a_garbled_transient_fails(kind):
    with pytest.raises(bench.SupplyError):
        bench.response_table(*garble(kind), STEP_AT, EDGE, 0.011, 300e-9)


def test_a_transient_with_a_time_constant_that_is_no_time_fails():
    with pytest.raises(bench.SupplyError):
        bench.response_table(*garble("none"), STEP_AT, EDGE, 0.011, -1e-9)
    with pytest.raises(bench.SupplyError):
        bench.response_table(*garble("none"), STEP_AT, EDGE, float("nan"), 300e-9)


FAST_TABLE = (np.array([0.0, EDGE]), np.array([0.0, 0.5]))


def test_pulse_shift_of_a_fast_response():
    # 0.5 per volt within the edge, for +20 mV from 1 us to 3 us
    at, shift = bench.pulse_shift(FAST_TABLE, 0.02, 1e-6, 3e-6, 5e-6)
    assert at[0] == 0 and at[-1] == 5e-6
    value = lambda when: np.interp(when, at, shift)  # noqa: E731
    assert value(0.9e-6) == 0
    assert value(1e-6 + EDGE / 2) == pytest.approx(0.005)
    assert value(2e-6) == pytest.approx(0.01)
    assert value(3e-6 + EDGE / 4) == pytest.approx(0.0075)
    assert value(4e-6) == pytest.approx(0.0, abs=1e-15)


def test_pulse_shift_of_a_lagged_response():
    offsets = np.linspace(0, 2e-6, 2001)
    table = (offsets, 0.5 * bench.lagged_ramp(offsets, 0.0, EDGE, 200e-9))
    at, shift = bench.pulse_shift(table, -0.02, 1e-6, 3e-6, 5e-6)
    value = lambda when: np.interp(when, at, shift)  # noqa: E731
    assert value(1.2e-6) == pytest.approx(-0.01 * (1 - np.exp(-(0.2e-6 - EDGE / 2) / 200e-9)), rel=2e-3)
    assert value(3.4e-6) == pytest.approx(-0.01 * np.exp(-(0.4e-6 - EDGE / 2) / 200e-9), rel=2e-2)


def test_sine_shift_of_a_fast_response_is_the_sine():
    at, shift = bench.sine_shift(FAST_TABLE, 0.01, 2e6, 1e-6, 6e-6)
    assert shift[0] == 0 and at[1] == 1e-6 and shift[1] == 0
    inside = (at >= 1e-6) & (at <= 6e-6)
    assert at[-1] >= 6e-6 + EDGE
    assert np.allclose(shift[inside], 0.5 * 0.01 * np.sin(2 * np.pi * 2e6 * (at[inside] - 1e-6)), atol=1e-12)


@pytest.mark.parametrize("tau", [40e-9, 120e-9])
def test_sine_shift_of_a_lagged_response_lags(tau):
    # a first-order lag's ramp response: amplitude over root(1 + (w tau)^2) and the phase behind by atan(w tau)
    offsets = np.linspace(0, 20 * tau, 4001)
    table = (offsets, 0.5 * bench.lagged_ramp(offsets, 0.0, EDGE, tau))
    frequency = 2e6
    at, shift = bench.sine_shift(table, 0.01, frequency, 1e-6, 6e-6)
    steady = at > 2e-6
    amplitude, phase, _ = bench.sine_component(at[steady], shift[steady], frequency, 1e-6)
    turn = 2 * np.pi * frequency * tau
    assert amplitude == pytest.approx(0.005 / np.sqrt(1 + turn ** 2), rel=1e-2)
    assert phase == pytest.approx(-np.degrees(np.arctan(turn)), abs=0.3)


# -----------------------------------------------------------------------------
# Ring periods against a base run
# -----------------------------------------------------------------------------
def square(frequency, stop, vdd=1.8, step=2e-12):
    times = np.arange(0, stop, step)
    return times, vdd * (np.sin(2 * np.pi * np.cumsum(np.full(times.size, frequency)) * step) > 0)


def test_periods_of_a_known_clock():
    times, level = square(1.25e9, 40e-9)
    middles, lengths = bench.periods(times, level, 0.9)
    assert np.all(np.abs(lengths - 0.8e-9) < 5e-12)
    assert np.all(np.diff(middles) > 0)


def test_a_ring_that_stands_still_fails():
    with pytest.raises((bench.SupplyError, MeasureError)):
        bench.periods(np.arange(1000) * 1e-12, np.full(1000, 0.9), 0.9)


def drifting(shift, count=400):
    """A base run whose period drifts, and a run 1 + shift(t) times faster, each from its own edges."""
    base = np.cumsum(PERIOD * (1 - 2e-5 * np.arange(count)))
    rate = lambda at: 1 + shift(at)  # noqa: E731
    run = [0.0]
    while run[-1] < base[-1]:
        at = run[-1]
        run.append(at + np.interp(at, base[:-1], np.diff(base)) / rate(at))
    run = np.array(run[:-1])
    return ((base[1:] + base[:-1]) / 2, np.diff(base)), ((run[1:] + run[:-1]) / 2, np.diff(run))


def test_shift_sequence_takes_the_base_drift_out():
    base, run = drifting(lambda at: 0.01 if at > 100e-9 else 0.0)
    times, shifts = bench.shift_sequence(run, base)
    assert np.all(np.abs(shifts[times < 95e-9]) < 1e-4)
    assert np.all(np.abs(shifts[times > 105e-9] - 0.01) < 1e-4)


@pytest.mark.parametrize("shift", [0.0115, -0.0093])
def test_static_shift_keeps_its_sign(shift):
    base, run = drifting(lambda at: shift)
    found, halves = bench.static_shift(run, base, 30e-9, 230e-9)
    assert found == pytest.approx(shift, rel=3e-3)
    assert abs(halves) < 1e-4


def test_static_shift_that_moves_fails():
    base, run = drifting(lambda at: 0.01 * at / 100e-9)
    with pytest.raises(bench.SupplyError):
        bench.static_shift(run, base, 30e-9, 230e-9)
    # a shift too small to judge by its share is held to the floor
    base, run = drifting(lambda at: 1e-3 * at / 100e-9)
    with pytest.raises(bench.SupplyError):
        bench.static_shift(run, base, 30e-9, 230e-9)


# -----------------------------------------------------------------------------
# Corner and step
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner, vdd, step", [("tt", 1.80, 0.02), ("ss", 1.71, 0.02), ("ff", 1.89, -0.02)])
def test_step_direction(corner, vdd, step):
    assert bench.step_for(corner, vdd) == pytest.approx(step)


@pytest.mark.parametrize("corner, vdd", [("sf", 1.8), ("ss", 1.89), ("ff", 1.71)])
def test_a_step_without_a_direction_or_outside_the_range_fails(corner, vdd):
    with pytest.raises(bench.SupplyError):
        bench.step_for(corner, vdd)


def test_corner_from_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.param vdd=1.89\n")
    assert bench.corner_name(header, tmp_path / "tt") == "ff"
    header.write_text(".param vdd=1.89\n")
    assert bench.corner_name(header, tmp_path / "ss") == "ss"


# -----------------------------------------------------------------------------
# Loop through the pulse
# -----------------------------------------------------------------------------
FIRST, SECOND, STOP = 22e-6, 42e-6, 62e-6


def pulse(first_peak, second_peak, settle=8e-6, shape=2e-6):
    """REF edges, FB edges and errors: a peak at each supply edge decaying within `settle`."""
    ref = loop.FIRST_EDGE + loop.PERIOD * np.arange(int((STOP - loop.FIRST_EDGE) / loop.PERIOD))
    errors = np.full(ref.size, 5e-12)
    for at, peak in ((FIRST, first_peak), (SECOND, second_peak)):
        since = ref - at
        inside = (since > 0) & (since < settle)
        errors[inside] += peak * np.exp(-since[inside] / shape) * (since[inside] < settle - 1e-6)
    return ref, ref + errors, errors


def flag(falls_at, rises_at):
    """A lock flag high from 14 us, falling and rising at the given times, as steps."""
    events = sorted([(14e-6, 1)] + [(at, 0) for at in falls_at] + [(at, 1) for at in rises_at])
    times, levels = [0.0], [0.0]
    for at, level in events:
        times += [at, at]
        levels += [levels[-1], level]
    return np.array(times + [STOP]), np.array(levels + [levels[-1]])


@pytest.mark.parametrize("first_peak, second_peak, worst", [(-420e-12, 510e-12, 510e-12), (-510e-12, 420e-12, -510e-12)])
def test_pulse_takes_the_larger_error_either_way(first_peak, second_peak, worst):
    ref, fb, _ = pulse(first_peak, second_peak)
    found = bench.pulse_figures(ref, fb, flag([23e-6], [26e-6]), FIRST, SECOND, STOP)
    # the largest error is on the first REF edge after a supply edge, 10 ns into the decay
    signed = worst * np.exp(-10e-9 / 2e-6) + 5e-12
    assert found["step_error_ps"] == pytest.approx(abs(signed) * 1e12, abs=0.01)
    assert np.sign(found["step_error_signed_ps"]) == np.sign(worst)
    assert found["lock_losses"] == 1


def test_pulse_counts_lock_falls_in_its_span_alone():
    ref, fb, _ = pulse(-400e-12, 400e-12)
    # a fall before the pulse and one long after the second settling are not counted
    wave = flag([15e-6, 23e-6, 43e-6, 44.5e-6, 60e-6], [16e-6, 24e-6, 44e-6, 44.7e-6])
    found = bench.pulse_figures(ref, fb, wave, FIRST, SECOND, STOP)
    assert found["lock_losses"] == 3
    assert 0 < found["settle_first_us"] < 8
    assert 0 < found["settle_second_us"] < 8


def test_pulse_whose_error_has_not_settled_before_the_second_edge_fails():
    ref, fb, _ = pulse(-400e-12, 400e-12, settle=30e-6, shape=30e-6)
    with pytest.raises(bench.SupplyError):
        bench.pulse_figures(ref, fb, flag([], []), FIRST, SECOND, STOP)


def test_pulse_out_of_lock_before_it_fails():
    ref, fb, errors = pulse(-400e-12, 400e-12)
    fb[(ref > FIRST - 1e-6) & (ref < FIRST)] += 300e-12
    with pytest.raises(bench.SupplyError):
        bench.pulse_figures(ref, fb, flag([], []), FIRST, SECOND, STOP)


def test_pulse_with_a_missing_feedback_edge_fails():
    ref, fb, _ = pulse(-400e-12, 400e-12)
    with pytest.raises(MeasureError):
        bench.pulse_figures(ref, np.delete(fb, 1500), flag([], []), FIRST, SECOND, STOP)


def test_a_garbled_flag_fails():
    with pytest.raises(bench.SupplyError):
        bench.falls(np.array([0.0]), np.array([1.0]), 0, 1)
    with pytest.raises(bench.SupplyError):
        bench.falls(np.array([0.0, 1.0]), np.array([1.0]), 0, 1)


def test_settle_edge():
    ref = np.arange(100) * 20e-9
    errors = np.zeros(100)
    errors[[10, 30]] = 150e-12
    assert bench.settle_edge(ref, errors, 0.0, 2e-6) == pytest.approx(ref[31])
    errors[90] = -150e-12
    assert bench.settle_edge(ref, errors, 0.0, 2e-6) is None
    with pytest.raises(bench.SupplyError):
        bench.settle_edge(ref, errors[:-1], 0.0, 2e-6)


def test_show_refuses_a_figure_that_was_not_measured(capsys):
    with pytest.raises(bench.SupplyError):
        bench.show("step_error_ps", None)
    with pytest.raises(bench.SupplyError):
        bench.show("step_error_ps", float("nan"))
    assert capsys.readouterr().out == ""


# -----------------------------------------------------------------------------
# Loop through the sine
# -----------------------------------------------------------------------------
SINE_F, SINE_AT = 1.7e6, 22e-6


def sine_edges(amplitude, phase, dither=5e-12, peak_at=None, peak=0.0):
    """REF and FB edges: a sine component of the error from SINE_AT, a square dither and one error spike."""
    ref = loop.FIRST_EDGE + loop.PERIOD * np.arange(int((SINE_AT + 16e-6) / loop.PERIOD))
    since = ref - SINE_AT
    errors = amplitude * np.sin(2 * np.pi * SINE_F * since + np.radians(phase)) * (since > 0)
    errors += dither * np.sign(np.sin(2 * np.pi * 7.3e6 * ref + 0.1)) + 2e-12
    if peak_at is not None:
        errors[np.argmin(np.abs(ref - peak_at))] += peak
    return ref, ref + errors


@pytest.mark.parametrize("amplitude, phase", [(30e-12, 25.0), (60e-12, -110.0)])
def test_sine_figures_find_the_component_at_the_sine(amplitude, phase):
    ref, fb = sine_edges(amplitude, phase)
    found = bench.sine_figures(ref, fb, SINE_AT, SINE_F)
    assert found["sine_jitter_ps"] == pytest.approx(amplitude / np.sqrt(2) * 1e12, rel=0.01)
    assert found["sine_amplitude_ps"] == pytest.approx(amplitude * 1e12, rel=0.01)
    assert found["sine_phase_deg"] == pytest.approx(phase, abs=1.5)
    assert found["sine_residual_rms_ps"] == pytest.approx(5, rel=0.03)
    assert found["sine_error_peak_ps"] == pytest.approx((amplitude + 7e-12) * 1e12, rel=0.01)


@pytest.mark.parametrize("late, early", [(150e-12, -90e-12), (90e-12, -150e-12)])
def test_sine_peak_takes_the_larger_error_either_way(late, early):
    window = SINE_AT + 5 / SINE_F
    ref, fb = sine_edges(30e-12, 0.0, peak_at=window + 2e-6, peak=late)
    fb[np.argmin(np.abs(ref - window - 4e-6))] += early
    found = bench.sine_figures(ref, fb, SINE_AT, SINE_F)
    assert found["sine_error_peak_ps"] > max(abs(late), abs(early)) * 1e12 - 40
    assert found["sine_error_peak_ps"] < max(abs(late), abs(early)) * 1e12 + 40
    # a spike before the window is settling and not read
    ref, fb = sine_edges(30e-12, 0.0, peak_at=SINE_AT + 1e-6, peak=400e-12)
    assert bench.sine_figures(ref, fb, SINE_AT, SINE_F)["sine_error_peak_ps"] < 40


def test_sine_figures_refuse_a_run_out_of_lock_short_or_garbled():
    ref, fb = sine_edges(30e-12, 0.0)
    before = (ref > SINE_AT - 0.2e-6) & (ref < SINE_AT)
    late = fb.copy()
    late[before] += 150e-12
    with pytest.raises(bench.SupplyError):
        bench.sine_figures(ref, late, SINE_AT, SINE_F)
    short = ref < SINE_AT + 12e-6
    with pytest.raises(bench.SupplyError):
        bench.sine_figures(ref[short], fb[short], SINE_AT, SINE_F)
    with pytest.raises(MeasureError):
        bench.sine_figures(ref, np.delete(fb, 1500), SINE_AT, SINE_F)
    for frequency in (0.0, float("nan")):
        with pytest.raises(bench.SupplyError):
            bench.sine_figures(ref, fb, SINE_AT, frequency)


def test_sine_component_needs_a_whole_period_of_finite_errors():
    times = np.arange(100) * 20e-9
    with pytest.raises(bench.SupplyError):
        bench.sine_component(times, np.zeros(100), 0.3e6, 0.0)
    errors = np.zeros(100)
    errors[5] = np.nan
    with pytest.raises(bench.SupplyError):
        bench.sine_component(times, errors, 2e6, 0.0)


# -----------------------------------------------------------------------------
# Model's supply input
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("supply_model")
    loop.build_ring(path)
    return path


def ring_alone(folder, name, supply, shift="0", **pushing):
    """The model's ring at range 2, band 6, code 147 with a supply deviation and a fractional shift; its
    prescaler's rising edges."""
    from test_model import PARAMS, bus, copies
    values = loop.checked(dict(PARAMS, **pushing))
    lines = ["* ring alone on a supply", *loop.constant_lines(),
             *copies(bus("code", 147, 8) + bus("band", 6, 4) + bus("range", 2, 2)
                     + [("park_d", 0), ("fb_rst_d", 0), ("mod_d", 0)]),
             *loop.ring_lines(values, 0.0, 0.0, None, supply, shift),
             "vvref vref 0 0.9", "vcontrol vctrl vref 0"]
    data = loop.simulate(folder, name, lines, 600e-9, ["pre"])
    return loop.clock_edges(data, "pre"), loop.ring_frequency(values, 2, 6, 147)


def test_ring_pushing_at_a_held_supply(folder):
    rises, law = ring_alone(folder, "held", "-0.02", push_fast_per_v=0.5, push_slow_per_v=0.25, push_tau_s=1e-6)
    measured = loop.PRESCALE / np.mean(np.diff(rises[rises > 20e-9]))
    assert measured / law - 1 == pytest.approx(-0.02 * 0.75, rel=0.01)


def test_ring_pushing_slow_part_lags(folder):
    # fast 0.5 /V at once, slow 0.5 /V through 100 ns, for a 20 mV step at 100 ns
    rises, law = ring_alone(folder, "lag", "pwl(0 0 100n 0 101n 0.02)", push_fast_per_v=0.5, push_slow_per_v=0.5,
                            push_tau_s=100e-9)
    middles, shifts = (rises[1:] + rises[:-1]) / 2, loop.PRESCALE / np.diff(rises) / law - 1
    for at in (150e-9, 250e-9, 450e-9):
        near = np.abs(middles - at) < 10e-9
        expected = 0.01 + 0.01 * (1 - np.exp(-(at - 100.5e-9) / 100e-9))
        assert np.mean(shifts[near]) == pytest.approx(expected, rel=0.02)
    assert np.all(np.abs(shifts[(middles > 20e-9) & (middles < 95e-9)]) < 1e-4)


def test_ring_follows_its_shift_input(folder):
    # -0.4% from 100 ns, +0.25% from 300 ns, each within 1 ns, with a supply deviation the pushing does not see
    rises, law = ring_alone(folder, "shift", "0.02", shift="pwl(0 0 100n 0 101n -0.004 300n -0.004 301n 0.0025)")
    middles, shifts = (rises[1:] + rises[:-1]) / 2, loop.PRESCALE / np.diff(rises) / law - 1
    assert np.all(np.abs(shifts[(middles > 20e-9) & (middles < 95e-9)]) < 1e-4)
    assert np.mean(shifts[(middles > 110e-9) & (middles < 290e-9)]) == pytest.approx(-0.004, rel=0.01)
    assert np.mean(shifts[middles > 310e-9]) == pytest.approx(0.0025, rel=0.01)


def test_pump_current_follows_the_supply():
    from test_model import PARAMS
    line = [text for text in loop.pump_lines(loop.checked(dict(PARAMS, icp_push_per_v=0.27))) if text.startswith("bpump")]
    assert line and line[0].endswith("* (1 + 0.27 * v(supply))")


def test_a_supply_response_that_is_no_number_fails():
    from test_model import PARAMS
    with pytest.raises(loop.ModelError):
        loop.checked(dict(PARAMS, push_fast_per_v="fast"))
    with pytest.raises(loop.ModelError):
        loop.checked(dict(PARAMS, push_tau_s=0.0))


def test_transistor_deck_drives_the_pump_from_its_own_range():
    text = bench.transistor_deck("header.spice", "cells.spice", "trial", 1.8, "dc 1.8", (3, 6, 169, 2), 50e-9, 1e-11, [])
    line = next(line for line in text.splitlines() if line.startswith("xcp"))
    assert "park pump_range0 pump_range1 icp" in line
    ties = {words[2]: words[1] for words in (line.split() for line in text.splitlines()) if len(words) == 4
            and words[0].startswith("r") and words[2].startswith(("range", "pump_range"))}
    assert ties == {"range0": "vdd", "range1": "vdd", "pump_range0": "0", "pump_range1": "vdd"}

    # equal ranges share one pair of ties
    text = bench.transistor_deck("header.spice", "cells.spice", "trial", 1.8, "dc 1.8", (2, 6, 147, 2), 50e-9, 1e-11, [])
    line = next(line for line in text.splitlines() if line.startswith("xcp"))
    assert "park range0 range1 icp" in line and "pump_range" not in text
