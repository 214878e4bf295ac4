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

# top module and its own sources, in the order they run
SIMULATIONS = {
    "logic_bench": ["logic_bench.sv", "logic_model.sv"],
    "logic_monitor": ["logic_monitor.sv"],
    "logic_reset": ["logic_reset.sv"],
}

CASES = (
    [f"cold_lock_n{ratio}_ring{sign}{size}"
     for ratio in (16, 20, 24)
     for sign, size in (("m", 10), ("m", 5), ("p", 0), ("p", 5), ("p", 10))]
    + ["bias_128_cycles", "range_step_ring50", "range_step_ring70", "range_step_ring140",
       "range_step_ring200", "enable_low_holds_bias", "acquire_timeout_reruns_search",
       "temperature_ramp_faster_hot", "temperature_ramp_slower_hot"]
    + [f"rail_band{band}_{side}_first" for band in (0, 7, 15) for side in ("upper", "lower")]
    + ["neighbour_trial_target_9pct_below", "gap_at_target_fails", "target_above_band0_fails",
       "target_below_band15_fails"]
    + [f"dropout_{where}" for where in ("bias", "range", "search_trial1", "search_trial2",
                                        "search_trial3", "search_trial4", "search_trial5",
                                        "acquire", "track", "realign", "fail")]
    + ["missing_ref_cycles_in_search", "n_write_in_track", "n_refused_and_every_n",
       "early_at_capture_edge", "ratio_only_under_fb_rst"]
)

CASE_LINE = re.compile(r"^CASE (\S+) (pass|miss)$")
SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed(?:, (\d+) cases missed)?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def parse_cases(text):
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
    missing = [name for name in CASES if name not in verdicts]
    unknown = [name for name in verdicts if name not in CASES]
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


def judge(bench_text):
    """Failed checks and case verdicts of the closed-loop bench, cross-checked."""
    verdicts = parse_cases(bench_text)
    passed, failed, missed = parse_summary(bench_text, "logic_bench")
    fail_lines = sum(1 for line in bench_text.splitlines() if line.startswith("FAIL"))
    misses = sum(1 for ok in verdicts.values() if not ok)
    if passed == 0:
        raise BenchError("logic_bench counted no passed check")
    if fail_lines != failed:
        raise BenchError(f"summary counts {failed} failures but {fail_lines} FAIL lines were printed")
    if misses != missed or (misses > 0) != (failed > 0):
        raise BenchError(f"{misses} cases missed against {failed} failed checks and {missed} in the summary")
    return failed, verdicts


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
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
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
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    outputs = {top: simulate(top, sources, folder) for top, sources in SIMULATIONS.items()}

    failures, verdicts = judge(outputs["logic_bench"])
    monitor_error = parse_figure(outputs["logic_monitor"], "monitor_error_pct")
    _, monitor_failed, _ = parse_summary(outputs["logic_monitor"], "logic_monitor")
    reset_unknowns = parse_figure(outputs["logic_reset"], "reset_unknowns")

    for name in CASES:
        print(f"case {name}: {'pass' if verdicts[name] else 'miss'}")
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
