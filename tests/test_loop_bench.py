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


# -----------------------------------------------------------------------------
# Supply run's rows and reading
# -----------------------------------------------------------------------------
def code_bits(times, codes):
    """code7..code0 as (time, level) waveforms of vertical steps, as model.word reads them."""
    bits = {}
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        bits[f"code{bit}"] = (np.repeat(times, 2)[1:], np.repeat(levels, 2)[:-1].astype(float))
    return bits


def test_period_rows_read_each_period_before_its_edge():
    edges = np.arange(6) * 20e-9
    time_axis = np.linspace(0, 100e-9, 1001)
    # vctrl rising 1 mV a ns: each period's mean is its middle's value
    bits = code_bits(edges, [100, 101, 102, 103, 104, 105])
    means, codes = bench.period_rows(time_axis, time_axis * 1e6, bits, edges, 2, 3)
    assert means == pytest.approx([0.03, 0.05, 0.07])
    assert list(codes) == [101, 102, 103]


def test_period_rows_garbled():
    edges = np.arange(4) * 20e-9
    time_axis = np.linspace(0, 60e-9, 101)
    bits = code_bits(edges, [1, 2, 3, 4])
    with pytest.raises(MeasureError):
        bench.period_rows(time_axis, np.zeros(101), bits, edges, 0, 2)
    with pytest.raises(MeasureError):
        bench.period_rows(time_axis, np.zeros(101), bits, edges, 2, 3)
    with pytest.raises(MeasureError):
        bench.period_rows(time_axis, "garbled", bits, edges, 1, 2)


def supply_rows(moves):
    """Two rows before the step at -2 ps, 0.1 mV and code 120, then the moves on all three."""
    errors = np.concatenate([[-2e-12, -2e-12], -2e-12 + np.asarray(moves)])
    vctrl = np.concatenate([[1e-4, 1e-4], 1e-4 + np.asarray(moves) * 4e7])
    codes = np.concatenate([[120, 120], 120 + np.round(np.asarray(moves) * 1e10)])
    return errors, vctrl, codes


def test_supply_reading_known_answer():
    moves = [-100e-12, -300e-12, -500e-12, -450e-12, -420e-12, -400e-12, -400e-12, -400e-12]
    reading = bench.supply_reading(*supply_rows(moves))
    assert reading["error_before"] == pytest.approx(-2e-12)
    assert reading["error_peak"] == pytest.approx(-500e-12)
    assert reading["error_peak_cycle"] == 3
    assert reading["error_settled"] == pytest.approx(-405e-12)
    assert reading["vctrl_peak"] == pytest.approx(-0.02)
    assert reading["code_before"] == 120
    assert reading["code_end"] == -4
    assert reading["code_peak"] == -5


@pytest.mark.parametrize("order", [1, -1])
def test_supply_reading_picks_the_largest_move_either_way(order):
    # a +300 ps overshoot and a -500 ps dip, in either order
    moves = [300e-12, -500e-12][::order] + [0.0] * 4
    reading = bench.supply_reading(*supply_rows(moves))
    assert reading["error_peak"] == pytest.approx(-500e-12)
    assert reading["error_peak_cycle"] == (2 if order == 1 else 1)


def test_supply_reading_garbled():
    errors, vctrl, codes = supply_rows([-1e-10] * 6)
    with pytest.raises(MeasureError):
        bench.supply_reading(errors[:-1], vctrl, codes)
    with pytest.raises(MeasureError):
        bench.supply_reading(errors[:4], vctrl[:4], codes[:4])
    errors[3] = np.nan
    with pytest.raises(MeasureError):
        bench.supply_reading(errors, vctrl, codes)
    with pytest.raises((MeasureError, ValueError)):
        bench.supply_reading("garbled", vctrl, codes)


# -----------------------------------------------------------------------------
# Deck: the pump's range share apart from the ring's range
# -----------------------------------------------------------------------------
def top_instance(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("xpll "))
    instance = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        instance.append(line[1:])
    return " ".join(instance).split()


def test_deck_ties_the_pump_range_apart_from_the_ring_range():
    text = bench.deck("header.spice", "cells.spice", 1.8, (120, 8, 3, 1), 100e-9, [], False, 20, bench.LOCK)
    words = top_instance(text)
    ports = (ROOT / "spice/pll_top.spice").read_text().split(".subckt pll_top", 1)[1].split("\n*")[0].replace("+", " ").split()
    connected = dict(zip(ports, words[1:]))
    # range 3 comes from the logic's buffers, pump range 1 from the tie cell
    assert connected["range0"] == "range0" and connected["range1"] == "range1"
    assert (connected["pump_range0"], connected["pump_range1"]) == ("tie_high", "tie_low")
    assert len(words) == len(ports) + 2
