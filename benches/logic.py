#!/usr/bin/env python3
# =============================================================================
# logic.py             logic bench: closed-loop cases, monitor and reset
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "benches"

COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 600

# ring laws of benches/logic_ring_laws.svh, in its order
HEAT_CONDITIONS = ("ff_1v71", "ff_1v89", "ss_1v71", "ss_1v89", "tt_1v71", "tt_1v89")

# top module and its own sources, in the order they run
SIMULATIONS = {
    "logic_bench": ["logic_bench.sv", "logic_model.sv"],
    "logic_monitor": ["logic_monitor.sv"],
    "logic_reset": ["logic_reset.sv"],
    "logic_selftest": ["logic_selftest.sv", "logic_model.sv"],
}

CASES = (
    [f"cold_lock_n{ratio}_ring{sign}{size}"
     for ratio in range(16, 25)
     for sign, size in (("m", 10), ("m", 5), ("p", 0), ("p", 5), ("p", 10))]
    + ["bias_128_cycles", "range_step_ring50", "range_step_ring70", "range_step_ring140",
       "range_step_ring200", "enable_low_holds_bias", "acquire_timeout_reruns_search",
       "temperature_ramp_faster_hot", "temperature_ramp_slower_hot"]
    + [f"temperature_{condition}_n{ratio}_{direction}"
       for condition in HEAT_CONDITIONS for ratio in (16, 24) for direction in ("cold_to_hot", "hot_to_cold")]
    + [f"rail_band{band}_{side}_first" for band in (0, 7, 15) for side in ("upper", "lower")]
    + ["neighbour_trial_target_9pct_below", "gap_at_target_fails", "target_above_band0_fails",
       "target_below_band15_fails"]
    + [f"dropout_{where}" for where in ("bias", "range", "search_trial1", "search_trial2",
                                        "search_trial3", "search_trial4", "search_trial5",
                                        "acquire", "track", "track_n21", "track_n23", "realign", "fail")]
    + ["missing_ref_cycles_in_search", "n_write_in_track", "n_refused_and_every_n",
       "early_at_capture_edge", "restart_in_track", "n_write_in_fail"]
    + [f"window_phase_{kind}_{where}" for kind in ("n_write", "restart", "dropout") for where in ("range", "search")]
    + ["exit_phase_restart", "exit_phase_n_write", "exit_phase_enable"]
    + ["supply_step_up_0p15pct", "supply_step_down_0p15pct", "supply_step_up_1p5pct",
       "lock_loss_stuck_sign", "lock_loss_jump_25pct"]
    + [f"supply_step_slow_{lsb}lsb_cycle{offset}" for lsb in (3, 5, 9) for offset in (0, 12, 24)]
    + ["ratio_only_under_fb_rst"]
)

SELFTEST_CASES = [
    "selftest_band_table", "selftest_relock_timed", "register_readback", "register_read_only_write",
    "selftest_planted_gap", "selftest_while_ref_lost", "register_refused_n", "selftest_table_rail_step",
    "selftest_restart_in_freeze",
]

# Cases that miss for a known reason: printed, but their failed checks are not
# counted. A listed case that passes is an error, so the list stays current.
LISTED_MISSES = {
    "range_step_ring50": "a ring at half speed is out of reach: two range steps of the drawn "
                         "ring (1.22 each) span 1.49, so band 0 at range 3 reaches 0.98 GHz",
    "cold_lock_n22_ringp5": "the lock code needs 124.015: the noise shaper gives 125 about once in 66 cycles, "
                            "the proportional path holds one sign between, and runs of 16 alike signs engage "
                            "TRACK's gear in steady lock (18 times in 10 us); any code within about 0.015 of a "
                            "whole one does so",
    "supply_step_up_1p5pct": "a 1.5% ring step is about 20 LSB, past the run-length gear's 18 LSB in 64 "
                             "cycles: the step's run ends after 73 cycles, the lock detector's second window "
                             "without a reversal drops lock, and TRACK takes it again",
}

