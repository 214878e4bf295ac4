# =============================================================================
# test_logic.py        parsing of the logic bench output
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


# -----------------------------------------------------------------------------
# Known outputs
# -----------------------------------------------------------------------------
def bench_output(misses=(), extra_fail_lines=0, summary=True):
    lines = []
    failed = 0
    for name in logic.CASES:
        if name in misses:
            lines.append(f"FAIL {name}: a check (t 1.000 us)")
            failed += 1
            lines.append(f"CASE {name} miss")
        else:
            lines.append(f"CASE {name} pass")
    lines += [f"FAIL stray {index}" for index in range(extra_fail_lines)]
    if summary:
        lines.append(f"logic_bench: 120 passed, {failed} failed, {len(misses)} cases missed")
    return "\n".join(lines) + "\n"


def test_clean_output_gives_no_failures():
    failed, verdicts = logic.judge(bench_output())
    assert failed == 0
    assert all(verdicts.values()) and len(verdicts) == len(logic.CASES)


def test_misses_are_counted():
    misses = ("gap_at_target_fails", "dropout_track")
    failed, verdicts = logic.judge(bench_output(misses))
    assert failed == 2
    assert [name for name, ok in verdicts.items() if not ok] == list(misses)


def test_listed_miss_is_not_counted():
    misses = tuple(logic.LISTED_MISSES) + ("dropout_track",)
    text = bench_output(misses)
    _, verdicts = logic.judge(text)
    assert logic.counted_failures(text, verdicts) == 1
    assert logic.counted_failures(text, verdicts, listed={}) == len(misses)


def test_listed_miss_that_passes_fails():
    text = bench_output()
    _, verdicts = logic.judge(text)
    with pytest.raises(logic.BenchError):
        logic.counted_failures(text, verdicts, listed={"dropout_track": "a reason"})


def test_garbled_fail_line_fails():
    text = bench_output(("dropout_track",)).replace("FAIL dropout_track:", "FAIL dropout_track")
    with pytest.raises(logic.BenchError):
        logic.counted_failures(text, {"dropout_track": False}, listed={})


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.judge(bench_output(summary=False))


def test_missing_case_fails():
    text = bench_output().replace("CASE early_at_capture_edge pass\n", "")
    with pytest.raises(logic.BenchError, match="early_at_capture_edge"):
        logic.judge(text)


def test_garbled_case_line_fails():
    text = bench_output().replace("CASE bias_128_cycles pass", "CASE bias_128_cycles passed")
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.judge(text)


def test_repeated_case_fails():
    text = bench_output() + "CASE bias_128_cycles pass\n"
    with pytest.raises(logic.BenchError, match="twice"):
        logic.judge(text)


def test_fail_lines_must_match_summary():
    with pytest.raises(logic.BenchError):
        logic.judge(bench_output(extra_fail_lines=1))


def test_miss_without_failed_check_fails():
    text = bench_output().replace("CASE dropout_bias pass", "CASE dropout_bias miss")
    with pytest.raises(logic.BenchError):
        logic.judge(text)


def selftest_output(misses=()):
    lines = [f"CASE {name} {'miss' if name in misses else 'pass'}" for name in logic.SELFTEST_CASES]
    lines = [f"FAIL {name}: a check" for name in misses] + lines
    lines.append(f"logic_selftest: 60 passed, {len(misses)} failed, {len(misses)} cases missed")
    return "\n".join(lines) + "\n"


def test_selftest_bench_is_judged_on_its_own_cases():
    failed, verdicts = logic.judge(selftest_output(), "logic_selftest", logic.SELFTEST_CASES)
    assert failed == 0 and set(verdicts) == set(logic.SELFTEST_CASES)
    failed, verdicts = logic.judge(selftest_output(("selftest_planted_gap",)), "logic_selftest",
                                   logic.SELFTEST_CASES)
    assert failed == 1 and not verdicts["selftest_planted_gap"]
    with pytest.raises(logic.BenchError, match="summary"):
        logic.judge(selftest_output(), "logic_bench", logic.SELFTEST_CASES)
    with pytest.raises(logic.BenchError, match="register_readback"):
        logic.judge(selftest_output().replace("CASE register_readback pass\n", ""), "logic_selftest",
                    logic.SELFTEST_CASES)
    with pytest.raises(logic.BenchError, match="not known"):
        logic.judge(selftest_output(), "logic_selftest", logic.SELFTEST_CASES[1:])


def test_figures():
    assert logic.parse_figure("x\nmonitor_error_pct = 0.0710\n", "monitor_error_pct") == pytest.approx(0.071)
    assert logic.parse_figure("reset_unknowns = 3\n", "reset_unknowns") == 3
    for text in ("", "monitor_error_pct = nan\n", "monitor_error_pct = 0.1%\n",
                 "monitor_error_pct = 1\nmonitor_error_pct = 2\n", "monitor_error_pct = -1\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_figure(text, "monitor_error_pct")


def test_summary_of_the_named_bench_only():
    assert logic.parse_summary("logic_monitor: 36 passed, 0 failed\n", "logic_monitor") == (36, 0, 0)
    with pytest.raises(logic.BenchError):
        logic.parse_summary("logic_bench: 3 passed, 0 failed, 0 cases missed\n", "logic_monitor")


# -----------------------------------------------------------------------------
# The reset test and the monitor catch what they are for
# -----------------------------------------------------------------------------
STUB = """\
module pll_logic (
    input  logic        ref_clk, input logic rst_n, input logic early, input logic fb, input logic mon,
    input  logic [3:0]  addr, input logic [15:0] wdata, input logic we,
    output logic [15:0] rdata, output logic [7:0] code, output logic [3:0] band,
    output logic [1:0]  range, output logic [1:0] pump_range, output logic park, output logic fb_rst,
    output logic [2:0]  p, output logic [2:0] s, output logic fast, output logic pd_n,
    output logic        out_en, output logic mon_rst, output logic lock, output logic ref_lost,
    output logic        fail, output logic ref_en, input logic ref_gated
);
    logic [11:0] count;
    always_ff @(posedge mon or negedge rst_n)
        if (!rst_n) count <= '0; else count <= count + 1'b1;
    assign rdata = {4'd0, count};
    assign {code, band, range, pump_range, park, fb_rst, p, s, fast, pd_n, out_en, mon_rst, lock, fail, ref_en} = '0;
endmodule
"""


def run_with_stub(top, tmp_path, monkeypatch, stub):
    path = tmp_path / "pll_logic.sv"
    path.write_text(stub)
    monkeypatch.setattr(logic, "RTL", [path])
    return logic.simulate(top, logic.SIMULATIONS[top], tmp_path)


def test_reset_test_counts_an_unknown_output(tmp_path, monkeypatch):
    output = run_with_stub("logic_reset", tmp_path, monkeypatch, STUB)
    assert logic.parse_figure(output, "reset_unknowns") == 1


def test_monitor_error_sees_a_wrong_count(tmp_path, monkeypatch):
    # a counter of every mon edge since reset reads far from one window's count
    output = run_with_stub("logic_monitor", tmp_path, monkeypatch, STUB)
    assert logic.parse_figure(output, "monitor_error_pct") > 10.0
