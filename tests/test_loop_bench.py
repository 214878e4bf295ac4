# =============================================================================
# test_loop_bench.py   known answers of the loop bench's ring count
# =============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

from pll.measure import MeasureError  # noqa: E402

RING = 1e-9


def ring_and_feedback(divide, periods, offsets, miss=None):
    """Ring edges every RING, and FB edges on every divide-th ring edge plus an offset each."""
    out = np.arange(divide * (periods + 2)) * RING + 5e-9
    fb = np.array([out[divide * (k + 1)] + offsets[k] for k in range(periods + 1)])
    if miss is not None:
        fb[miss + 1:] += RING
    return out, fb


def test_counts_where_fb_and_clk_out_cross_within_a_picosecond():
    # FB 1 ps before, on, or 1 ps after a clk_out edge: every period is N
    offsets = [1e-12, -1e-12, 0.0, -0.5e-12, 0.4e-12, -1.2e-12]
    out, fb = ring_and_feedback(20, 5, offsets)
    assert list(bench.ring_counts(out, fb)) == [20] * 5


def test_counts_a_miscount():
    offsets = [0.3e-12, -0.3e-12, 0.2e-12, -0.2e-12, 0.1e-12]
    out, fb = ring_and_feedback(24, 4, offsets, miss=1)
    assert list(bench.ring_counts(out, fb)) == [24, 25, 24, 24]


def test_counts_a_late_fb_edge_as_the_same_cycle():
    # FB retimed 300 ps after its ring edge still counts N
    out, fb = ring_and_feedback(16, 3, [300e-12] * 4)
    assert list(bench.ring_counts(out, fb)) == [16] * 3


def test_counts_missing_input():
    with pytest.raises(MeasureError):
        bench.ring_counts([1e-9, 2e-9], [1.5e-9, 3e-9])
    with pytest.raises((MeasureError, ValueError, TypeError)):
        bench.ring_counts("garbled", [1e-9])


@pytest.mark.parametrize("divide", [16, 20, 24])
def test_placement_run_holds_the_latest_first_feedback_edge(divide):
    """N ring cycles at the target, the divider's latency and a ring cycle of realignment, with room to spare."""
    ring = 1 / (divide * bench.F_REF)
    latest = divide * ring + 0.4e-9 + ring
    assert bench.PLACEMENT_TAIL + bench.PERIOD > latest + 0.5e-9
    # and the reference, held back half a period, comes after the run
    assert bench.PLACEMENT_TAIL < bench.PERIOD / 2