CASE_LINE = re.compile(r"^CASE (\S+) (pass|miss)$")
FAIL_LINE = re.compile(r"^FAIL (\S+): ")
SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed(?:, (\d+) cases missed)?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def parse_cases(text, cases=CASES):
    """Case verdicts as {name: passed}, in the expected set and each exactly once."""
    verdicts = {}
    for line in text.splitlines():
        if not line.startswith("CASE"):
            continue
        match = CASE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"garbled case line: {line!r}")
        name, verdict = match.groups()
        if name in verdicts:
            raise BenchError(f"case {name} reported twice")
        verdicts[name] = verdict == "pass"
    missing = [name for name in cases if name not in verdicts]
    unknown = [name for name in verdicts if name not in cases]
    if missing:
        raise BenchError(f"cases missing from the output: {', '.join(missing)}")
    if unknown:
        raise BenchError(f"cases not known to the bench: {', '.join(unknown)}")
    return verdicts


def parse_summary(text, bench):
    """(passed, failed, cases missed) from the bench's last line; raises when it is absent."""
    found = None
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench:
            found = match
    if found is None:
        raise BenchError(f"{bench} printed no summary line")
    missed = int(found.group(4)) if found.group(4) is not None else 0
    return int(found.group(2)), int(found.group(3)), missed


def parse_figure(text, name):
    """The value of the one `name = value` line; raises when absent, repeated or not a number."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise BenchError(f"expected one {name} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {values[0]!r}") from None
    if value != value or value < 0:
        raise BenchError(f"{name} out of range: {values[0]}")
    return value


def judge(bench_text, bench="logic_bench", cases=CASES):
    """Failed checks and case verdicts of a bench of cases, cross-checked."""
    verdicts = parse_cases(bench_text, cases)
    passed, failed, missed = parse_summary(bench_text, bench)
    fail_lines = sum(1 for line in bench_text.splitlines() if line.startswith("FAIL"))
    misses = sum(1 for ok in verdicts.values() if not ok)
    if passed == 0:
        raise BenchError(f"{bench} counted no passed check")
    if fail_lines != failed:
        raise BenchError(f"summary counts {failed} failures but {fail_lines} FAIL lines were printed")
    if misses != missed or (misses > 0) != (failed > 0):
        raise BenchError(f"{misses} cases missed against {failed} failed checks and {missed} in the summary")
    return failed, verdicts


def counted_failures(bench_text, verdicts, listed=LISTED_MISSES):
    """Failed checks outside the listed misses; a listed case that passes is an error."""
    for name in listed:
        if verdicts.get(name) is True:
            raise BenchError(f"listed miss {name} now passes: take it off the list")
    counted = 0
    for line in bench_text.splitlines():
        if not line.startswith("FAIL"):
            continue
        match = FAIL_LINE.match(line)
        if match is None:
            raise BenchError(f"garbled FAIL line: {line!r}")
        if match.group(1) not in listed:
            counted += 1
    return counted


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {timeout} s") from None
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    return result


def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-s", top, "-o", str(image)]
                   + [str(BENCHES / source) for source in sources] + [str(path) for path in RTL],
                   folder, COMPILE_TIMEOUT, f"{top}_compile")
    log = compiled.stdout + compiled.stderr
    if compiled.returncode != 0 or "sorry:" in log or not image.exists():
        raise BenchError(f"iverilog could not compile {top}:\n{log}")
    result = run([tool("vvp"), "-n", str(image)], folder, RUN_TIMEOUT, top)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"vvp of {top} did not finish (exit {result.returncode}):\n{result.stderr[-2000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    outputs = {top: simulate(top, sources, folder) for top, sources in SIMULATIONS.items()}

    _, verdicts = judge(outputs["logic_bench"])
    failures = counted_failures(outputs["logic_bench"], verdicts)
    _, selftest_verdicts = judge(outputs["logic_selftest"], "logic_selftest", SELFTEST_CASES)
    failures += counted_failures(outputs["logic_selftest"], selftest_verdicts)
    verdicts.update(selftest_verdicts)
    monitor_error = parse_figure(outputs["logic_monitor"], "monitor_error_pct")
    _, monitor_failed, _ = parse_summary(outputs["logic_monitor"], "logic_monitor")
    reset_unknowns = parse_figure(outputs["logic_reset"], "reset_unknowns")

    for name in CASES + SELFTEST_CASES:
        print(f"case {name}: {'pass' if verdicts[name] else 'miss'}")
    for name, reason in LISTED_MISSES.items():
        print(f"listed miss {name}: {reason}")
    print(f"failures = {failures + monitor_failed}")
    print(f"cases_missed = {sum(1 for ok in verdicts.values() if not ok)}")
    print(f"cases_run = {len(verdicts)}")
    print(f"monitor_error_pct = {monitor_error:.4f}")
    print(f"reset_unknowns = {int(reset_unknowns)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
