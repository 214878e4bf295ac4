# =============================================================================
# measure.py           clock edge, phase error and spur measurements
# =============================================================================
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform, edge list or raw file that cannot give the asked figure."""


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _series(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a numeric array") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} values in one dimension, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return array


def _waveform(time, value):
    time = _series("time", time, 2)
    value = _series("value", value, 2)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but value has {value.size}")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time is not increasing")
    return time, value


def _edge_list(name, edge_times, minimum):
    edge_times = _series(name, edge_times, minimum)
    if np.any(np.diff(edge_times) <= 0):
        raise MeasureError(f"{name}: edge times are not strictly increasing")
    return edge_times


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _positive(name, value):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# -----------------------------------------------------------------------------
# Edges and period
# -----------------------------------------------------------------------------

def edges(time, value, threshold, direction="rise", hysteresis=None):
    """Times where value crosses threshold in one direction, linearly interpolated.

    An edge counts only once the signal has gone from below threshold - hysteresis/2 to above
    threshold + hysteresis/2, and it is placed at the last threshold crossing on that way, so noise
    near the threshold gives one edge. The default hysteresis is a tenth of the peak-to-peak swing.
    """
    time, value = _waveform(time, value)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if not math.isfinite(threshold):
        raise MeasureError(f"threshold must be finite, got {threshold!r}")
    if hysteresis is None:
        hysteresis = 0.1 * np.ptp(value)
    if not (math.isfinite(hysteresis) and hysteresis >= 0):
        raise MeasureError(f"hysteresis must be zero or positive, got {hysteresis!r}")

    # a falling edge is a rising edge of the negated signal
    if direction == "fall":
        value, threshold = -value, -threshold
    low, high = threshold - hysteresis / 2, threshold + hysteresis / 2

    state = np.where(value < low, -1, np.where(value >= high, 1, 0))
    outside = np.flatnonzero(state)
    arrivals = outside[1:][np.diff(state[outside]) > 0]
    upward = np.flatnonzero((value[:-1] < threshold) & (value[1:] >= threshold))
    start = upward[np.searchsorted(upward, arrivals) - 1]

    fraction = (threshold - value[start]) / (value[start + 1] - value[start])
    return time[start] + fraction * (time[start + 1] - time[start])


def period(edge_times, skip=0):
    """Mean period from the first used edge to the last, after dropping `skip` leading edges."""
    skip = _count("skip", skip, 0)
    used = _edge_list("edge times", edge_times, skip + 2)[skip:]
    return (used[-1] - used[0]) / (used.size - 1)


def frequency(edge_times, skip=0):
    return 1.0 / period(edge_times, skip)


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

def worst(values, key=abs):
    """The value with the largest key (magnitude by default); the first one wins a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst case from")
    keys = [key(item) for item in values]
    if any(math.isnan(item) for item in keys):
        raise MeasureError("a value to rank is NaN")
    return values[max(range(len(values)), key=keys.__getitem__)]


def edge_errors(reference_edges, feedback_edges):
    """Signed FB minus REF time for each REF edge (positive when FB is late).

    Each REF edge pairs with the one FB edge less than half a reference period away. No FB edge
    there, two of them, or one FB edge claimed by two REF edges is an error.
    """
    reference = _edge_list("reference edges", reference_edges, 2)
    feedback = _edge_list("feedback edges", feedback_edges, 1)
    half = period(reference) / 2

    first = np.searchsorted(feedback, reference - half, side="right")
    last = np.searchsorted(feedback, reference + half, side="left")
    found = last - first
    if np.any(found == 0):
        lonely = reference[np.argmax(found == 0)]
        raise MeasureError(f"no feedback edge within half a period of the reference edge at {lonely:.6g} s")
    if np.any(found > 1):
        crowded = reference[np.argmax(found > 1)]
        raise MeasureError(f"ambiguous pairing: {found.max()} feedback edges by the reference edge at {crowded:.6g} s")
    if np.unique(first).size != first.size:
        raise MeasureError("ambiguous pairing: one feedback edge is nearest to two reference edges")
    return feedback[first] - reference


def settled_error(reference_edges, feedback_edges, cycles=16):
    """Largest |FB - REF| edge error over the last `cycles` reference edges."""
    cycles = _count("cycles", cycles, 2)
    reference = _edge_list("reference edges", reference_edges, 1)
    if reference.size < cycles:
        raise MeasureError(f"need {cycles} reference edges to judge settling, got {reference.size}")
    return abs(worst(edge_errors(reference[-cycles:], feedback_edges)))


# -----------------------------------------------------------------------------
# Count and step response
# -----------------------------------------------------------------------------

def cycle_counts(fast_edges, slow_edges):
    """Fast edges in each interval [slow k, slow k + 1), for a divided clock against its source."""
    fast = _edge_list("fast edges", fast_edges, 2)
    slow = _edge_list("slow edges", slow_edges, 2)
    if fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast edges do not span the slow edges, so the first or last count is unknown")
    index = np.searchsorted(fast, slow, side="left")
    return np.diff(index)


