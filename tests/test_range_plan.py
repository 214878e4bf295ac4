# =============================================================================
# test_range_plan.py   range step and coverage against known answers
# =============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402
from pll import range_plan  # noqa: E402
from pll.range_plan import (PlanError, candidates, chosen_pump_range, chosen_range, likely_pump_range,  # noqa: E402
                            likely_range, margin_pct, window_counts, worst_cover)


# -----------------------------------------------------------------------------
# Range step
# -----------------------------------------------------------------------------
def test_window_counts_bracket_the_edges():
    # 64 REF cycles at 50 MHz hold 64 FB edges at 1 GHz and N = 20
    assert window_counts(1.0e9, 20) == (64, 65)
    assert window_counts(0.8229e9, 16) == (65, 66)
    assert window_counts(2.0e9, 20) == (128, 129)


def test_rule_matches_the_sequencer():
    text = (ROOT / "rtl/sequencer.sv").read_text()
    found = dict(re.findall(r"localparam logic \[\d+:0\]\s+(RANGE_\w+)\s*=\s*\d+'d(\d+);", text))
    found.update(re.findall(r"localparam logic \[\d+:0\]\s+(PUMP_\w+)\s*=\s*\d+'d(\d+);", text))
    assert {name: int(value) for name, value in found.items()} == {
        "RANGE_DOWN_ONE": range_plan.RANGE_DOWN_ONE,
        "RANGE_UP_ONE": range_plan.RANGE_UP_ONE,
        "RANGE_UP_TWO": range_plan.RANGE_UP_TWO,
        "PUMP_DOWN_ONE": range_plan.PUMP_DOWN_ONE,
        "PUMP_UP_ONE": range_plan.PUMP_UP_ONE,
        "PUMP_UP_TWO": range_plan.PUMP_UP_TWO}
    package = (ROOT / "rtl/adamant_pkg.sv").read_text()
    assert re.search(rf"DEFAULT_RANGE\s*=\s*2'd{range_plan.DEFAULT_RANGE};", package)


def test_chosen_range_aims_band_8_below_the_target():
    # band 8 at 0.82 GHz counts 65 or 66 at N = 16 and stays on range 1
    assert candidates(0.8229e9, 16) == [1]
    # at N = 24 the same ring counts 43 or 44 and steps up two ranges
    assert candidates(0.8229e9, 24) == [3]
    assert chosen_range(64, 20) == 1
    assert chosen_range(56, 20) == 2
    assert chosen_range(32, 20) == 3
    assert chosen_range(70, 20) == 0
    # the count alone decides, whatever N is
    assert chosen_range(50, 16) == chosen_range(50, 24) == 2
    assert likely_range(1.0e9, 20) == 1


def test_pump_range_follows_the_ring_and_not_n():
    # band 8 at 0.82 GHz: count x N is 1040 to 1056 at N = 16 and 1032 to 1056 at N = 24
    assert likely_pump_range(0.8229e9, 16) == likely_pump_range(0.8229e9, 24) == 2
    assert chosen_pump_range(65, 16) == 2
    assert chosen_pump_range(64, 20) == 1
    assert chosen_pump_range(43, 20) == 3
    assert chosen_pump_range(69, 20) == 0
    # the ring's range for the same count differs by N, the pump's does not
    assert likely_range(0.8229e9, 16) == 1 and likely_range(0.8229e9, 24) == 3


def test_candidates_take_both_counts_at_a_threshold():
    # 56.5 edges: 56 steps up a range and 57 does not
    f = 56.5 * 20 * range_plan.REF_HZ / 64
    assert candidates(f, 20) == [1, 2]
    assert likely_range(f, 20) == 1


@pytest.mark.parametrize("frequency, ratio", [(-1e9, 20), (float("nan"), 20), ("fast", 20), (1e9, 25), (1e9, 15),
                                               (1e9, True), (1e9, 20.0), (10e9, 16)])
def test_range_step_refuses_bad_input(frequency, ratio):
    with pytest.raises(PlanError):
        window_counts(frequency, ratio)


@pytest.mark.parametrize("count", [-1, 256, 12.0, None])
def test_chosen_range_refuses_a_bad_count(count):
    with pytest.raises(PlanError):
        chosen_range(count, 20)
    with pytest.raises(PlanError):
        chosen_pump_range(count, 20)


# -----------------------------------------------------------------------------
# Coverage
# -----------------------------------------------------------------------------
def test_margin_is_the_nearer_end():
    assert margin_pct(0.8e9, 0.7e9, 1.4e9) == pytest.approx(100 * (0.8 / 0.7 - 1))
    assert margin_pct(1.2e9, 0.7e9, 1.32e9) == pytest.approx(10.0)
    # outside the range: negative
    assert margin_pct(0.8e9, 0.8463e9, 1.62e9) == pytest.approx(100 * (0.8 / 0.8463 - 1))


