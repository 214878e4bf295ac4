#!/usr/bin/env python3
# =============================================================================
# supply.py            supply pushing on transistors and the loop through a supply pulse
# =============================================================================
"""Supply pushing of ring, bias and DAC at the N = 20 lock point, and the loop model through a pulse.

The loop is fitted at this corner. On transistors, ring, bias, DAC and pump
share one supply source through its impedance, with the codes held at the
lock point and vctrl on the pump's own Rp and Cr. Two static points, each
from its own operating point with the bias's gate filter bypassed and read 30
to 230 ns after the ring's start, give the pushing; a transient through the 20 mV step, read cycle by cycle
against the run held at the corner's supply, gives the fast part and, where
400 ns can show it, the slow part's time constant. A static point of the pump
gives its current's supply sensitivity.

The model's ring follows the transient's own fractional frequency, averaged in
5 ns bins, over the 400 ns it covers, and then joins the static value through
the slow part's time constant (the edge's length where the transient cannot
resolve it). Any supply waveform enters as ramps of the step's edge, each
taking the transient's waveform scaled to its rise.

The loop model with that supply response locks from reset to TRACK and takes
the 20 mV pulse. step_error_ps is the largest |FB - REF| over every REF rising
edge from the pulse's first edge to the run's end, each REF edge paired with
the divider's FB rising edge within half a period of it, nothing taken off.
lock_losses counts the lock flag's falls from the first edge until the error
has settled after the second: within the lock window (100 ps) for 16 cycles
and up to the next edge or the run's end.

In a run of its own, the model takes a 10 mV supply sine at the proportional
crossing from the same time after lock. sine_jitter_ps is the rms of the edge
error's component at the sine's frequency, fitted by least squares over 20 sine
periods after 5: the bang-bang integral path dithers with or without the sine,
so the difference of two runs' rms would mix that dither in; the fit needs no
second run. sine_error_peak_ps is the largest |FB - REF| in the same window.
"""

import math
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
for place in (ROOT / "benches", ROOT):
    sys.path.insert(0, str(place))

import ring as ring_bench  # noqa: E402
from model import loop  # noqa: E402
from pll import fit as fitting, measure, ngspice, rawfile  # noqa: E402

FIT_N        = 20
STEP_V       = 0.02
SUPPLY_EDGE  = 10e-9
SUPPLY_LOW   = 1.71
SUPPLY_HIGH  = 1.89
# the step's direction at each corner: up from the low end, down from the high end
DIRECTIONS   = {"tt": 1, "ss": 1, "ff": -1}

# transistor decks
SUPPLY_OHM   = 0.5         # supply source's own impedance into the blocks' rail
DATA_OHM     = 1e3
STEPS        = 50          # time steps a ring period
STATIC_STOP  = 230e-9
STATIC_FROM  = 30e-9       # vctrl on Rp and Cr and the ring's start settled
STEP_AT      = 60e-9
BEFORE_FROM  = 20e-9
AFTER_SPAN   = 400e-9      # read after the step's edge
FAST_SPAN    = 20e-9       # after the edge, where the fast part is read alone
# the transient's own waveform in the model: ring cycles averaged into bins of half the
# supply edge, and the slow part's approach to the static value sampled over 8 time constants
TABLE_BIN    = 5e-9
TAIL_POINTS  = 40
TAIL_SPAN    = 8
# A held run's shift against the base wanders by up to 0.1% in 10 ns bins at tt
# (vref moves by 1 mV over some 40 ns in both runs, and apart once they differ);
# its halves may differ by a fifth of the shift, or by DRIFT_FLOOR.
DRIFT_SHARE  = 0.2
DRIFT_FLOOR  = 3e-4

# loop model
PULSE_AT     = loop.RESET_END + loop.COLD_LIMIT + 2e-6
# the error settled within 14 us of each edge at tt and 34 us at ss; an error
# not settled by the next edge or the run's end fails the bench
PULSE_SPACING = 50e-6
SETTLE_SPAN  = 50e-6
# a sine on the supply at the proportional crossing, from the pulse's time in its own run
SINE_V       = 0.01
SINE_SETTLE  = 5           # sine periods before the read
SINE_READ    = 20          # sine periods read


class SupplyError(RuntimeError):
    """A run or a waveform that cannot give a supply figure."""


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def show(name, value, unit=""):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value)):
        raise SupplyError(f"figure {name} is not a number: {value!r}")
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""))


# -----------------------------------------------------------------------------
# Corner and step
# -----------------------------------------------------------------------------
def corner_name(header, folder):
    """The corner from signoff's environment, else the header's first line, else the run folder."""
    if os.environ.get("SIGNOFF_CORNER"):
        return os.environ["SIGNOFF_CORNER"]
    first = Path(header).read_text().split("\n", 1)[0].split()
    if len(first) == 2 and first[0] == "*":
        return first[1]
    return Path(folder).name


