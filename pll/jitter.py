# =============================================================================
# jitter.py            jitter estimate by source from noise and ISF
# =============================================================================
"""Random jitter estimate of the locked loop at 1.0 GHz, by source.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate built from small-signal noise
and simulated sensitivities. Each source is referred to the ring as a
fractional frequency noise S_y(f), 1/Hz one-sided, and reaches the output as
excess time S_t = S_y / (2 pi f)^2 / |1 + L|^2. The edge noise of the
feedback divider's retime and of the PFD's inputs is an excess time at the
detector and reaches the output as S_t |L / (1 + L)|^2.

The reference's own phase noise is outside the IP and is left out: the loop
passes it inside its bandwidth, 20 log10(N) dB up, and reference_jitter gives
what a given reference floor adds.
"""

import math
import os
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from pll import measure, ngspice, range_plan, rawfile

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring as ring_bench  # noqa: E402

LABEL = "estimate"

# -----------------------------------------------------------------------------
# Band and grids
# -----------------------------------------------------------------------------
CARRIER_HZ     = 1.0e9
BAND_LOW_HZ    = 10e3
BAND_HIGH_HZ   = 25e6
ERROR_LOW_HZ   = 100.0        # lower end of the detector error integral
GRID_POINTS    = 600
CARRIER_SPREAD = 0.05         # ring run allowed this far from 1.0 GHz

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
DATA_OHM        = 1e3
START_CHARGE    = 50e-15      # kick that starts the ring from its operating point
START_AT        = 0.2e-9
SENSE_STEPS     = 50          # steps a cycle, frequency
ISF_STEPS       = 200         # steps a cycle, edge timing
SENSE_START     = 8e-9
SENSE_SETTLE    = 4e-9
SENSE_CYCLES    = 10
INJECT_A        = 1e-6        # test current into the sum node and into pbias
OFFSET_V        = 0.02        # vctrl test offset, for the kv check
KICKS           = 24
KICK_CYCLES     = 2           # cycles from one kick to the next
KICK_FIRST      = 10e-9
KICK_CHARGE     = 2e-15
KICK_WIDTH      = 20e-12
KICK_SETTLE     = 1.25        # cycles after a kick before its shift is read
KICK_LEAD       = 0.1         # cycles before a kick from which edges are left out
SETTLE_SHARE    = 0.1         # largest spread of settled shifts, share of the largest step
BIAS_POINTS     = 24
NOISE_START_HZ  = 1e3
SLOW_STOP_HZ    = 1e9
RING_STOP_HZ    = 1e10
AC_SHORT_F      = 1.0         # analysis-only AC ground of the sum node and pbias
KV_TOLERANCE    = 0.3
COVERAGE_LIMIT  = 0.9
RUN_MINUTES     = 10

# dividers and retiming
TOP_NETLIST     = Path(__file__).resolve().parent.parent / "spice" / "pll_top.spice"
RELEASE_AT      = 4e-9        # fb_rst falls
REF_AT          = 6e-9        # the one reference edge of the REF run
REF_WINDOW      = 1.5e-9
FB_SPARE_CYCLES = 4           # ring cycles past N after the release; dn switches 1.8 ns before the stop at ss
STAGE_LIMIT     = 0.25e-9     # longest delay from a node's crossing to the next node's on the path
SWING_SHARE     = 0.6         # a node switches when it swings from 20% to 80% of the supply
SOURCE_OHM      = 50
EDGE_S          = 80e-12
AC_PROBE_HZ     = 1e9

# bias devices that belong to the vref divider and buffer, counted with the pump
VREF_NODES = {"vref", "vdiv", "omir", "tail", "dtop", "dbot"}

SOURCES = ("pump", "bias", "dac", "ring_mirrors", "ring_stages", "dac_truncation", "sign_loop", "dividers")

PARAMETER_KEYS = ("f_ref_hz", "icp_up_a", "icp_dn_a", "rp_ohm", "cr_f", "kv_per_v", "dac_lsb_frac", "step_lsb",
                  "reset_delay_s", "detector_offset_s")
RING_LAW_KEYS = ("ring_f0_hz", "ring_range_ratio", "ring_band_c", "ring_dac_span")