def test_margin_refuses_swapped_or_missing_ends():
    with pytest.raises(PlanError):
        margin_pct(1e9, 1.4e9, 0.7e9)
    with pytest.raises(PlanError):
        margin_pct(1e9, None, 1.4e9)


def test_worst_cover_in_both_orders():
    ends = {1: (0.70e9, 1.40e9), 2: (0.85e9, 1.62e9)}
    first = worst_cover([(16, [1]), (16, [2])], ends)
    second = worst_cover([(16, [2]), (16, [1])], ends)
    assert first == second
    assert first[1:] == (16, 2)
    assert first[0] == pytest.approx(100 * (0.8 / 0.85 - 1))


def test_worst_cover_refuses_an_unmeasured_range():
    with pytest.raises(PlanError):
        worst_cover([(20, [3])], {1: (0.7e9, 1.4e9)})
    with pytest.raises(PlanError):
        worst_cover([], {1: (0.7e9, 1.4e9)})


# -----------------------------------------------------------------------------
# Ring bench: the other temperature ends
# -----------------------------------------------------------------------------
def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_other_ends_replace_the_temperature(tmp_path):
    own, headers = ring_bench.other_ends(tmp_path, header(tmp_path, "* ff\n.temp -40.0\n.param vdd=1.71\n"))
    assert own == -40.0
    assert list(headers) == [125.0]
    assert Path(headers[125.0]).read_text() == "* ff\n.temp 125\n.param vdd=1.71\n"


def test_a_middle_temperature_has_both_ends(tmp_path):
    own, headers = ring_bench.other_ends(tmp_path, header(tmp_path, ".temp 27\n"))
    assert own == 27.0
    assert sorted(headers) == [-40.0, 125.0]


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 125\n", ".temp hot\n"])
def test_other_ends_refuse_a_header_without_one_temperature(tmp_path, text):
    with pytest.raises(ring_bench.BenchError):
        ring_bench.other_ends(tmp_path, header(tmp_path, text))


# -----------------------------------------------------------------------------
# Ring bench: the range rows' figures
# -----------------------------------------------------------------------------
ENDS = {1: (0.58e9, 1.26e9), 2: (0.73e9, 1.52e9), 3: (0.90e9, 1.77e9)}


def table(n16, n24, others=(2,)):
    return [(ratio, list(n16) if ratio == 16 else list(n24) if ratio == 24 else list(others))
            for ratio in range_plan.RATIOS]


@pytest.mark.parametrize("pair", [[1, 2], [2, 1]])
def test_range_figures_take_the_worst_end_in_both_orders(pair):
    figures = ring_bench.range_figures({-40.0: table(pair, [3]), 125.0: table([2], [2, 3])}, -40.0, ENDS)
    # N = 16 here may get range 1 or 2: the slower end is range 2's 0.73 GHz
    assert figures["range_n16"] == 2 and figures["f_low_ghz"] == pytest.approx(0.73)
    assert figures["f_high_ghz"] == pytest.approx(1.77)
    # the other end's N = 24 ranges 2 and 3: the faster end that binds is range 2's 1.52 GHz
    assert figures["range_n24_drift"] == 2 and figures["f_high_drift_ghz"] == pytest.approx(1.52)
    assert figures["f_low_drift_ghz"] == pytest.approx(0.73)
    # least margin over every N: N = 16 on range 2, 0.8 / 0.73
    assert figures["cover_margin_pct"] == pytest.approx(100 * (0.8 / 0.73 - 1))
    assert (figures["cover_margin_n"], figures["cover_margin_range"]) == (16, 2)


def test_range_figures_see_a_drifted_range_out_of_reach():
    # range 2 chosen at -40 C cannot reach 0.8 GHz at 125 C
    ends = {1: (0.696e9, 1.418e9), 2: (0.847e9, 1.620e9)}
    figures = ring_bench.range_figures({125.0: table([1], [1], (1,)), -40.0: table([2], [2], (2,))}, 125.0, ends)
    assert figures["f_low_drift_ghz"] == pytest.approx(0.847)
    assert figures["cover_margin_pct"] < 0


@pytest.mark.parametrize("selections", [{-40.0: table([1], [3])},
                                        {-40.0: table([1], [3]), 125.0: [(20, [2])]},
                                        {-40.0: table([1], [3]), 125.0: table([0], [3])}])
def test_range_figures_refuse_missing_input(selections):
    with pytest.raises(ring_bench.BenchError):
        ring_bench.range_figures(selections, -40.0, ENDS)