def count_errors(counts, divide):
    """Periods whose count is not `divide`."""
    divide = _count("divide", divide, 1)
    counts = _series("counts", counts, 1)
    return int(np.count_nonzero(counts != divide))


def corrects_toward_zero(response, step, moves=2):
    """True when a step response starts against the step and its next `moves` edges each come closer to zero.

    `response` holds FB - REF edge errors from the first late reference edge on, less the error just before
    the step. A reference late by `step` makes the first error near -step, and a loop of the right sign
    shrinks it from there without crossing zero.
    """
    moves = _count("moves", moves, 1)
    response = _series("response", response, moves + 1)
    if not (isinstance(step, (int, float, np.number)) and math.isfinite(step) and step != 0):
        raise MeasureError(f"step must be a non-zero number, got {step!r}")
    if response[0] * step >= 0 or abs(response[0]) < abs(step) / 2:
        return False
    for before, after in zip(response[:moves], response[1:moves + 1]):
        if after * before <= 0 or abs(after) >= abs(before):
            return False
    return True


def step_error_pct(measured, modelled, step):
    """Largest difference of two step responses, edge by edge, as a percentage of the step.

    Both hold FB - REF edge errors from the first edge after the step on, each less its own error
    before the step, over the same edges.
    """
    measured = _series("measured response", measured, 2)
    modelled = _series("modelled response", modelled, 2)
    if measured.size != modelled.size:
        raise MeasureError(f"measured response has {measured.size} edges, modelled {modelled.size}")
    if not (isinstance(step, (int, float, np.number)) and math.isfinite(step) and step != 0):
        raise MeasureError(f"step must be a non-zero number, got {step!r}")
    return float(100 * np.max(np.abs(modelled - measured)) / abs(step))


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def spur_dbc(edge_times, f_ref):
    """Reference spur of a clock in dBc, from the phase modulation of its rising edges at f_ref.

    A Hann-weighted least-squares fit of a straight line (the ideal clock) plus a cosine and sine at
    f_ref, over a whole number of reference periods, gives the time-interval error amplitude A; the
    modulation index is beta = 2 pi f_out A and each narrow-band PM sideband is beta/2 of the carrier.
    """
    f_ref = _positive("f_ref", f_ref)
    edge_times = _edge_list("edge times", edge_times, 2)
    periods = math.floor((edge_times[-1] - edge_times[0]) * f_ref * (1 + 1e-12))
    if periods < 4:
        raise MeasureError(f"the record holds {periods} reference periods, need at least 4")

    span = periods / f_ref
    offset = edge_times[edge_times <= edge_times[0] + span * (1 + 1e-12)] - edge_times[0]
    index = np.arange(offset.size, dtype=float)

    # ideal clock
    slope, intercept = np.polyfit(index, offset, 1)
    error = offset - (intercept + slope * index)
    if np.max(np.abs(error)) > slope / 4:
        raise MeasureError("edges stray over a quarter period from one clock (a missing edge, or not settled)")
    if slope * f_ref > 0.5:
        raise MeasureError(f"clock at {1 / slope:.4g} Hz is too slow to show a spur at {f_ref:.4g} Hz")

    # rows scaled by the square root of the Hann window
    phase = 2 * np.pi * f_ref * offset
    weight = np.sin(np.pi * offset / span)
    columns = np.column_stack([np.ones_like(index), index - index.mean(), np.cos(phase), np.sin(phase)])
    solution = np.linalg.lstsq(columns * weight[:, None], offset * weight, rcond=None)[0]

    beta = 2 * np.pi / slope * math.hypot(solution[2], solution[3])
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(beta / 2))


# -----------------------------------------------------------------------------
# Average
# -----------------------------------------------------------------------------

def average(time, value, start, stop):
    """Time-weighted mean of a sampled waveform over [start, stop], linear between samples."""
    time, value = _waveform(time, value)
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop) or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def settle_time(time, value, target, band, start, stop):
    """The time after which value stays within target +- band up to stop, or None if it never left.

    The answer is the first sample after the last one outside the band within
    [start, stop], so it errs late by at most one time step.
    """
    time, value = _waveform(time, value)
    band = _positive("band", band)
    if not (math.isfinite(target) and start < stop) or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    window = (time >= start) & (time <= stop)
    outside = np.flatnonzero(window & (np.abs(value - target) > band))
    if outside.size == 0:
        return None
    if outside[-1] + 1 >= time.size or time[outside[-1] + 1] > stop:
        raise MeasureError(f"value is still {value[outside[-1]]:.4g}, outside {target:g} +- {band:g}, at the end of the window")
    return float(time[outside[-1] + 1])
