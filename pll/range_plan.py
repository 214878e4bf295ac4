# =============================================================================
# range_plan.py        the sequencer's range step and range coverage
# =============================================================================
import math

REF_HZ = 50e6
WINDOW_CYCLES = 64
RATIOS = range(16, 25)
DEFAULT_RANGE = 1

# rtl/sequencer.sv: the ring's range on the window's count (64 at N x 50 MHz),
# the pump's on count x N (1280 at 1 GHz)
RANGE_DOWN_ONE = 69
RANGE_UP_ONE = 57
RANGE_UP_TWO = 47
PUMP_DOWN_ONE = 1374
PUMP_UP_ONE = 1099
PUMP_UP_TWO = 879


class PlanError(ValueError):
    """A frequency or ratio that the range step cannot take."""


def _frequency(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PlanError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PlanError(f"{name}: not a positive frequency: {value!r}")
    return value


def _ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio not in RATIOS:
        raise PlanError(f"N = {ratio!r} is outside 16 to 24")
    return ratio


# -----------------------------------------------------------------------------
# Range step
# -----------------------------------------------------------------------------
def _count(count):
    if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= 255:
        raise PlanError(f"count {count!r} is not an 8-bit count")
    return count


def _step(measure, down_one, up_one, up_two):
    """One move from the default range: down a step, none, up one or up two."""
    if measure >= down_one:
        return DEFAULT_RANGE - 1
    if measure < up_two:
        return DEFAULT_RANGE + 2
    if measure < up_one:
        return DEFAULT_RANGE + 1
    return DEFAULT_RANGE


def window_counts(f_band8_hz, ratio):
    """The two counts that a 64-cycle window of FB edges can give for a ring at f_band8_hz."""
    edges = WINDOW_CYCLES * _frequency("f_band8_hz", f_band8_hz) / (_ratio(ratio) * REF_HZ)
    if edges >= 255:
        raise PlanError(f"{edges:.1f} edges overflow the 8-bit window count")
    low = math.floor(edges)
    return low, low + 1


def chosen_range(count, ratio):
    """The range that the sequencer's RANGE state sets from one window count at the default range.

    The count is 64 at N x 50 MHz for every N, so N enters through the count alone.
    """
    _ratio(ratio)
    return _step(_count(count), RANGE_DOWN_ONE, RANGE_UP_ONE, RANGE_UP_TWO)


def chosen_pump_range(count, ratio):
    """The pump's range share that the RANGE state sets from the same count, whatever N is."""
    return _step(_count(count) * _ratio(ratio), PUMP_DOWN_ONE, PUMP_UP_ONE, PUMP_UP_TWO)


def _likely_count(f_band8_hz, ratio):
    low, high = window_counts(f_band8_hz, ratio)
    edges = WINDOW_CYCLES * f_band8_hz / (ratio * REF_HZ)
    return low if edges - low < 0.5 else high


def likely_pump_range(f_band8_hz, ratio):
    """The pump's range share from the window count nearest the ring's mean edge count."""
    return chosen_pump_range(_likely_count(f_band8_hz, ratio), ratio)


def likely_range(f_band8_hz, ratio):
    """The range from the window count nearest the ring's mean edge count."""
    return chosen_range(_likely_count(f_band8_hz, ratio), ratio)


def candidates(f_band8_hz, ratio):
    """Ranges the sequencer can set for N = ratio, from band 8 at mid code at the default range."""
    return sorted({chosen_range(count, ratio) for count in window_counts(f_band8_hz, ratio)})


# -----------------------------------------------------------------------------
# Coverage
# -----------------------------------------------------------------------------
def margin_pct(target_hz, f_low_hz, f_high_hz):
    """Least margin of a target inside a range's slowest and fastest settings, negative outside."""
    target = _frequency("target_hz", target_hz)
    low = _frequency("f_low_hz", f_low_hz)
    high = _frequency("f_high_hz", f_high_hz)
    if high <= low:
        raise PlanError(f"fastest setting {high:g} Hz is not above the slowest {low:g} Hz")
    return 100 * (min(target / low, high / target) - 1)


def worst_cover(selections, ends):
    """Least margin over (N, range) selections, with each range's (slowest, fastest) settings.

    Returns (margin in %, N, range) of the worst pair.
    """
    worst = None
    for ratio, ranges in selections:
        for ring_range in ranges:
            if ring_range not in ends:
                raise PlanError(f"range {ring_range} has no measured ends")
            low, high = ends[ring_range]
            margin = margin_pct(_ratio(ratio) * REF_HZ, low, high)
            if worst is None or margin < worst[0]:
                worst = (margin, ratio, ring_range)
    if worst is None:
        raise PlanError("no selection to judge")
    return worst