def step_for(corner, vdd):
    """The signed supply step at a corner; the step must stay inside 1.71 to 1.89 V."""
    if corner not in DIRECTIONS:
        raise SupplyError(f"no step direction is set for corner {corner!r}")
    step = DIRECTIONS[corner] * STEP_V
    if not (SUPPLY_LOW - 1e-9 <= min(vdd, vdd + step) and max(vdd, vdd + step) <= SUPPLY_HIGH + 1e-9):
        raise SupplyError(f"a step of {step * 1e3:+g} mV from {vdd:g} V leaves {SUPPLY_LOW} to {SUPPLY_HIGH} V")
    return step


# -----------------------------------------------------------------------------
# Transistor deck: ring, bias, DAC and idle pump on one supply
# -----------------------------------------------------------------------------
def transistor_deck(header, netlist, title, vdd, supply, point, stop, step, saves, bypass=False):
    """Ring, bias, DAC and pump from `supply` (a source's value) through its impedance, codes held at `point`.

    point is (range, band, code, pump range). Every control bit ties to the rail or to ground
    through DATA_OHM, so a high bit follows the supply as a gate on it would. The
    pump idles (UP and DN low, not parked), so vctrl sits on vref through its Rp
    with Cr to ground. With bypass the bias's gate filter is bypassed, as in start-up.
    """
    ring_range, band, code, pump_range = point
    # Where the two ranges agree the pump's range inputs share the ring's ties.
    # Each pair on ties of its own changed the static points at ss by 0.08% of
    # the ring's frequency, and at tt left them unsettled, in an equal circuit.
    pump = "range" if pump_range == ring_range else "pump_range"
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "",
             f"vsupply supply 0 {supply}",
             f"rsupply supply vdd {SUPPLY_OHM:g}",
             f"rpd     vdd pd_n {DATA_OHM:g}",
             f"rfast   fast {'vdd' if bypass else '0'} {DATA_OHM:g}",
             "xbias   vdd 0 pd_n fast vref icp iring idac bias",
             "xdac    vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout dac",
             "xring   vdd 0 vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2 ring",
             f"xcp     vdd 0 up upb dn dnb park {pump}0 {pump}1 icp vref vctrl cp",
             ""]
    controls = [("range", ring_range, 2), ("band", band, 4), ("code", code, 8)]
    if pump != "range":
        controls.append(("pump_range", pump_range, 2))
    for name, value, count in controls:
        for bit in range(count):
            rail = "vdd" if (value >> bit) & 1 else "0"
            lines.append(f"r{name}{bit} {rail} {name}{bit} {DATA_OHM:g}")
    for name, rail in (("up", "0"), ("upb", "vdd"), ("dn", "0"), ("dnb", "vdd"), ("park", "0")):
        lines.append(f"r{name} {rail} {name} {DATA_OHM:g}")

    # start kick and output loads, as the ring bench's; wires as in pll_top
    lines += ["", *ring_bench.kick_and_loads(vdd)]
    lines += ["cw_vref  vref  0 30f", "cw_vctrl vctrl 0 20f", "cw_icp   icp   0 20f", "cw_iring iring 0 20f",
              "cw_idac  idac  0 20f", "",
              ".option method=trap klu bypass=1",
              ".control",
              "set num_threads=1",
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"write {title}.raw {' '.join(saves)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_pwl(vdd, step, at, stop):
    return (f"pwl(0 {vdd:.6g} {at:.6g} {vdd:.6g} {at + SUPPLY_EDGE:.6g} {vdd + step:.6g} "
            f"{stop:.6g} {vdd + step:.6g})")


# -----------------------------------------------------------------------------
# Ring period sequence
# -----------------------------------------------------------------------------
def periods(time_axis, level, threshold):
    """Rising-edge times and the period that each pair of them spans: (midpoints, periods)."""
    rises = measure.edges(time_axis, level, threshold, "rise")
    if rises.size < 3:
        raise SupplyError(f"the ring gave {rises.size} rising edges; it did not run")
    return 0.5 * (rises[1:] + rises[:-1]), np.diff(rises)


def window_frequency(middles, lengths, start, stop):
    """Mean frequency over the whole periods inside [start, stop]: periods counted over their time."""
    inside = (middles - lengths / 2 >= start) & (middles + lengths / 2 <= stop)
    if np.count_nonzero(inside) < 4:
        raise SupplyError(f"fewer than 4 ring periods between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return np.count_nonzero(inside) / np.sum(lengths[inside])


def static_shift(run, base, start, stop, share=DRIFT_SHARE, floor=DRIFT_FLOOR):
    """Fractional frequency of a held run against a base run over [start, stop], and the change between halves.

    Each run is (midpoints, periods) from its own operating point. Both drift alike as the ring's
    start settles, so their ratio is read; a ratio whose halves differ by more than `share` of
    it, or than `floor` where that is larger, raises.
    """
    half = 0.5 * (start + stop)
    shifts = [window_frequency(*run, low, high) / window_frequency(*base, low, high) - 1
              for low, high in ((start, stop), (start, half), (half, stop))]
    if abs(shifts[2] - shifts[1]) > max(share * abs(shifts[0]), floor):
        raise SupplyError(f"the frequency shift moves from {shifts[1]:+.3e} to {shifts[2]:+.3e} between the halves of "
                          f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns; it had not settled")
    return shifts[0], shifts[2] - shifts[1]


def shift_sequence(run, base):
    """Cycle-by-cycle fractional frequency of a run against a base run: (midpoints, shifts).

    The base's period is interpolated at each of the run's midpoints, inside the base's record.
    """
    middles, lengths = (np.asarray(values, dtype=float) for values in run)
    base_middles, base_lengths = (np.asarray(values, dtype=float) for values in base)
    if middles.size < 2 or base_middles.size < 2 or middles.size != lengths.size or base_middles.size != base_lengths.size:
        raise SupplyError("a shift sequence needs two or more periods in each run")
    inside = (middles >= base_middles[0]) & (middles <= base_middles[-1])
    return middles[inside], np.interp(middles[inside], base_middles, base_lengths) / lengths[inside] - 1


def ramp(time_axis, at, edge):
    """The supply step's shape, 0 before `at` to 1 after `at + edge`, linear between."""
    return np.clip((np.asarray(time_axis, dtype=float) - at) / edge, 0.0, 1.0)


def lagged_ramp(time_axis, at, edge, tau):
    """A first-order lag of time constant tau driven by ramp(at, edge), in closed form."""
    since = np.asarray(time_axis, dtype=float) - at
    during = np.clip(since, 0.0, edge)
    rising = (during - tau * (1 - np.exp(-during / tau))) / edge
    after = since > edge
    late = np.where(after, since - edge, 0.0)
    settled = 1 - tau / edge * (np.exp(-late / tau) - np.exp(-since.clip(min=0) / tau))
    return np.where(since <= 0, 0.0, np.where(after, settled, rising))


def step_response(times, shifts, at, edge, static):
    """Fast part and slow time constant of a fractional frequency response to a supply ramp.

    The response is fast * ramp + (static - fast) * lag(ramp, tau): the fast part follows the
    supply within the edge, and the slow part takes the rest to the static value through a
    first-order lag. Fitted by least squares over the samples given; returns (fast, tau, rms).
    tau is None when the slow part is too small against the residual to be resolved.
    """
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if times.size != shifts.size or times.size < 8 or not np.all(np.isfinite(shifts)) or not math.isfinite(static):
        raise SupplyError("a step response needs 8 or more finite samples and a finite static value")
    if times.min() >= at or times.max() <= at + edge:
        raise SupplyError("a step response needs samples before the step and after its edge")
    after = times > at + edge
    span = times[after].max() - (at + edge)
    fast_guess = float(np.median(shifts[after & (times < at + edge + min(FAST_SPAN, span))]))

    def residual(values):
        fast, log_tau = values
        tau = math.exp(log_tau)
        return fast * ramp(times, at, edge) + (static - fast) * lagged_ramp(times, at, edge, tau) - shifts

    start = [fast_guess, math.log(max(span, 10 * edge))]
    found = optimize.least_squares(residual, start, bounds=([-np.inf, math.log(edge / 10)], [np.inf, math.log(1e-3)]))
    fast, tau = float(found.x[0]), float(math.exp(found.x[1]))
    rms = float(np.sqrt(np.mean(found.fun ** 2)))
    # the slow part moves by (static - fast) (1 - exp(-span / tau)) inside the record
    seen = abs(static - fast) * (1 - math.exp(-span / tau))
    if seen > 4 * rms:
        return fast, tau, rms
    # unresolved: the fast part alone, its least-squares level over the record
    shape = ramp(times, at, edge)
    fast = float(shape @ shifts / (shape @ shape))
    return fast, None, float(np.sqrt(np.mean((fast * shape - shifts) ** 2)))


# -----------------------------------------------------------------------------
# The transient's waveform as the model's supply response
# -----------------------------------------------------------------------------
def response_table(times, shifts, at, edge, static, tau, width=TABLE_BIN, floor=DRIFT_FLOOR):
    """The fractional frequency response to the supply ramp at `at`: (times from `at`, shifts).

    Over the transient's record the ring cycles are averaged in bins of `width` from `at`, each
    a point at its bin's middle, after a point of 0 at the ramp's start. After the record the
    shift joins the static value as static + (last - static) exp(-t / tau), sampled over
    TAIL_SPAN time constants, and holds it; tau None takes the edge as the time constant. The cycles before
    the ramp must stay within `floor` of 0 (the run and its base are alike there), and every bin
    must hold a cycle.
    """
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if (times.size != shifts.size or times.size < 8 or not np.all(np.isfinite(times))
            or not np.all(np.isfinite(shifts)) or np.any(np.diff(times) <= 0)):
        raise SupplyError("a transient's waveform needs 8 or more finite shifts at increasing times")
    if not (math.isfinite(static) and math.isfinite(edge) and edge > 0 and math.isfinite(width) and width > 0):
        raise SupplyError("a transient's waveform needs a finite static value and a positive edge and bin")
    if tau is not None and not (math.isfinite(tau) and tau > 0):
        raise SupplyError(f"the slow part's time constant {tau!r} is not a positive time")
    before = shifts[times < at]
    if before.size < 4 or np.max(np.abs(before)) > floor:
        raise SupplyError(f"the run does not stay within {floor:.1e} of its base before the step")
    count = int(math.floor((times[-1] - at) / width))
    if count * width < 2 * edge:
        raise SupplyError(f"the transient's record ends {(times[-1] - at) * 1e9:.1f} ns after the step; "
                          f"it does not show the edge")
    bins = np.floor((times - at) / width).astype(int)
    inside = (bins >= 0) & (bins < count)
    held = np.bincount(bins[inside], minlength=count)
    if np.any(held == 0):
        raise SupplyError(f"no ring cycle {np.argmax(held == 0) * width * 1e9:.1f} ns after the step; the record has a gap")
    means = np.bincount(bins[inside], weights=shifts[inside], minlength=count) / held
    offsets = [0.0, *((np.arange(count) + 0.5) * width)]
    values = [0.0, *means]
    lag = tau if tau is not None else edge
    tail = np.linspace(0, TAIL_SPAN, TAIL_POINTS + 1)[1:]
    offsets += list(offsets[-1] + lag * tail)
    values += list(static + (means[-1] - static) * np.exp(-tail))
    offsets.append(offsets[-1] + lag)
    values.append(static)
    return np.array(offsets), np.array(values)


def ramp_sum(table, knots, rises, at):
    """Fractional shift at the times `at` of a supply of ramps: sum of rise * table(t - knot).

    Each ramp starts at its knot and moves the supply by its rise over the table's edge; the
    table holds the response to a unit rise, 0 before its first time and its last value after it.
    """
    offsets, values = (np.asarray(part, dtype=float) for part in table)
    at = np.asarray(at, dtype=float)
    total = np.zeros(at.size)
    for knot, rise in zip(knots, rises):
        total += rise * np.interp(at - knot, offsets, values, left=0.0, right=values[-1])
    return total


def pwl(times, values):
    """An ngspice pwl() value of points at increasing times."""
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in zip(times, values)) + ")"


def pulse_shift(table, step, first, second, stop):
    """The ring's shift through the supply pulse of `step`, its ramps from `first` and `second`, as points."""
    offsets = np.asarray(table[0], dtype=float)
    at = np.unique(np.concatenate([[0.0, stop], first + offsets, second + offsets]))
    at = at[at <= stop]
    return at, ramp_sum(table, [first, second], [step, -step], at)


def sine_shift(table, amplitude, frequency, start, stop, edge=SUPPLY_EDGE):
    """The ring's shift through a supply sine from `start`, as points every `edge`.

    The sine is taken as ramps of one edge each between its values every `edge`, for which the
    table's ramp response holds as it is.
    """
    knots = start + edge * np.arange(int(math.ceil((stop - start) / edge)) + 1)
    supply = amplitude * np.sin(2 * math.pi * frequency * (knots - start))
    at = np.concatenate([[0.0], knots, [knots[-1] + edge]])
    return at, ramp_sum(table, knots, np.diff(supply, append=supply[-1]), at)


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------
def run_deck(folder, name, text, minutes=20):
    ngspice.run(folder, name, text, minutes=minutes)
    try:
        return rawfile.read_raw(Path(folder) / f"{name}.raw")
    except (measure.MeasureError, OSError, ValueError) as error:
        raise SupplyError(f"{name}.raw: {error}") from None


def ring_step(guess_hz):
    return 1 / (STEPS * guess_hz)


def ring_run(folder, header, netlist, vdd, name, supply, point, stop, guess_hz, bypass=False):
    """A transistor run from its own operating point: the ring's (midpoints, periods), and the rail and vref."""
    text = transistor_deck(header, netlist, name, vdd, supply, point, stop, ring_step(guess_hz),
                           ["v(p0)", "v(vdd)", "v(vref)", "v(vctrl)"], bypass)
    data = run_deck(folder, name, text, minutes=30)
    threshold = 0.5 * float(np.median(data["v(vdd)"]))
    return periods(data["time"], data["v(p0)"], threshold), data


def pump_point(folder, header, netlist, supply, pump_range):
    """The pump's UP and DN currents at a held supply and pump range, through the fit's detector deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(header).read_text().split("\n")
    found = [index for index, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(found) != 1:
        raise SupplyError(f"{header} does not set vdd once with .param")
    lines[found[0]] = f".param vdd={supply:.6g}"
    moved = folder / "header.spice"
    moved.write_text("\n".join(lines))
    try:
        values = fitting.measure_pump_and_detector(folder, moved, netlist, supply, {"pump"}, pump_range)
    except (fitting.FitError, measure.MeasureError) as error:
        raise SupplyError(f"pump at {supply:g} V: {error}") from None
    return values["icp_up_a"], values["icp_dn_a"]


# -----------------------------------------------------------------------------
# Loop model through the pulse
# -----------------------------------------------------------------------------
def pulse_source(step, first, second):
    """The model's supply deviation: 0, then `step` from `first` to `second`, SUPPLY_EDGE edges."""
    return (f"pwl(0 0 {first:.9g} 0 {first + SUPPLY_EDGE:.9g} {step:.6g} {second:.9g} {step:.6g} "
            f"{second + SUPPLY_EDGE:.9g} 0)")


def settle_edge(ref_edges, errors, start, stop, window=loop.LOCK_WINDOW, cycles=loop.LOCK_CYCLES):
    """The REF edge from which every |error| up to `stop` stays within the window, among edges after `start`.

    There must be `cycles` such edges before `stop`. None when the error is outside the window
    at the last edge before `stop`, or it came inside too late to show `cycles` edges.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.size != errors.size or not np.all(np.isfinite(errors)):
        raise SupplyError("settling needs one finite error for each REF edge")
    inside = (ref_edges > start) & (ref_edges < stop)
    if np.count_nonzero(inside) < cycles:
        raise SupplyError(f"fewer than {cycles} REF edges between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    times, values = ref_edges[inside], np.abs(errors[inside])
    outside = np.flatnonzero(values > window)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - first < cycles:
        return None
    return float(times[first])


def falls(time_axis, level, start, stop):
    """Falls of a 0/1 waveform of vertical steps inside (start, stop]."""
    time_axis, level = np.asarray(time_axis, dtype=float), np.asarray(level, dtype=float)
    if time_axis.size != level.size or time_axis.size < 2:
        raise SupplyError("a flag needs a waveform of two or more points")
    high = level > 0.5
    down = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    return int(np.count_nonzero((time_axis[down] > start) & (time_axis[down] <= stop)))


def pulse_figures(ref_edges, fb_edges, lock_wave, first, second, stop):
    """Step error, lock losses and settling of a supply pulse with edges at `first` and `second`.

    Each REF edge pairs with its FB edge; the step error is the largest |FB - REF| of the REF
    edges from the first supply edge to the end of the run, with nothing taken off. The error
    must have settled within the lock window before the second edge and before the run's end.
    Lock losses are the lock flag's falls from the first edge until the error has settled after
    the second.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    used = ref_edges[(ref_edges > first - loop.LOCK_CYCLES * loop.PERIOD) & (ref_edges < stop - loop.PERIOD / 2)]
    errors = measure.edge_errors(used, fb_edges)
    before = used < first
    if np.count_nonzero(before) < loop.LOCK_CYCLES or np.max(np.abs(errors[before])) > loop.LOCK_WINDOW:
        raise SupplyError("the loop was not in lock, within the lock window, before the supply pulse")
    settled_first = settle_edge(used, errors, first, second)
    if settled_first is None:
        raise SupplyError(f"the error had not settled {(second - first) * 1e6:g} us after the pulse's first edge, "
                          "before its second")
    settled_second = settle_edge(used, errors, second, stop)
    if settled_second is None:
        raise SupplyError(f"the error had not settled {(stop - second) * 1e6:g} us after the pulse's second edge")
    through = used >= first
    worst = int(np.argmax(np.abs(np.where(through, errors, 0.0))))
    lock_time, lock_level = lock_wave
    index = np.searchsorted(lock_time, first, side="right") - 1
    return {
        "step_error_ps": abs(errors[worst]) * 1e12,
        "step_error_signed_ps": errors[worst] * 1e12,
        "step_error_at_us": (used[worst] - first) * 1e6,
        "error_before_ps": np.max(np.abs(errors[before])) * 1e12,
        "settle_first_us": (settled_first - first) * 1e6,
        "settle_second_us": (settled_second - second) * 1e6,
        "lock_at_pulse": float(lock_level[max(index, 0)] > 0.5),
        "lock_losses": falls(lock_time, lock_level, first, settled_second),
    }


def pulse_run(folder, params, step, table, spacing=PULSE_SPACING):
    """Cold lock from reset at N = 20, then the pulse in TRACK, the ring following `table`; the run's data."""
    values = loop.checked(params)
    first, second = PULSE_AT, PULSE_AT + spacing
    stop = second + SETTLE_SPAN
    rises = loop.reference_edges(stop)
    data = loop.run_model(folder, "pulse", values, FIT_N, "logic_driver", loop.n_settings(FIT_N), rises, stop,
                          supply=pulse_source(step, first, second), saves=("v(vctrl)", "v(supply)", "v(shift)"),
                          shift=pwl(*pulse_shift(table, step, first, second, stop)))
    return data, first, second, stop


# -----------------------------------------------------------------------------
# Loop model through a supply sine
# -----------------------------------------------------------------------------
def sine_source(amplitude, frequency, start):
    """The model's supply deviation: 0, then a sine of `amplitude` from `start`, rising from 0."""
    return f"sin(0 {amplitude:.6g} {frequency:.9g} {start:.9g})"


def sine_component(times, errors, frequency, start):
    """Amplitude and phase of the errors' component at `frequency`, and the residual's rms.

    Least squares of an offset, sin and cos of 2 pi f (t - start) at the REF edge times; the
    phase is the component's lead, degrees, on a supply sine sin(2 pi f (t - start)).
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 8 or not np.all(np.isfinite(errors)):
        raise SupplyError("a sine fit needs 8 or more finite errors, one for each REF edge")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SupplyError(f"a sine fit needs a positive frequency, not {frequency!r}")
    angle = 2 * math.pi * frequency * (times - start)
    if angle[-1] - angle[0] < 2 * math.pi:
        raise SupplyError("a sine fit needs a whole period of the sine or more")
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    found, _, _, _ = np.linalg.lstsq(basis, errors, rcond=None)
    residual = errors - basis @ found
    return (float(math.hypot(found[1], found[2])), float(math.degrees(math.atan2(found[2], found[1]))),
            float(np.sqrt(np.mean(residual ** 2))))


def sine_figures(ref_edges, fb_edges, start, frequency, settle=SINE_SETTLE, read=SINE_READ):
    """Edge error figures of a supply sine from `start`, read over `read` sine periods after `settle`.

    The loop must be in lock within the lock window for the LOCK_CYCLES REF edges before the sine,
    and the run must hold REF edges to the window's end. sine_jitter_ps is the rms of the error's
    component at the sine's frequency, its amplitude over root 2; sine_error_peak_ps is the largest
    |FB - REF| in the window, nothing taken off.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not (math.isfinite(frequency) and frequency > 0):
        raise SupplyError(f"a supply sine needs a positive frequency, not {frequency!r}")
    low, high = start + settle / frequency, start + (settle + read) / frequency
    before = ref_edges[(ref_edges > start - (loop.LOCK_CYCLES + 0.5) * loop.PERIOD) & (ref_edges < start)]
    if before.size < loop.LOCK_CYCLES or np.max(np.abs(measure.edge_errors(before, fb_edges))) > loop.LOCK_WINDOW:
        raise SupplyError("the loop was not in lock, within the lock window, before the supply sine")
    used = ref_edges[(ref_edges >= low) & (ref_edges < high)]
    if ref_edges.size == 0 or ref_edges[-1] < high - loop.PERIOD or used.size < 0.9 * (high - low) / loop.PERIOD:
        raise SupplyError(f"the run's REF edges do not cover the sine's read window up to {high * 1e6:.3f} us")
    errors = measure.edge_errors(used, fb_edges)
    amplitude, phase, residual = sine_component(used, errors, frequency, start)
    return {
        "sine_jitter_ps": amplitude / math.sqrt(2) * 1e12,
        "sine_amplitude_ps": amplitude * 1e12,
        "sine_phase_deg": phase,
        "sine_residual_rms_ps": residual * 1e12,
        "sine_error_rms_ps": float(np.sqrt(np.mean(errors ** 2))) * 1e12,
        "sine_error_peak_ps": float(np.max(np.abs(errors))) * 1e12,
    }


def sine_run(folder, params, frequency, table, amplitude=SINE_V):
    """Cold lock from reset at N = 20, then the supply sine from the pulse's time, the ring following
    `table`; the run's data and the sine's start."""
    values = loop.checked(params)
    start = PULSE_AT
    stop = start + (SINE_SETTLE + SINE_READ) / frequency + 2 * loop.PERIOD
    rises = loop.reference_edges(stop)
    data = loop.run_model(folder, "sine", values, FIT_N, "logic_driver", loop.n_settings(FIT_N), rises, stop,
                          supply=sine_source(amplitude, frequency, start), saves=("v(vctrl)", "v(supply)", "v(shift)"),
                          shift=pwl(*sine_shift(table, amplitude, frequency, start, stop)))
    return data, start


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def in_parallel(*calls):
    """Each (function, arguments) call on its own thread, two at a time; their results in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
        return [future.result() for future in futures]


def transistor_figures(folder, header, netlist, vdd, step, params):
    """Static pushing, the step's fast and slow parts and the pump's supply sensitivity, on transistors."""
    point = (int(params["ring_range_selected"]), int(params["lock_band"]), int(params["lock_code"]),
             int(params["pump_range_selected"]))
    Path(folder).mkdir(parents=True, exist_ok=True)
    guess = FIT_N * fitting.F_REF
    stop = STEP_AT + SUPPLY_EDGE + AFTER_SPAN
    # The static points run with the bias's gate filter bypassed. At DC the filter
    # passes the bias's change whole, but its 1 Mohm node, left alone, wanders by
    # up to 2 mV over the first 200 ns as the ring starts (ff, from 1.87 and 1.89 V
    # in opposite directions), which moved the ring by 0.4%.
    (base, _), (level, level_data) = in_parallel(
        (ring_run, folder, header, netlist, vdd, "supply_base", f"dc {vdd:.6g}", point, stop, guess),
        (ring_run, folder, header, netlist, vdd, "supply_level", f"dc {vdd:.6g}", point, STATIC_STOP, guess, True))
    (held, held_data), (stepped, stepped_data), (icp_up, icp_dn) = in_parallel(
        (ring_run, folder, header, netlist, vdd, "supply_held", f"dc {vdd + step:.6g}", point, STATIC_STOP, guess, True),
        (ring_run, folder, header, netlist, vdd, "supply_step", supply_pwl(vdd, step, STEP_AT, stop), point, stop, guess),
        (pump_point, Path(folder) / "pump", header, netlist, vdd + step, point[3]))

    # static points: frequency and rail over the same window of the level and held runs
    static, halves = static_shift(held, level, STATIC_FROM, STATIC_STOP)
    rails = [measure.average(data["time"], data["v(vdd)"], STATIC_FROM, STATIC_STOP) for data in (level_data, held_data)]
    vrefs = [measure.average(data["time"], data["v(vref)"], STATIC_FROM, STATIC_STOP) for data in (level_data, held_data)]
    moved = rails[1] - rails[0]
    if abs(moved) < 0.5 * STEP_V or np.sign(moved) != np.sign(step):
        raise SupplyError(f"the rail moved {moved * 1e3:+.2f} mV for a {step * 1e3:+g} mV step")
    pushing = static / (moved / rails[0])

    # the step: cycle by cycle against the base run, fitted from before the step to the end
    times, shifts = shift_sequence(stepped, base)
    used = times > BEFORE_FROM
    fast, tau, rms = step_response(times[used], shifts[used], STEP_AT, SUPPLY_EDGE, static)
    icp = (icp_up + icp_dn) / (params["icp_up_a"] + params["icp_dn_a"]) - 1
    return {
        "point": point, "rail_low": rails[0], "rail_step": moved, "static": static, "halves": halves,
        "pushing": pushing, "vref_step": vrefs[1] - vrefs[0], "fast": fast, "tau": tau, "rms": rms,
        "icp": icp, "icp_up": icp_up, "icp_dn": icp_dn, "times": times, "shifts": shifts,
    }


def model_figures(folder, params, found, step):
    """The loop model through the supply pulse and, in its own run, the sine; prints their figures.

    found holds the transistor figures: the transient's (times, shifts) against its base, the
    rail's step, the static shift, the slow part's time constant or None, and the pump's shift.
    """
    moved = found["rail_step"]
    # the ring follows the transient's own waveform, then joins the static value through the slow
    # part's time constant (the edge's where it is unresolved); shifts per volt of the rail
    used = found["times"] > BEFORE_FROM
    offsets, values = response_table(found["times"][used], found["shifts"][used], STEP_AT, SUPPLY_EDGE,
                                      found["static"], found["tau"])
    table = (offsets, values / moved)
    bins = values[1:-TAIL_POINTS - 1]
    after = offsets[1:-TAIL_POINTS - 1] > SUPPLY_EDGE
    show("transient_bins", bins.size, "5 ns bins of the record")
    show("transient_span_ns", offsets[bins.size] * 1e9, "middle of the last bin after the step")
    show("transient_low_pct", float(np.min(bins[after])) * 100, "least bin after the edge")
    show("transient_high_pct", float(np.max(bins[after])) * 100, "largest bin after the edge")
    show("transient_end_pct", float(bins[-1]) * 100, "last bin, from which it joins the static value")
    show("join_tau_ns", (found["tau"] if found["tau"] is not None else SUPPLY_EDGE) * 1e9)
    with open(folder / "supply_response.csv", "w") as out:
        out.write("time_ns,shift_pct\n")
        for at, shift in zip(offsets, values):
            out.write(f"{at * 1e9:.4f},{shift * 100:.5f}\n")
    supplied = dict(params, push_fast_per_v=0.0, push_slow_per_v=0.0, icp_push_per_v=found["icp"] / moved)
    show("model_icp_push_per_v", supplied["icp_push_per_v"])
    crossing, margin = loop.bandwidth(loop.checked(supplied))
    show("sine_frequency_mhz", crossing / 1e6, "proportional crossing of the fitted loop")
    show("sine_margin_deg", margin)
    built = folder / "model"
    loop.build_ring(built)
    loop.build_logic(built, "logic_driver")
    (built / "sine").mkdir(parents=True, exist_ok=True)
    for name in ("ring.osdi", "logic_driver.so"):
        shutil.copy(built / name, built / "sine" / name)
    (data, first, second, stop), (sine_data, sine_start) = in_parallel(
        (pulse_run, built, supplied, step, table), (sine_run, built / "sine", supplied, crossing, table))
    for at, state, ring_range, band, code, flag in loop.sequence(data):
        print(f"# {at * 1e6:8.3f} us {state:8s} range {ring_range} band {band:2d} code {code:3d} lock {flag}")
    states = [row for row in loop.sequence(data) if row[0] <= first]
    if not states or states[-1][1] != "TRACK":
        raise SupplyError("the logic was not in TRACK at the pulse's first edge")
    ref_edges, fb_edges = loop.clock_edges(data, "ref"), loop.clock_edges(data, "fb")
    figures = pulse_figures(ref_edges, fb_edges, data["lock"], first, second, stop)
    if figures["lock_at_pulse"] != 1:
        raise SupplyError("the lock flag was low at the pulse's first edge")
    if any(row[0] > first and row[1] != "TRACK" for row in loop.sequence(data)):
        print("# the logic left TRACK during the pulse")
    show("pulse_first_us", first * 1e6)
    show("pulse_spacing_us", (second - first) * 1e6)
    show("error_before_ps", figures["error_before_ps"], "largest |FB - REF| of the 16 cycles before the pulse")
    show("step_error_signed_ps", figures["step_error_signed_ps"], "FB - REF")
    show("step_error_at_us", figures["step_error_at_us"], "after the first edge")
    show("settle_first_us", figures["settle_first_us"], "into +-100 ps for 16 cycles or more")
    show("settle_second_us", figures["settle_second_us"])
    show("step_error_ps", figures["step_error_ps"], "largest |FB - REF| of every REF edge through the pulse")
    show("lock_losses", figures["lock_losses"])

    # the sine's run
    states = [row for row in loop.sequence(sine_data) if row[0] <= sine_start]
    lock_time, lock_level = sine_data["lock"]
    if not states or states[-1][1] != "TRACK" or lock_level[np.searchsorted(lock_time, sine_start, side="right") - 1] < 0.5:
        raise SupplyError("the logic was not in TRACK with lock high at the supply sine's start")
    if any(row[0] > sine_start and row[1] != "TRACK" for row in loop.sequence(sine_data)):
        print("# the logic left TRACK during the sine")
    sine = sine_figures(loop.clock_edges(sine_data, "ref"), loop.clock_edges(sine_data, "fb"), sine_start, crossing)
    show("sine_start_us", sine_start * 1e6)
    show("sine_amplitude_mv", SINE_V * 1e3)
    show("sine_lock_falls", falls(*sine_data["lock"], sine_start, sine_data["time"][-1]))
    show("sine_amplitude_ps", sine["sine_amplitude_ps"], "error's component at the sine's frequency, least squares")
    show("sine_phase_deg", sine["sine_phase_deg"], "its lead on the supply sine")
    show("sine_residual_rms_ps", sine["sine_residual_rms_ps"], "the rest of the error in the window")
    show("sine_error_rms_ps", sine["sine_error_rms_ps"], "the whole error in the window")
    show("sine_error_peak_ps", sine["sine_error_peak_ps"], "largest |FB - REF| in the window")
    show("sine_jitter_ps", sine["sine_jitter_ps"], "rms of the error's component at the sine's frequency")


def supplied_params(params, found):
    """The fitted loop with the supply response found on transistors, per volt of the rail's step."""
    moved = found["rail_step"]
    # an unresolved slow part is taken at once with the fast part
    tau = found["tau"] if found["tau"] is not None else SUPPLY_EDGE
    return dict(params, push_fast_per_v=found["fast"] / moved,
                push_slow_per_v=(found["static"] - found["fast"]) / moved, push_tau_s=tau,
                icp_push_per_v=found["icp"] / moved)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder, header, netlist, vdd = ngspice.environment()
    corner = corner_name(header, folder)
    step = step_for(corner, vdd)
    print(f"# corner {corner}, supply {vdd:g} V, step {step * 1e3:+g} mV")

    # -------------------------------------------------------------------------
    # Fit at this corner
    # -------------------------------------------------------------------------
    started = time.time()
    params = fitting.fit(folder / "fit", header, netlist, vdd, FIT_N)
    show("fit_minutes", (time.time() - started) / 60)
    # the model's parameters and the lock point
    for key in (*loop.KEYS, "ring_range_selected", "pump_range_selected", "lock_band", "lock_code", "dac_lsb_frac",
                "kv_lock_per_v"):
        show(f"fit_{key}", params[key])

    # -------------------------------------------------------------------------
    # Ring, bias, DAC and pump on transistors
    # -------------------------------------------------------------------------
    started = time.time()
    found = transistor_figures(folder / "transistors", header, netlist, vdd, step, params)
    ring_range, band, code, pump_range = found["point"]
    print(f"# lock point: range {ring_range} band {band} code {code} pump range {pump_range}")
    show("rail_step_mv", found["rail_step"] * 1e3, "at the blocks' rail, through the source's impedance")
    show("static_shift_pct", found["static"] * 100, "ring frequency, static points")
    show("static_halves_pct", found["halves"] * 100, "change of the static shift between its window's halves")
    show("pushing_signed", found["pushing"], "%/%")
    show("pushing_magnitude", abs(found["pushing"]), "%/%")
    show("vref_step_mv", found["vref_step"] * 1e3)
    show("fast_shift_pct", found["fast"] * 100, "follows the supply within the edge")
    show("slow_shift_pct", (found["static"] - found["fast"]) * 100, "the rest to the static shift")
    show("slow_tau_resolved", float(found["tau"] is not None))
    if found["tau"] is not None:
        show("slow_tau_ns", found["tau"] * 1e9)
    show("step_fit_rms_pct", found["rms"] * 100, "residual of the fast and slow fit, per cycle")
    show("icp_up_step_ua", found["icp_up"] * 1e6)
    show("icp_dn_step_ua", found["icp_dn"] * 1e6)
    show("icp_shift_pct", found["icp"] * 100, "pump current, static points")
    print(f"transistor_minutes = {(time.time() - started) / 60:.2f}")
    with open(folder / "step_response.csv", "w") as out:
        out.write("time_ns,shift_pct\n")
        for at, shift in zip(found["times"], found["shifts"]):
            out.write(f"{at * 1e9:.4f},{shift * 100:.5f}\n")

    # -------------------------------------------------------------------------
    # Loop model through the pulse and the sine
    # -------------------------------------------------------------------------
    started = time.time()
    model_figures(folder, params, found, step)
    print(f"model_minutes = {(time.time() - started) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


def run():
    """The bench's exit status: 1 on any failed run or unmeasured figure."""
    try:
        return main()
    except (SupplyError, loop.ModelError, ngspice.SimulationError, measure.MeasureError, fitting.FitError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