class JitterError(RuntimeError):
    """A noise run, ISF transient or input that cannot give the estimate."""


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
def _number(params, key, positive=True):
    if key not in params:
        raise JitterError(f"parameter {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
        raise JitterError(f"parameter {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise JitterError(f"parameter {key} must be positive, got {value!r}")
    return float(value)


def check_parameters(params):
    """The loop parameters this estimate uses, checked; raises on a missing or garbled one."""
    if not isinstance(params, dict):
        raise JitterError(f"parameters must be a dict, got {type(params).__name__}")
    checked = {key: _number(params, key, positive=key not in ("detector_offset_s",)) for key in PARAMETER_KEYS}
    if checked["step_lsb"] > 4:
        raise JitterError(f"step_lsb {checked['step_lsb']} is above the accumulator's largest step of 4 LSB")
    if checked["dac_lsb_frac"] > 0.01:
        raise JitterError(f"dac_lsb_frac {checked['dac_lsb_frac']} is not a fraction a code near 0.001")
    if checked["kv_per_v"] > 10:
        raise JitterError(f"kv_per_v {checked['kv_per_v']} is not a fractional gain per volt")
    return checked


def lock_state(params, target_hz=CARRIER_HZ):
    """Range, band, code and the pump's range at lock for target_hz.

    Taken as range, band, code and pump_range when given, else as the fit's lock point when the fit
    was made for target_hz, else from the ring law and the logic's range step.
    """
    fitted = ("ring_range_selected", "lock_band", "lock_code", "pump_range_selected")
    for keys in (("range", "band", "code", "pump_range"), fitted):
        if not all(key in params for key in keys):
            continue
        if keys == fitted and abs(_number(params, "f_out_hz") / target_hz - 1) > 1e-6:
            continue
        state = tuple(params[key] for key in keys)
        for key, value, top in zip(keys, state, (3, 15, 255, 3)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise JitterError(f"lock {key} must be an integer 0 to {top}, got {value!r}")
        return tuple(int(value) for value in state)

    if not all(key in params for key in RING_LAW_KEYS):
        missing = [key for key in RING_LAW_KEYS if key not in params]
        raise JitterError("no lock state: give range, band, code and pump_range, or the ring law (missing "
                          + ", ".join(missing) + ")")
    f0, ratio, band_c, span = (_number(params, key) for key in RING_LAW_KEYS)
    slope = _number(params, "ring_dac_band_slope", positive=False) if "ring_dac_band_slope" in params else 0.0
    delay = _number(params, "ring_delay_s", positive=False) if "ring_delay_s" in params else 0.0

    def law(ring_range, band, code):
        base = f0 * ratio ** (ring_range - 1) * (1 + span * (1 + slope * band) * code / 255) / (1 + band_c * band)
        return base / (1 + delay * base)

    if delay * target_hz >= 1:
        raise JitterError(f"ring_delay_s {delay!r} leaves no period for {target_hz:.4g} Hz")
    target_base = target_hz / (1 - delay * target_hz)

    # the logic's range step from band 8 at mid code at the default range, then the band whose
    # code lands nearest mid scale
    ratio_n = round(target_hz / range_plan.REF_HZ)
    if abs(ratio_n * range_plan.REF_HZ - target_hz) > 1:
        raise JitterError(f"{target_hz:.6g} Hz is not a whole multiple of the 50 MHz reference")
    try:
        ring_range = range_plan.likely_range(law(range_plan.DEFAULT_RANGE, 8, 128), ratio_n)
        pump_range = range_plan.likely_pump_range(law(range_plan.DEFAULT_RANGE, 8, 128), ratio_n)
    except range_plan.PlanError as error:
        raise JitterError(f"range step at {target_hz:.4g} Hz: {error}") from None
    choices = []
    for band in range(16):
        start = f0 * ratio ** (ring_range - 1) / (1 + band_c * band)
        code = (target_base / start - 1) * 255 / (span * (1 + slope * band))
        if 0 <= code <= 255:
            choices.append((abs(code - 128), band, int(round(code))))
    if not choices:
        raise JitterError(f"the ring law reaches {target_hz:.4g} Hz at no band and code of range {ring_range}")
    _, band, code = min(choices)
    return ring_range, band, code, pump_range


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
def loop_gains(params, bang_bang_per_s):
    """Proportional and integral gains of the loop in excess-time units.

    Kp = Icp Rp kv fref (1/s) with the ripple pole Rp Cr; Ki = Kbb step dac fref (1/s^2), where Kbb is the
    sense flop's linearised gain (sign per second of error).
    """
    icp = 0.5 * (params["icp_up_a"] + params["icp_dn_a"])
    period = 1 / params["f_ref_hz"]
    return {"kp": icp * params["rp_ohm"] * params["kv_per_v"] * params["f_ref_hz"],
            "ki": bang_bang_per_s * params["step_lsb"] * params["dac_lsb_frac"] * params["f_ref_hz"],
            "tau": params["rp_ohm"] * params["cr_f"],
            # the pump corrects once a cycle (half a period on average); the sign is captured on the
            # falling edge and reaches the DAC on the next rising edge
            "delay_p": 0.5 * period,
            "delay_i": 1.5 * period}


def open_loop(frequency, kp, ki, tau=0.0, delay_p=0.0, delay_i=0.0):
    """Open-loop gain L(j 2 pi f) = [Kp e^-s dp / (1 + s tau) + Ki e^-s di / s] / s."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (kp * np.exp(-s * delay_p) / (1 + s * tau) + ki * np.exp(-s * delay_i) / s) / s


def loop_figures(kp, ki, tau=0.0, delay_p=0.0, delay_i=0.0, low=1e2, high=1e9):
    """Unity-gain frequency (the highest crossing) and phase margin in degrees."""
    for name, value in (("kp", kp), ("ki", ki), ("tau", tau), ("delay_p", delay_p), ("delay_i", delay_i)):
        if not math.isfinite(value) or value < 0:
            raise JitterError(f"loop {name} must be finite and not negative, got {value!r}")
    if kp <= 0:
        raise JitterError("loop kp must be positive")
    grid = np.logspace(math.log10(low), math.log10(high), 4000)
    magnitude = np.log(np.abs(open_loop(grid, kp, ki, tau, delay_p, delay_i)))
    crossings = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if crossings.size == 0:
        raise JitterError(f"the loop gain does not cross unity between {low:g} and {high:g} Hz")
    lower, upper = grid[crossings[-1]], grid[crossings[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(lower * upper)
        if abs(open_loop(middle, kp, ki, tau, delay_p, delay_i)) > 1:
            lower = middle
        else:
            upper = middle
    crossover = math.sqrt(lower * upper)

    # L = bracket / s; the bracket's phase is followed up from low frequency so the delays cannot wrap it
    path = np.append(grid[grid < crossover], crossover)
    s = 2j * np.pi * path
    bracket = kp * np.exp(-s * delay_p) / (1 + s * tau) + ki * np.exp(-s * delay_i) / s
    margin = 90.0 + math.degrees(np.unwrap(np.angle(bracket))[-1])
    return crossover, margin


def output_time_noise(frequency, frequency_noise, loop):
    """Excess output time S_t (s^2/Hz) of a ring-referred fractional frequency noise S_y under the loop."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    return np.asarray(frequency_noise, dtype=float) / omega ** 2 / np.abs(1 + loop) ** 2


def rms_jitter(frequency, time_noise, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """RMS jitter (s) of a one-sided excess-time spectrum, integrated from low to high.

    The spectrum is read log-log between its points, and the band must lie inside them.
    """
    frequency = np.asarray(frequency, dtype=float)
    time_noise = np.asarray(time_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != time_noise.shape or frequency.size < 2:
        raise JitterError("frequency and spectrum must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(time_noise))):
        raise JitterError("the spectrum holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("frequencies must be positive and increasing")
    if np.any(time_noise < 0):
        raise JitterError("a noise density is negative")
    if not (low > 0 and high > low) or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"band {low:g} to {high:g} Hz is not inside the spectrum's "
                          f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 4 * GRID_POINTS)
    density = _loglog(frequency, time_noise, grid)
    return float(math.sqrt(np.trapezoid(density, grid)))


def time_noise_from_dbc(level_dbc, carrier_hz=CARRIER_HZ):
    """Excess-time density (s^2/Hz) of a single-sideband phase noise level in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10) / (2 * np.pi * carrier_hz) ** 2


def dbc_from_time_noise(time_noise, carrier_hz=CARRIER_HZ):
    """Single-sideband phase noise in dBc/Hz at carrier_hz of an excess-time density."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(0.5 * (2 * np.pi * carrier_hz) ** 2 * np.asarray(time_noise, dtype=float))


def _loglog(frequency, density, grid):
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))


# -----------------------------------------------------------------------------
# Sense flop and DAC
# -----------------------------------------------------------------------------
def sign_loop_noise(frequency, params):
    """S_y of the sense flop's own quantisation, a white sign error of variance 1 - 2/pi, integrated by the DAC."""
    f_ref = params["f_ref_hz"]
    sign_density = 2 * (1 - 2 / math.pi) / f_ref
    gain = params["step_lsb"] * params["dac_lsb_frac"] * f_ref
    return gain ** 2 * sign_density / (2 * np.pi * np.asarray(frequency, dtype=float)) ** 2


def truncation_noise(frequency, params):
    """S_y of the first-order noise-shaped DAC truncation, 1/12 LSB^2 white, held for a reference cycle."""
    f_ref = params["f_ref_hz"]
    x = np.asarray(frequency, dtype=float) / f_ref
    code_density = 1 / (6 * f_ref) * 4 * np.sin(np.pi * x) ** 2 * np.sinc(x) ** 2
    return params["dac_lsb_frac"] ** 2 * code_density


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------
def _increasing(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise JitterError(f"{name}: need two or more finite, strictly increasing times")
    return array


def pair_edges(reference, kicked, stop, period):
    """The unkicked run's edges up to half a period before the end, and as many of the kicked run's.

    The kicks move the last edges by up to a quarter period, so an edge near the end can fall in one
    run and not the other.
    """
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference < stop - period / 2]
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 2 or kicked.size < reference.size:
        raise JitterError(f"the kicked run has {kicked.size} ring edges, the unkicked {reference.size} to pair")
    return reference, kicked[:reference.size]


def isf_from_edges(reference_edges, kicked_edges, kick_times, kick_phases, charge, period, settle=KICK_SETTLE):
    """ISF samples (s of edge shift per C) at the kicks' phases, from edges of a kicked and an unkicked run.

    Both edge lists hold the same crossings in the same order. The shift of the kicked run's edges settles
    to a new level after each kick, and the step from one level to the next, over the kick's charge, is
    the ISF at that kick's phase. Edges within `settle` periods of a kick are left out of its level.
    Returns the phases (0 to 1, sorted), the ISF there, and the largest spread of a level's edges.
    """
    reference = _increasing("reference edges", reference_edges)
    kicked = _increasing("kicked edges", kicked_edges)
    kicks = _increasing("kick times", kick_times)
    phases = np.asarray(kick_phases, dtype=float)
    if reference.size != kicked.size:
        raise JitterError(f"kicked run has {kicked.size} edges, unkicked {reference.size}: the runs do not pair")
    if phases.shape != kicks.shape or not np.all((phases >= 0) & (phases < 1)):
        raise JitterError("kick phases must be one value from 0 to 1 for each kick")
    if not (charge != 0 and math.isfinite(charge) and period > 0 and math.isfinite(period)):
        raise JitterError(f"kick charge {charge!r} and period {period!r} must be finite, the period positive")
    shift = kicked - reference
    if np.max(np.abs(shift)) > period / 4:
        raise JitterError(f"edges moved {np.max(np.abs(shift)):.3g} s, over a quarter period: the kicks are too large")

    # an edge just ahead of the next kick can still be caught by it mid-swing
    bounds = np.concatenate([kicks - KICK_LEAD * period, [reference[-1] + period]])
    levels, spread = [], 0.0
    for number, start in enumerate(np.concatenate([[reference[0] - period], kicks])):
        stop = bounds[number]
        window = (reference > start + settle * period) & (reference < stop)
        if number == 0:
            window = reference < stop
        if np.count_nonzero(window) < 2:
            raise JitterError(f"fewer than two settled edges after the kick at {start:.6g} s")
        levels.append(np.mean(shift[window]))
        spread = max(spread, float(np.ptp(shift[window])))
    steps = np.diff(levels)
    order = np.argsort(phases)
    return phases[order], steps[order] / charge, spread


def isf_at(phases, isf, points):
    """The ISF at `points` (phases 0 to 1), linear between samples and periodic."""
    extended = np.concatenate([phases - 1, phases, phases + 1])
    values = np.tile(isf, 3)
    return np.interp(np.mod(points, 1.0), extended, values)


def ring_frequency_noise(frequency, gamma, amplitude, white_index):
    """S_y (1/Hz) of a ring's device noise through its ISF.

    gamma[d]: ISF (s/C) at each bias point of device d's node. amplitude[d]: its noise current (A/sqrt(Hz)),
    bias points by frequencies. The low-frequency density converts through the ISF's mean at each offset,
    and the white density near the harmonics (amplitude at white_index) through the rest of its power.
    """
    total = np.zeros(len(frequency))
    for device, weights in gamma.items():
        level = amplitude[device]
        dc = np.mean(weights[:, None] * level, axis=0)
        white = level[:, white_index]
        folded = np.mean((weights * white) ** 2) - np.mean(weights * white) ** 2
        total += dc ** 2 + max(folded, 0.0)
    return total


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def subcircuit_devices(netlist, name):
    """(instance, nodes, model) of each kit device instance in one .subckt of a netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise JitterError(f"{netlist}: cannot read netlist ({error.strerror})") from None
    logical = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    lines, inside, found = [], False, False
    for line in logical:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside, found = True, True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x"):
            lines.append(line)
    if not found:
        raise JitterError(f"{netlist}: no .subckt {name}")
    devices = []
    for line in lines:
        words = line.split("$")[0].split()
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            raise JitterError(f"{netlist}: device line not understood in {name}: {line!r}")
        devices.append((words[0], words[1:models[0]], words[models[0]]))
    return devices


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def _bits(name, value, count, vdd):
    lines = []
    for bit in range(count):
        level = vdd if (value >> bit) & 1 else 0.0
        lines += [f"v{name}{bit:<2d} {name}{bit}_drive 0 {level:g}",
                  f"r{name}{bit:<2d} {name}{bit}_drive {name}{bit} {DATA_OHM:g}"]
    return lines


def _circuit(header, netlist, vdd, state, pump_on=False, probe="dc 0"):
    """Bias, pump, DAC and ring at the lock state, each ring phase into a next-stage inverter."""
    ring_range, band, code, pump_range = state
    high, low = (vdd, 0.0) if pump_on else (0.0, vdd)
    lines = [f'.include "{header}"', f'.include "{netlist}"', "",
             f"vsup   vdd      0        {vdd:g}",
             "rpd    vdd      pd_n     1k",
             "rfast  fast     0        1k",
             "xbias  vdd 0 pd_n fast vref icp iring idac bias",
             "xcp    vdd 0 up upb dn dnb park pump_range0 pump_range1 icp vref vctrl cp",
             "xdac   vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout dac",
             "xring  vdd 0 vctrl_ring vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2 ring",
             f"vprobe vctrl_ring vctrl {probe}", ""]

    # pump inputs as the PFD holds them: idle, or UP and DN both on as in the reset pulse
    for name, level in (("up", high), ("upb", low), ("dn", high), ("dnb", low), ("park", 0.0)):
        lines += [f"v{name:<5s} {name}_drive 0 {level:g}", f"r{name:<5s} {name}_drive {name} {DATA_OHM:g}"]
    lines += _bits("code", code, 8, vdd) + _bits("band", band, 4, vdd) + _bits("range", ring_range, 2, vdd)
    lines += _bits("pump_range", pump_range, 2, vdd)
    return lines + ring_bench.output_loads()


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def _pulse(start, width, height):
    return [(start, 0.0), (start + width / 2, height), (start + width, 0.0)]


def _start_kick():
    # the operating point is the ring's metastable point, so a charge on n0 starts it at a known time
    height = 2 * START_CHARGE / 100e-12
    return [(0.0, 0.0)] + _pulse(START_AT, 100e-12, height)


def sense_deck(header, netlist, vdd, state, period):
    """Ring frequency at the lock state, then with a test current into the sum node, into pbias, and vctrl offset."""
    length = SENSE_SETTLE + (SENSE_CYCLES + 1.5) * period
    starts = [SENSE_START + index * length for index in range(4)]
    stop = starts[-1] + length
    edge = 20e-12

    def step(index, value):
        begin, end = starts[index], starts[index] + length
        return _pwl([(0.0, 0.0), (begin, 0.0), (begin + edge, value), (end, value), (end + edge, 0.0), (stop, 0.0)])

    lines = ["* jitter estimate: ring sensitivities (estimate)"]
    lines += _circuit(header, netlist, vdd, state, probe=step(3, OFFSET_V))
    lines += ["", f"istart 0 xring.n0 {_pwl(_start_kick())}",
              f"isum   0 iout {step(1, INJECT_A)}",
              f"ipbias 0 xring.pbias {step(2, INJECT_A)}",
              "", ".option method=trap klu", ".control", "set num_threads=1",
              f"tran {period / SENSE_STEPS:.4g} {stop:.6g} 0 {period / SENSE_STEPS:.4g}",
              "write jitter_sense.raw v(xring.n0) v(iout) v(xring.pbias)", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, length


def kick_schedule(period):
    times = [KICK_FIRST + index * KICK_CYCLES * period + (index + 0.5) / KICKS * period for index in range(KICKS)]
    return np.array(times), times[-1] + (KICK_CYCLES + 1) * period


def isf_deck(header, netlist, vdd, state, period, kicked):
    """The ring from its operating point with charge kicks on n0 (kicked) or the same source at zero."""
    times, stop = kick_schedule(period)
    height = 2 * KICK_CHARGE / KICK_WIDTH if kicked else 0.0
    points = _start_kick()
    for time in times:
        points += _pulse(time - KICK_WIDTH / 2, KICK_WIDTH, height)
    name = "jitter_isf_kick" if kicked else "jitter_isf_ref"
    lines = [f"* jitter estimate: ring impulse sensitivity, {'kicked' if kicked else 'unkicked'} (estimate)"]
    lines += _circuit(header, netlist, vdd, state)
    lines += ["", f"ikick 0 xring.n0 {_pwl(points)}",
              "", ".option method=trap klu", ".control", "set num_threads=1",
              f"tran {period / ISF_STEPS:.4g} {stop:.6g} 0 {period / ISF_STEPS:.4g}",
              f"write {name}.raw v(xring.n0) v(xring.n1) v(xring.n2)", ".endc", ".end"]
    return "\n".join(lines) + "\n", times, stop


def slow_noise_deck(header, netlist, vdd, state, sensitivity, pump_on):
    """Noise of the ring's fractional frequency through its sum node and pbias, the ring at its operating point."""
    name = "jitter_noise_on" if pump_on else "jitter_noise_idle"
    lines = [f"* jitter estimate: noise through the ring current, pump {'on' if pump_on else 'idle'} (estimate)"]
    lines += _circuit(header, netlist, vdd, state, pump_on=pump_on, probe="dc 0 ac 1")
    lines += ["", f"eyfrac yfrac 0 poly(2) iout 0 xring.pbias 0 0 {sensitivity['sum']:.8g} {sensitivity['pbias']:.8g}",
              "", ".option sparse", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(yfrac) vprobe dec 5 {NOISE_START_HZ:g} {SLOW_STOP_HZ:g} 1",
              "setplot noise1", f"wrdata {name}.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n", name


def ring_noise_deck(header, netlist, vdd, state, bias_points, device_names):
    """Noise current into each ring node held at each bias point of the cycle, the sum node and pbias AC-grounded."""
    lines = ["* jitter estimate: ring device noise at the cycle's bias points (estimate)"]
    lines += _circuit(header, netlist, vdd, state, probe="dc 0 ac 1")
    lines += [""]
    for k in range(3):
        lines += [f"vforce{k} xring.n{k} 0 dc {bias_points[0][k]:.6f}", f"hforce{k} inode{k} 0 vforce{k} 1"]
    # Only the stage devices' own noise is wanted here; the sum node and pbias noise reach the ring
    # through the slow path, so they are shorted for AC. A capacitor is open at the operating point.
    lines += [f"cshort_sum iout 0 {AC_SHORT_F:g}", f"cshort_pb  xring.pbias 0 {AC_SHORT_F:g}",
              "", ".option sparse", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(bias_points):
        for k in range(3):
            lines.append(f"alter vforce{k} dc = {point[k]:.6f}")
        for k in range(3):
            vectors = " ".join(["onoise_spectrum"] + device_names[k])
            lines += [f"noise v(inode{k}) vprobe dec 4 {NOISE_START_HZ:g} {RING_STOP_HZ:g} 1",
                      "setplot noise1", f"wrdata jitter_ring_{index}_{k}.txt {vectors}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_spectra(path):
    """Frequency and named spectra of an ngspice wrdata file with one scale and vector names."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise JitterError(f"{path}: cannot read noise data ({error.strerror})") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise JitterError(f"{path}: fewer than two rows of noise data")
    names = [name.lower() for name in rows[0]]
    if any(len(row) != len(names) for row in rows[1:]):
        raise JitterError(f"{path}: a row does not have {len(names)} values")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise JitterError(f"{path}: a value is not a number") from None

    # 'wrdata all' repeats the scale as a vector of its own
    if len(names) > 1 and names[1] == "frequency" and np.array_equal(table[:, 0], table[:, 1]):
        names, table = names[:1] + names[2:], np.delete(table, 1, axis=1)
    if names[0] != "frequency" or len(set(names)) != len(names):
        raise JitterError(f"{path}: header is not a frequency scale and unique vector names")
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: NaN or infinite noise")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise JitterError(f"{path}: frequencies are not positive and increasing")
    return table[:, 0], {name: table[:, column] for column, name in enumerate(names) if column}


def device_totals(spectra):
    """Per-device noise vectors (each device's total, not its separate generators)."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)]
        if not any(name[:cut] in present for cut in cuts):
            totals[name] = spectra[name]
    return totals


def device_path(name):
    """(block, instance) of an ngspice noise vector name, e.g. onoise.m.xbias.xtail.msky... -> (xbias, xtail)."""
    words = [word for word in name.split(".") if word.startswith("x")]
    if len(words) < 2:
        return (words[0], "") if words else ("", "")
    return words[0], words[1]


# -----------------------------------------------------------------------------
# Dividers and retiming
# -----------------------------------------------------------------------------
def edge_timing(frequency, current_noise, capacitance, slew, vdd, white_index=-1):
    """Timing noise that one switching node adds to an edge, from its noise current at mid-rail.

    current_noise is the node's noise current density (A/sqrt(Hz)) with the circuit frozen where the node
    crosses vdd/2, capacitance its total capacitance there and slew its slope (V/s, either sign). The
    node collects noise charge for the time T = (vdd/2)/|slew| that its edge takes to reach mid-rail,
    and a charge q moves the crossing by q / (C |slew|). The white part (the density at white_index)
    gives each edge an independent rms shift sqrt(S T / 2) / (C |slew|); the excess at low offsets
    modulates the delay and gives a delay density (T / (C |slew|))^2 (S(f) - S_white).
    Returns (rms seconds per edge, delay density s^2/Hz at `frequency`).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_noise, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise JitterError("frequency and noise current must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise JitterError("the node's noise current holds NaN or infinite values")
    if np.any(np.asarray(current_noise) < 0):
        raise JitterError("a noise current density is negative")
    for name, value in (("capacitance", capacitance), ("vdd", vdd)):
        if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
            raise JitterError(f"node {name} must be positive and finite, got {value!r}")
    if not (isinstance(slew, (int, float, np.number)) and math.isfinite(slew) and slew != 0):
        raise JitterError(f"node slew must be finite and not zero, got {slew!r}")
    slope = abs(float(slew))
    window = vdd / 2 / slope
    current = capacitance * slope
    white = float(density[white_index])
    sigma = math.sqrt(white * window / 2) / current
    delay_density = (window / current) ** 2 * np.maximum(density - white, 0.0)
    return sigma, delay_density


def detector_time_noise(frequency, edges, f_ref):
    """Excess-time density (s^2/Hz) at the detector of edge noise sampled once a reference period.

    edges: (rms seconds, delay density at `frequency`) of each node. The white shifts are independent
    from edge to edge, so they spread evenly from 0 to fref/2; the slow part passes as it is.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise JitterError(f"reference frequency must be positive, got {f_ref!r}")
    if not edges:
        raise JitterError("no edge nodes to sum")
    total = np.zeros_like(frequency)
    for sigma, delay_density in edges:
        total = total + 2 * sigma ** 2 / f_ref + np.asarray(delay_density, dtype=float)
    return total


def closed_loop(loop):
    """|L / (1 + L)|^2, the path of reference and detector timing noise to the output."""
    loop = np.asarray(loop)
    return np.abs(loop / (1 + loop)) ** 2


def reference_jitter(level_dbc, gains, f_ref, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Output rms jitter (s) that a white reference phase-noise floor adds, integrated from low to high.

    level_dbc is the reference's single-sideband floor in dBc/Hz at f_ref. The loop passes the
    reference's excess time inside its bandwidth, so at the output the floor is 20 log10(N) higher in
    dBc/Hz; the estimate of this module leaves the reference out, and this adds it in quadrature.
    gains: the loop's kp, ki, tau, delay_p and delay_i, as from loop_gains.
    """
    if isinstance(level_dbc, bool) or not isinstance(level_dbc, (int, float, np.number)) or not math.isfinite(level_dbc):
        raise JitterError(f"reference floor must be a finite level in dBc/Hz, got {level_dbc!r}")
    if level_dbc > -60:
        raise JitterError(f"reference floor {level_dbc!r} dBc/Hz is not a phase-noise floor")
    if not (isinstance(f_ref, (int, float)) and math.isfinite(f_ref) and f_ref > 0):
        raise JitterError(f"reference frequency must be positive, got {f_ref!r}")
    try:
        loop_gain = {key: float(gains[key]) for key in ("kp", "ki", "tau", "delay_p", "delay_i")}
    except (KeyError, TypeError, ValueError):
        raise JitterError(f"loop gains must hold kp, ki, tau, delay_p and delay_i, got {gains!r}") from None
    loop_figures(**loop_gain)
    grid = np.logspace(math.log10(low), math.log10(high), 4 * GRID_POINTS)
    density = time_noise_from_dbc(level_dbc, f_ref) * closed_loop(open_loop(grid, **loop_gain))
    return rms_jitter(grid, density, low, high)


def top_ports(path=None):
    """Port names of pll_top, in order."""
    path = Path(path or TOP_NETLIST)
    try:
        text = path.read_text().lower()
    except OSError as error:
        raise JitterError(f"{path}: cannot read the top level ({error.strerror})") from None
    for line in _logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", "pll_top"]:
            return words[2:]
    raise JitterError(f"{path}: no .subckt pll_top")


def _logical_lines(text):
    logical = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    return logical


def read_subcircuits(paths):
    """{name: (ports, element lines)} of every .subckt in the files, the first definition kept.

    Raises on a .subckt that declares parameters: flatten copies device values as written and could
    not give a device the value its instance passes down.
    """
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text().lower()
        except OSError as error:
            raise JitterError(f"{path}: cannot read netlist ({error.strerror})") from None
        name, body = None, []
        for line in _logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                name, body = words[1], []
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                if len(ports) != len(words) - 2:
                    raise JitterError(f"{path}: .subckt {name} declares parameters, which flatten cannot pass down")
            elif words[0] == ".ends" and name is not None:
                found.setdefault(name, (ports, body))
                name = None
            elif name is not None and not words[0].startswith("."):
                body.append(words)
    return found


class Device(NamedTuple):
    """One leaf of a flattened netlist: a kit device, or an R or C element (model "r" or "c")."""
    name: str            # hierarchical, as ngspice names it: xtop.xgate.x3
    model: str
    nodes: list
    params: tuple = ()   # the words after the nodes: key=value for a kit device, the value for R and C


def flatten(subcircuits, name, instance, connections):
    """Leaf devices of one instance, as Devices with ngspice's hierarchical names.

    Kit devices (sky130_fd_pr__ models) are leaves, as are R and C elements; other X elements open.
    Raises on an element it cannot place, and on parameters given to an instance that opens.
    """
    if name not in subcircuits:
        raise JitterError(f"no .subckt {name} to flatten")
    ports, body = subcircuits[name]
    if len(ports) != len(connections):
        raise JitterError(f"{instance}: {name} has {len(ports)} ports, {len(connections)} given")
    mapping = dict(zip(ports, connections))
    return _flatten_body(subcircuits, body, f"{instance}.",
                         lambda word: word if word == "0" else mapping.get(word, f"{instance}.{word}"))


def _flatten_body(subcircuits, body, prefix, node):
    devices = []
    for words in body:
        element = words[0]
        where = f"{prefix}{element}"
        if element.startswith("x"):
            plain = [word for word in words if "=" not in word]
            model = plain[-1]
            nodes = [node(word) for word in plain[1:-1]]
            if model.startswith("sky130_fd_pr__"):
                devices.append(Device(where, model, nodes, tuple(words[len(plain):])))
            elif len(plain) != len(words):
                raise JitterError(f"{where}: instance parameters of {model} ({' '.join(words[len(plain):])}) "
                                  "would not reach its devices")
            else:
                devices += flatten(subcircuits, model, where, nodes)
        elif element[0] in "rc" and len(words) >= 4:
            devices.append(Device(where, element[0], [node(word) for word in words[1:3]], tuple(words[3:])))
        else:
            raise JitterError(f"{where}: element not understood: {' '.join(words)}")
    return devices


def deck_devices(subcircuits, lines):
    """Leaf devices of a deck's top level, its instances opened, and the nodes its V and I sources touch."""
    body, sourced = [], set()
    for line in _logical_lines("\n".join(lines).lower()):
        words = line.split()
        if words[0].startswith("."):
            continue
        if words[0][0] in "vi":
            sourced |= set(words[1:3])
        else:
            body.append(words)
    return _flatten_body(subcircuits, body, "", lambda word: word), sourced


def device_links(devices):
    """{node: nodes it can drive}: a FET's gate drives its channel ends, and a channel or resistor both ways."""
    links = {}
    for _, model, nodes, _ in devices:
        if "fet" in model and len(nodes) >= 3:
            drain, gate, source = nodes[:3]
            pairs = [(gate, drain), (gate, source), (drain, source), (source, drain)]
        elif model == "r" or model.startswith("sky130_fd_pr__res"):
            pairs = [(nodes[0], nodes[1]), (nodes[1], nodes[0])]
        else:
            continue
        for driver, driven in pairs:
            if driver != driven:
                links.setdefault(driver, set()).add(driven)
    return links


def gate_nodes(devices):
    """Nodes that drive a FET gate; a node that drives none (a series stack's inside) hands no edge on."""
    return {nodes[1] for _, model, nodes, _ in devices if "fet" in model and len(nodes) >= 3}


def trace_path(links, crossings, start, ends, after, limit=STAGE_LIMIT, quiet=("0", "vdd")):
    """The switching nodes that carry an edge from `start` to `ends`, as (node, crossing time) in time order.

    crossings: {node: increasing mid-rail crossing times}. The ends' first crossings after `after` are
    followed back, each node to the latest crossing of a node that drives it within `limit` before,
    as far as `start`; then forward from there. A node on both ways lies on the path; `start` is
    first in the list. Raises when an end does not switch or the edge does not come from `start`.
    """
    drivers = {}
    for driver, driven in links.items():
        for node in driven:
            drivers.setdefault(node, set()).add(driver)

    def times(node):
        return np.asarray(crossings.get(node, ()), dtype=float)

    backward, queue = {}, []
    for end in ends:
        found = times(end)
        found = found[found > after]
        if found.size == 0:
            raise JitterError(f"{end} does not switch after {after:.4g} s")
        backward[end] = float(found[0])
        queue.append(end)
    while queue:
        node = queue.pop(0)
        if node == start:
            continue
        for driver in sorted(drivers.get(node, ())):
            if driver in backward or driver in quiet:
                continue
            found = times(driver)
            found = found[(found < backward[node]) & (found >= backward[node] - limit)]
            if found.size:
                backward[driver] = float(found[-1])
                queue.append(driver)
    if start not in backward:
        raise JitterError(f"the edge at {', '.join(ends)} is not traced back to {start}")

    forward, queue = {start: backward[start]}, [start]
    while queue:
        node = queue.pop(0)
        if node in ends:
            continue
        for driven in sorted(links.get(node, ())):
            if driven in forward or driven in quiet:
                continue
            found = times(driven)
            found = found[(found > forward[node]) & (found <= forward[node] + limit)]
            if found.size:
                forward[driven] = float(found[0])
                queue.append(driven)
    path = [(node, time) for node, time in backward.items() if forward.get(node) == time]
    missing = [end for end in ends if end not in dict(path)]
    if missing:
        raise JitterError(f"{', '.join(missing)} not reached forward from {start}")
    return sorted(path, key=lambda item: item[1])


def divider_deck(header, netlist, vdd, state, divide, stop, ref_at=None, ports=None):
    """pll_top with its ring at the lock state, the pump parked, fb_rst released at RELEASE_AT.

    With ref_at, one reference edge arrives then; without, the reference stays low and the first
    feedback edge after the release runs into the PFD alone.
    """
    ring_range, band, code, pump_range = state
    ports = ports or top_ports()
    levels = {"pd_n": 1, "fast": 0, "park": 1, "out_en": 0, "mon_rst": 1, "ref_en": 1}
    for bit in range(8):
        levels[f"code{bit}"] = (code >> bit) & 1
    for bit in range(4):
        levels[f"band{bit}"] = (band >> bit) & 1
    for bit in range(3):
        levels[f"pdiv{bit}"] = (divide // 4 >> bit) & 1
        levels[f"sdiv{bit}"] = (divide % 4 >> bit) & 1
    for bit in range(2):
        levels[f"range{bit}"] = (ring_range >> bit) & 1
        levels[f"pump_range{bit}"] = (pump_range >> bit) & 1
    # ref_gated: the logic flop's clock pin, behind the gate's tap buffer
    loads = {"early": "10f", "fb": "10f", "clk_out": "50f", "mon": "5f", "vctrl": None, "ref_gated": "2f"}

    lines, connections = [], []
    for port in ports:
        if port in ("vdd", "vss"):
            connections.append("vdd" if port == "vdd" else "0")
            continue
        connections.append(port)
        if port in levels:
            lines += [f"v{port}_drive {port}_drive 0 {vdd * levels[port]:g}",
                      f"r{port}_drive {port}_drive {port} {DATA_OHM:g}"]
        elif port in loads:
            if loads[port]:
                lines.append(f"cload_{port} {port} 0 {loads[port]}")
        elif port not in ("ref", "fb_rst"):
            raise JitterError(f"pll_top port {port} has no drive or load in the dividers deck")
    lines = ["* jitter estimate: edge path of the dividers, retime and PFD (estimate)",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{TOP_NETLIST}"',
             f'.include "{ngspice.kit_file(ngspice.KIT_CELLS)}"', "", f"vsup vdd 0 {vdd:g}", ""] + lines

    edge = _pwl([(0.0, 0.0), (stop, 0.0)])
    if ref_at is not None:
        edge = _pwl([(0.0, 0.0), (ref_at, 0.0), (ref_at + EDGE_S, vdd), (stop, vdd)])
    release = _pwl([(0.0, vdd), (RELEASE_AT, vdd), (RELEASE_AT + EDGE_S, 0.0), (stop, 0.0)])
    lines += ["", f"vref_source ref_source 0 {edge}", f"rref_source ref_source ref_pin {SOURCE_OHM:g}",
              "xref_buffer ref_pin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
              "cw_ref_pin ref_pin 0 5f", "cw_ref ref 0 15f",
              f"vrst_drive fb_rst_drive 0 {release}", f"rrst_drive fb_rst_drive fb_rst {DATA_OHM:g}",
              "", "xtop " + " ".join(connections) + " pll_top",
              f"istart 0 xtop.xring.n0 {_pwl(_start_kick())}"]
    return lines


def divider_run_deck(lines, name, stop):
    step = 1 / (CARRIER_HZ * ISF_STEPS)
    return "\n".join(lines + ["", ".option method=trap klu", ".control", "set num_threads=1",
                              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"write {name}.raw", ".endc",
                              ".end"]) + "\n"


# a plain SPICE number with an optional scale and unit (3f, 420000u, 4.07e-14, 1k); anything else
# (an expression, a parameter's name) would need the hierarchy the path-only deck leaves behind
PLAIN_VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)


def device_line(device, number):
    """A flat ngspice line for a flattened device, named by its number and hierarchical name.

    Raises when a value is not a plain number.
    """
    for word in device.params:
        value = word.split("=", 1)[-1]
        if not PLAIN_VALUE.fullmatch(value):
            raise JitterError(f"{device.name}: value {word!r} is not a plain number; the flat line cannot resolve it")
    if device.model in ("r", "c"):
        if not device.params:
            raise JitterError(f"{device.name}: no value for the {device.model.upper()} element")
        letter, model = device.model, []
    else:
        letter, model = "x", [device.model]
    name = f"{letter}{number}_" + re.sub(r"[^a-z0-9_]", "_", device.name.lower())
    return " ".join([name] + list(device.nodes) + model + list(device.params))


def path_devices(devices, nodes, sourced=()):
    """The devices with a terminal on any of the nodes.

    Raises on a node that no device touches, and on one that a source of the bench touches (`sourced`):
    the snapshot holds devices only, so such a source would be left out.
    """
    touching = [device for device in devices if set(device.nodes) & set(nodes)]
    reached = {node for device in touching for node in device.nodes}
    untouched = sorted(set(nodes) - reached)
    if untouched:
        raise JitterError(f"no device touches path node {', '.join(untouched)}")
    driven = sorted(set(nodes) & set(sourced))
    if driven:
        raise JitterError(f"a source of the bench touches path node {', '.join(driven)}")
    return touching


def snapshot_deck(header, vdd, devices, events, forced, label):
    """The devices on the path, each terminal held at its node's value at each event.

    Each event's node gives its capacitance (AC current at AC_PROBE_HZ) and its noise current.
    """
    # Every terminal of a device on the path is forced, so only the devices on an event's node can put
    # current or noise into that node's source: the rest of the circuit, present or not, changes
    # neither figure, and leaving it out makes each pass a few devices instead of the whole pll_top.
    held = set(forced) | {"0", "vdd"}
    for device in devices:
        loose = sorted(set(device.nodes) - held)
        if loose:
            raise JitterError(f"{device.name}: terminal {', '.join(loose)} is not held in the snapshot")
    index = {node: number for number, node in enumerate(forced)}
    text = [f"* jitter estimate: {label} edge path, the devices on it held at each event (estimate)",
            f'.include "{header}"', "", f"vsup vdd 0 {vdd:g}", ""]
    text += [device_line(device, number) for number, device in enumerate(devices)]
    text += ["", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    text += [f"vforce{number} {node} 0 dc {events[0][2][node]:.6f}" for number, node in enumerate(forced)]
    text += [f"hsense{number} sense{number} 0 vforce{index[node]} 1" for number, (node, _, _) in enumerate(events)]
    text += ["", ".option sparse", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, (node, _, values) in enumerate(events):
        text += [f"alter vforce{index[name]} dc = {values[name]:.6f}" for name in forced]
        probe = f"vforce{index[node]}"
        text += [f"alter @{probe}[acmag] = 1", f"ac lin 1 {AC_PROBE_HZ:g} {AC_PROBE_HZ:g}",
                 f"let cap_{number} = abs(imag(v(sense{number}))) / (2 * pi * {AC_PROBE_HZ:g})",
                 f"print cap_{number}", f"alter @{probe}[acmag] = 0", "destroy all",
                 f"noise v(sense{number}) vnoise_in dec 4 {NOISE_START_HZ:g} {RING_STOP_HZ:g} 1",
                 "setplot noise1", f"wrdata jitter_edge_{label}_{number}.txt onoise_spectrum", "destroy all"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def _node_crossings(data, vdd):
    found = {}
    for name, values in data.items():
        if name == "time" or "#branch" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if np.ptp(values) < SWING_SHARE * vdd:
            continue
        both = [measure.edges(data["time"], values, vdd / 2, direction, SWING_SHARE * vdd)
                for direction in ("rise", "fall")]
        found[node] = np.sort(np.concatenate(both))
    return found


def _vector(data, node):
    for key in (node, f"v({node})"):
        if key in data:
            return data[key]
    raise JitterError(f"node {node} is not in the run's vectors")


def _slew(time, values, at):
    index = int(np.clip(np.searchsorted(time, at), 2, time.size - 3))
    span = slice(index - 2, index + 2)
    return float(np.polyfit(time[span], values[span], 1)[0])


def _divider_edges(folder, header, netlist, vdd, state, f_ref, log):
    """Per-edge noise of each node that carries the FB edge (ring phase1 to dn, dnb) or the REF edge.

    The FB edge is counted from the ring's phase1 buffer on, the REF edge from the reference's entry
    into the IP on. Each run traces its path from the waveforms and the flattened netlist, then holds
    the devices on the path at each node's crossing for its capacitance and noise current.
    """
    divide = int(round(CARRIER_HZ / f_ref))
    ports = top_ports()
    subcircuits = read_subcircuits([netlist, TOP_NETLIST, ngspice.kit_file(ngspice.KIT_CELLS)])

    runs = (("ref", REF_AT, REF_AT + REF_WINDOW, "ref", ("xtop.up", "xtop.upb"), REF_AT, False),
            ("fb", None, RELEASE_AT + (divide + FB_SPARE_CYCLES) / CARRIER_HZ, "xtop.phase1",
             ("xtop.dn", "xtop.dnb"), RELEASE_AT, True))
    nodes, edges, frequency = [], [], None
    for label, ref_at, stop, start, ends, after, counted in runs:
        lines = divider_deck(header, netlist, vdd, state, divide, stop, ref_at, ports)
        devices, sourced = deck_devices(subcircuits, lines)
        # the edge is traced through the IP's devices; the bench's loads on its ports still go in the snapshot
        ip = [device for device in devices if device.name.startswith("xtop.")]
        links = device_links(ip)
        name = f"jitter_edges_{label}"
        _run(folder, name, divider_run_deck(lines, name, stop), log, [f"{name}.raw"])
        data = rawfile.read_raw(folder / f"{name}.raw")
        # the run keeps every node, tens of megabytes, and only the snapshots below are needed
        (folder / f"{name}.raw").unlink()
        path = trace_path(links, _node_crossings(data, vdd), start, ends, after)
        if not counted:
            path = path[1:]
        gates = gate_nodes(ip) | set(ends)
        path = [(node, at) for node, at in path if node in gates]
        if not path:
            raise JitterError(f"no IP node carries the {label} edge")

        on_path = path_devices(devices, {node for node, _ in path}, sourced)
        forced = sorted({node for device in on_path for node in device.nodes} - {"0", "vdd"})
        time = data["time"]
        waves = {node: _vector(data, node) for node in forced}
        events = [(node, at, {other: float(np.interp(at, time, waves[other])) for other in forced})
                  for node, at in path]
        outputs = [f"jitter_edge_{label}_{number}.txt" for number in range(len(events))]
        figures = _run(folder, f"{name}_noise", snapshot_deck(header, vdd, on_path, events, forced, label), log, outputs)
        for number, (node, at, _) in enumerate(events):
            key = f"cap_{number}"
            if key not in figures:
                raise JitterError(f"{name}_noise: no capacitance printed for {node}")
            frequency, spectra = read_spectra(folder / outputs[number])
            if "onoise_spectrum" not in spectra:
                raise JitterError(f"{outputs[number]}: no onoise_spectrum")
            slew = _slew(time, waves[node], at)
            sigma, delay_density = edge_timing(frequency, spectra["onoise_spectrum"], figures[key], slew, vdd)
            edges.append((sigma, delay_density))
            nodes.append({"edge": label, "node": node, "time_s": at, "slew_v_per_s": slew,
                          "capacitance_f": figures[key], "sigma_s": sigma})
    if frequency is None:
        raise JitterError("no edge node was measured")
    return frequency, detector_time_noise(frequency, edges, f_ref), nodes


# -----------------------------------------------------------------------------
# Estimate
# -----------------------------------------------------------------------------
def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(folder, name, text, log, outputs=()):
    # a file left by an earlier run must never stand in for this run's
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    before = _cpu()
    try:
        figures = ngspice.run(folder, name, text, minutes=RUN_MINUTES)
    except ngspice.SimulationError as error:
        raise JitterError(str(error)) from None
    log.append((name, _cpu() - before))
    return figures


def _sensitivities(folder, header, netlist, vdd, state, log):
    """Ring frequency, and fractional frequency per volt on the sum node and on pbias, from one transient."""
    period = 1 / CARRIER_HZ
    for _ in range(2):
        text, starts, length = sense_deck(header, netlist, vdd, state, period)
        _run(folder, "jitter_sense", text, log, ["jitter_sense.raw"])
        data = rawfile.read_raw(folder / "jitter_sense.raw", ["xring.n0", "iout", "xring.pbias"])
        rises = measure.edges(data["time"], data["xring.n0"], vdd / 2)
        segments = []
        for start in starts:
            inside = rises[(rises > start + SENSE_SETTLE) & (rises < start + length)]
            if inside.size < SENSE_CYCLES:
                break
            first, last = inside[0], inside[SENSE_CYCLES - 1]
            segments.append({"f": (SENSE_CYCLES - 1) / (last - first),
                             "sum": measure.average(data["time"], data["iout"], first, last),
                             "pbias": measure.average(data["time"], data["xring.pbias"], first, last)})
        if len(segments) == 4:
            break
        # a first guess far from the ring's period leaves windows short; one rerun with the measured one
        if rises.size < 3:
            raise JitterError("the ring did not start in the sensitivity run")
        period = float(np.median(np.diff(rises[rises > SENSE_START])))
    else:
        raise JitterError("the sensitivity run's windows hold too few ring cycles")

    base = segments[0]
    f_ring = base["f"]
    change = [{key: segment[key] - base[key] for key in ("sum", "pbias")} | {"y": segment["f"] / f_ring - 1}
              for segment in segments[1:]]
    into_sum, into_pbias, offset = change
    if abs(into_pbias["pbias"]) < 1e-5 or abs(into_sum["sum"]) < 1e-5:
        raise JitterError("the test currents did not move the sum node or pbias")
    per_pbias = into_pbias["y"] / into_pbias["pbias"]
    per_sum = (into_sum["y"] - per_pbias * into_sum["pbias"]) / into_sum["sum"]
    predicted = per_sum * offset["sum"] + per_pbias * offset["pbias"]
    kv_ring = offset["y"] / OFFSET_V
    if not all(math.isfinite(value) for value in (per_sum, per_pbias, kv_ring, f_ring)):
        raise JitterError("a ring sensitivity is not finite")
    if abs(predicted / offset["y"] - 1) > KV_TOLERANCE:
        raise JitterError(f"the sum node and pbias sensitivities give {predicted / OFFSET_V:.3g}/V for vctrl, "
                          f"the run {kv_ring:.3g}/V: the ring is not referred well by these two nodes")
    return {"f_ring": f_ring, "period": 1 / f_ring, "sum": per_sum, "pbias": per_pbias, "kv_ring": kv_ring,
            "kv_predicted": predicted / OFFSET_V}


def _isf(folder, header, netlist, vdd, state, period, log):
    runs = {}
    for kicked in (False, True):
        text, times, stop = isf_deck(header, netlist, vdd, state, period, kicked)
        name = "jitter_isf_kick" if kicked else "jitter_isf_ref"
        _run(folder, name, text, log, [f"{name}.raw"])
        runs[kicked] = rawfile.read_raw(folder / f"{name}.raw", ["xring.n0", "xring.n1", "xring.n2"])

    def crossings(data, start):
        found = []
        for node in ("xring.n0", "xring.n1", "xring.n2"):
            for direction in ("rise", "fall"):
                edge_times = measure.edges(data["time"], data[node], vdd / 2, direction)
                found.append(edge_times[edge_times > start])
        return np.sort(np.concatenate(found))

    start = KICK_FIRST - 4 * period
    reference, kicked = pair_edges(crossings(runs[False], start), crossings(runs[True], start), stop, period)
    before = reference < times[0] - KICK_WIDTH
    if np.max(np.abs(kicked[before] - reference[before])) > 1e-15:
        raise JitterError("the kicked and unkicked runs differ before the first kick")

    rises_ref = measure.edges(runs[False]["time"], runs[False]["xring.n0"], vdd / 2)
    rises_ref = rises_ref[rises_ref > start]
    period = float(np.mean(np.diff(rises_ref)))
    drift = float(np.ptp(np.diff(rises_ref)))
    rises_kick = measure.edges(runs[True]["time"], runs[True]["xring.n0"], vdd / 2)
    phases = []
    for time in times:
        last = rises_kick[rises_kick <= time]
        if last.size == 0:
            raise JitterError(f"no n0 rising edge before the kick at {time:.6g} s")
        phases.append(((time - last[-1]) / period) % 1.0)
    phases, isf, spread = isf_from_edges(reference, kicked, times, phases, KICK_CHARGE, period)
    if spread > SETTLE_SHARE * np.max(np.abs(isf)) * KICK_CHARGE:
        raise JitterError(f"edge shifts spread by {spread:.3g} s after a kick: the ring had not settled")

    # bias points over one unkicked cycle, and each node's lag behind n0
    data = runs[False]
    origin = rises_ref[-2]
    points = [origin + index / BIAS_POINTS * period for index in range(BIAS_POINTS)]
    bias = [[float(np.interp(time, data["time"], data[f"xring.n{k}"])) for k in range(3)] for time in points]
    lags = []
    for k in range(3):
        node_rises = measure.edges(data["time"], data[f"xring.n{k}"], vdd / 2)
        later = node_rises[node_rises >= origin - 1e-15]
        lags.append(((later[0] - origin) / period) % 1.0)
    return {"phases": phases, "isf": isf, "spread": spread, "period": period, "drift": drift,
            "bias": bias, "lags": lags}


def _stage_devices(netlist):
    """Noise vector names of the ring's devices on each ring node (inverters, starving devices, bank switches).

    A bank switch is found through its MIM, whose first terminal is the ring
    node: an extracted bank's plates carry the extractor's own net names.
    """
    devices = subcircuit_devices(netlist, "ring")
    plates = [{nodes[1] for _, nodes, model in devices if "cap_mim" in model and nodes[0] == f"n{k}"}
              for k in range(3)]
    groups = [[] for _ in range(3)]
    for instance, nodes, model in devices:
        if "fet" not in model:
            continue
        channel = set(nodes[0:1] + nodes[2:3])
        for k in range(3):
            stage = {f"n{k}", f"top{k}", f"bot{k}"} | plates[k]
            if channel & stage:
                groups[k].append(f"onoise.m.xring.{instance}.m{model}")
    if not all(groups):
        raise JitterError("no ring stage devices found on a ring node")
    return groups


def _vref_devices(netlist):
    return {instance for instance, nodes, _ in subcircuit_devices(netlist, "bias") if set(nodes) & VREF_NODES}


def _slow_sources(folder, header, netlist, vdd, state, sensitivity, duty, stage_names, log):
    """S_y of pump, bias, DAC and ring mirrors through the ring current, pump states weighted by duty."""
    vref_devices = _vref_devices(netlist)
    stage = {name.split(".")[3] for names in stage_names for name in names}
    weighted, frequency, kv_noise = {}, None, []
    for pump_on, weight in ((False, 1 - duty), (True, duty)):
        text, name = slow_noise_deck(header, netlist, vdd, state, sensitivity, pump_on)
        _run(folder, name, text, log, [f"{name}.txt"])
        frequency, spectra = read_spectra(folder / f"{name}.txt")
        for key in ("onoise_spectrum", "inoise_spectrum"):
            if key not in spectra:
                raise JitterError(f"{name}: no {key}")
        kv_noise.append(float(spectra["onoise_spectrum"][0] / spectra["inoise_spectrum"][0]))
        totals = device_totals(spectra)
        if not totals:
            raise JitterError(f"{name}: no device noise vectors")
        for vector, density in totals.items():
            block, instance = device_path(vector)
            if block == "xcp" or (block == "xbias" and instance in vref_devices):
                source = "pump"
            elif block == "xbias":
                source = "bias"
            elif block == "xdac":
                source = "dac"
            elif block == "xring" and instance not in stage:
                source = "ring_mirrors"
            else:
                continue
            weighted[source] = weighted.get(source, 0.0) + weight * density ** 2
    for source in ("pump", "bias", "dac", "ring_mirrors"):
        if source not in weighted:
            raise JitterError(f"no noise vectors for {source}")
    return frequency, weighted, kv_noise


def _ring_stages(folder, header, netlist, vdd, state, ring, stage_names, log):
    """S_y of the ring's stage devices: noise currents at the bias points through the ISF."""
    outputs = [f"jitter_ring_{index}_{k}.txt" for index in range(BIAS_POINTS) for k in range(3)]
    _run(folder, "jitter_ring_noise", ring_noise_deck(header, netlist, vdd, state, ring["bias"], stage_names), log,
         outputs)
    gamma, amplitude, coverage = {}, {}, 1.0
    frequency = None
    for index in range(BIAS_POINTS):
        phase = index / BIAS_POINTS
        for k in range(3):
            frequency, spectra = read_spectra(folder / f"jitter_ring_{index}_{k}.txt")
            total = spectra.get("onoise_spectrum")
            if total is None:
                raise JitterError(f"jitter_ring_{index}_{k}: no total noise")
            listed = np.zeros_like(total)
            for name in stage_names[k]:
                if name not in spectra:
                    raise JitterError(f"jitter_ring_{index}_{k}: no noise vector {name}")
                amplitude.setdefault(name, np.zeros((BIAS_POINTS, frequency.size)))[index] = spectra[name]
                gamma.setdefault(name, np.zeros(BIAS_POINTS))[index] = isf_at(
                    ring["phases"], ring["isf"], phase - ring["lags"][k])
                listed += spectra[name] ** 2
            with np.errstate(divide="ignore", invalid="ignore"):
                share = np.where(total > 0, listed / total ** 2, 1.0)
            coverage = min(coverage, float(np.min(share)))
    if coverage < COVERAGE_LIMIT:
        raise JitterError(f"the listed stage devices carry only {coverage:.0%} of a ring node's noise")
    white_index = int(np.argmin(np.abs(np.log(frequency / (1 / ring["period"])))))
    return frequency, ring_frequency_noise(frequency, gamma, amplitude, white_index), coverage


def estimate(folder, header, netlist, vdd, params, plot=None):
    """Integrated random jitter at 1.0 GHz, 10 kHz to 25 MHz, by source, an estimate.

    Returns {"total_ps", "sources": {name: ps}, "bandwidth_hz", "phase_margin_deg"} with "label" set to
    "estimate" and the run's details. The reference's phase noise is not included (see reference_jitter).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise JitterError(f"{path}: no such file")
    if not (isinstance(vdd, (int, float)) and 1.0 < vdd < 2.5):
        raise JitterError(f"supply {vdd!r} V is not a core supply")
    checked = check_parameters(params)
    state = lock_state(params)
    log = []

    # on-time of each pump device a cycle: the reset pulse, and the offset for one of the two
    duty = (checked["reset_delay_s"] + abs(checked["detector_offset_s"]) / 2) * checked["f_ref_hz"]
    if not 0 < duty < 0.5:
        raise JitterError(f"pump duty {duty:.3g} from the reset pulse and offset is not a small fraction")

    try:
        stage_names = _stage_devices(netlist)
        sensitivity = _sensitivities(folder, header, netlist, vdd, state, log)
        if abs(sensitivity["f_ring"] / CARRIER_HZ - 1) > CARRIER_SPREAD:
            raise JitterError(f"range {state[0]}, band {state[1]}, code {state[2]} runs the ring at "
                              f"{sensitivity['f_ring'] / 1e9:.4f} GHz, not within {CARRIER_SPREAD:.0%} of 1.0 GHz")
        ring = _isf(folder, header, netlist, vdd, state, sensitivity["period"], log)
        slow_f, slow, kv_noise = _slow_sources(folder, header, netlist, vdd, state, sensitivity, duty, stage_names, log)
        ring_f, stages, coverage = _ring_stages(folder, header, netlist, vdd, state, ring, stage_names, log)
        edge_f, detector, edge_nodes = _divider_edges(folder, header, netlist, vdd, state, checked["f_ref_hz"], log)
    except measure.MeasureError as error:
        raise JitterError(f"waveform of a jitter run: {error}") from None

    grid = np.logspace(math.log10(ERROR_LOW_HZ), math.log10(checked["f_ref_hz"] / 2), GRID_POINTS)
    densities = {source: _loglog(slow_f, density, grid) for source, density in slow.items()}
    densities["ring_stages"] = _loglog(ring_f, stages, grid)
    densities["dac_truncation"] = truncation_noise(grid, checked)
    result = combine(grid, densities, checked, detector=_loglog(edge_f, detector, grid))
    for source, density in result["output"].items():
        if not np.all(np.isfinite(density)):
            raise JitterError(f"{source}: the output spectrum is not finite")

    details = {"state": {"range": state[0], "band": state[1], "code": state[2], "pump_range": state[3]},
               "f_ring_hz": sensitivity["f_ring"], "kv_ring_per_v": sensitivity["kv_ring"],
               "kv_referred_per_v": sensitivity["kv_predicted"], "kv_noise_deck_per_v": kv_noise,
               "per_v_sum": sensitivity["sum"], "per_v_pbias": sensitivity["pbias"],
               "isf_mean_s_per_c": float(np.mean(ring["isf"])),
               "isf_rms_s_per_c": float(np.sqrt(np.mean(ring["isf"] ** 2))),
               "isf_settle_spread_s": ring["spread"], "ring_period_spread_s": ring["drift"],
               "stage_noise_coverage": coverage, "pump_duty": duty, "error_rms_s": result["error_rms_s"],
               "bang_bang_per_s": result["bang_bang_per_s"],
               "edge_nodes": edge_nodes, "reference_gain_db": 20 * math.log10(CARRIER_HZ / checked["f_ref_hz"]),
               "reference_noise_bandwidth_hz": result["noise_bandwidth_hz"], "loop_gains": result["gains"],
               "cpu_s": {name: round(seconds, 1) for name, seconds in log},
               "cpu_total_s": round(sum(seconds for _, seconds in log), 1)}
    figures = {"label": LABEL, "total_ps": result["total_ps"], "sources": result["sources_ps"],
               "bandwidth_hz": result["bandwidth_hz"], "phase_margin_deg": result["phase_margin_deg"],
               "details": details}
    for key in ("total_ps", "bandwidth_hz", "phase_margin_deg"):
        if not math.isfinite(figures[key]):
            raise JitterError(f"{key} is not finite")
    if plot is not None:
        draw(plot, grid, result["output"], figures, os.environ.get("SIGNOFF_CORNER", ""))
    return figures


def combine(grid, densities, params, iterations=200, detector=None):
    """Shape each ring-referred S_y by the loop and integrate; the sense flop's gain is solved with the error.

    The sense flop's linearised gain is sqrt(2/pi) / sigma_e, where sigma_e is the rms FB - REF error from
    ERROR_LOW_HZ to fref/2, and that error depends on the gain through the loop, so the two are iterated.
    detector: excess-time density (s^2/Hz) of the edges at the detector, on the grid, as "dividers".
    """
    error_rms = 5e-12
    for _ in range(iterations):
        bang_bang = math.sqrt(2 / math.pi) / error_rms
        gains = loop_gains(params, bang_bang)
        loop = open_loop(grid, **gains)
        sources = dict(densities)
        sources["sign_loop"] = sign_loop_noise(grid, params)
        output = {source: output_time_noise(grid, density, loop) for source, density in sources.items()}
        total = sum(output.values())
        if detector is not None:
            output["dividers"] = np.asarray(detector, dtype=float) * closed_loop(loop)
            # the detector sees its own edge noise through 1 / (1 + L), not through the loop's pass band
            total = total + np.asarray(detector, dtype=float) / np.abs(1 + loop) ** 2
        updated = math.sqrt(np.trapezoid(total, grid))
        if not math.isfinite(updated) or updated <= 0:
            raise JitterError("the detector error is not finite")
        if abs(updated / error_rms - 1) < 1e-6:
            break
        error_rms = math.sqrt(error_rms * updated)
    else:
        raise JitterError("the sense flop gain and the detector error did not converge")

    bandwidth, margin = loop_figures(**gains)
    if margin <= 0:
        raise JitterError(f"the loop has {margin:.1f} degrees of phase margin, so the estimate has no steady state")
    sources_ps = {source: 1e12 * rms_jitter(grid, density) for source, density in output.items()}
    total_ps = math.sqrt(sum(value ** 2 for value in sources_ps.values()))
    noise_bandwidth = rms_jitter(grid, closed_loop(loop)) ** 2
    return {"output": output, "sources_ps": sources_ps, "total_ps": total_ps, "bandwidth_hz": bandwidth,
            "phase_margin_deg": margin, "error_rms_s": updated, "bang_bang_per_s": bang_bang,
            "noise_bandwidth_hz": noise_bandwidth, "gains": gains}


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------
def draw(path, grid, output, figures, corner=""):
    """Phase noise by source at 1.0 GHz in dBc/Hz against offset, titled as an estimate."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = (grid >= BAND_LOW_HZ * (1 - 1e-9)) & (grid <= BAND_HIGH_HZ * (1 + 1e-9))
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for source in SOURCES:
        if source in output:
            axes.semilogx(grid[band], dbc_from_time_noise(output[source][band]),
                          label=f"{source.replace('_', ' ')}, {figures['sources'][source]:.2f} ps", linewidth=1.2)
    total = sum(output.values())
    axes.semilogx(grid[band], dbc_from_time_noise(total[band]), color="black", linewidth=2,
                  label=f"total, {figures['total_ps']:.2f} ps")
    peak = float(np.max(dbc_from_time_noise(total[band])))
    axes.set_ylim(peak - 70, peak + 5)
    where = f", {corner}" if corner else ""
    axes.set_title(f"Phase noise by source at 1.0 GHz{where} (estimate)", fontsize=10)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if path.stat().st_size > 150_000:
        raise JitterError(f"{path} is {path.stat().st_size} bytes, over 150 kB")
