#!/usr/bin/env python3
# =============================================================================
# flow.py              logic flow bench: routed violations, slack, power
# =============================================================================

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

FLOW_TIMEOUT = 4800
REPORT_TIMEOUT = 300

# report corner: Liberty corner and extraction rules
CORNERS = {
    "slow": ("ss_100C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
    "typical": ("tt_025C_1v80", "nom"),
}

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
REPORT_LINE = re.compile(r"^(slack|power|cells|area) (setup|hold|total)(?: (slow|fast))? (\S+)$")
TIME_LINE = re.compile(r"^\s*(User|System) time \(seconds\): ([\d.]+)$", re.M)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def last_count(pattern, text, what):
    """The last count that pattern finds in text; raises when there is none."""
    counts = pattern.findall(text)
    if not counts:
        raise BenchError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """Routing DRC violations after the last detailed-route pass, log and report agreeing."""
    logged = last_count(VIOLATIONS, route_log, "routing violation")
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != logged:
        raise BenchError(f"route log counts {logged} violations but the DRC report lists {listed}")
    return logged


def antenna_violations(route_log):
    """Nets that break the antenna rule at the last check_antennas of the route step."""
    nets = last_count(ANTENNA_NETS, route_log, "antenna net")
    pins = last_count(ANTENNA_PINS, route_log, "antenna pin")
    if (nets == 0) != (pins == 0):
        raise BenchError(f"antenna check found {nets} nets but {pins} pins")
    return nets


def report_values(text):
    """{(kind, what, corner): value} from report.tcl's lines, in its units; raises on a garbled or repeated one."""
    values = {}
    for line in text.splitlines():
        if not re.match(r"^(slack|power|cells|area) ", line):
            continue
        match = REPORT_LINE.match(line.strip())
        if not match:
            raise BenchError(f"garbled report line: {line!r}")
        kind, what, corner, number = match.groups()
        key = (kind, what, corner or "")
        try:
            value = float(number)
        except ValueError:
            raise BenchError(f"{kind} {what} is not a number: {number!r}") from None
        if value != value or abs(value) == float("inf"):
            raise BenchError(f"{kind} {what} is not finite: {number}")
        if key in values:
            raise BenchError(f"{' '.join(key).strip()} reported twice")
        values[key] = value
    return values


def worst_slack_ns(values, check, corners=("slow", "fast")):
    """The least slack of one check over the corners, in ns; raises when a corner is missing or unconstrained."""
    missing = [corner for corner in corners if ("slack", check, corner) not in values]
    if missing:
        raise BenchError(f"no {check} slack at {', '.join(missing)}")
    slacks = [values[("slack", check, corner)] for corner in corners]
    for corner, slack in zip(corners, slacks):
        if abs(slack) > 1e-6:
            raise BenchError(f"{check} slack of {slack} s at {corner}: no constrained path")
    return min(slacks) * 1e9


def total(values, kind, scale=1.0):
    """The one positive total of a kind, scaled."""
    key = (kind, "total", "")
    if key not in values:
        raise BenchError(f"no {kind} in the typical report")
    if values[key] <= 0:
        raise BenchError(f"{kind} is not positive: {values[key]}")
    return values[key] * scale


def cpu_seconds(time_log):
    """User plus system seconds from /usr/bin/time -v."""
    found = dict(TIME_LINE.findall(time_log))
    if set(found) != {"User", "System"}:
        raise BenchError("no CPU time in the flow's time log")
    return float(found["User"]) + float(found["System"])


# -----------------------------------------------------------------------------
# Flow and reports
# -----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise BenchError(f"${name} is not set to a folder")
    return Path(value)


def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text()


def run_flow(folder, rtl, cores):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    flow_home = environment_path("FLOW_HOME")
    tool("openroad")
    tool("yosys")
    command = [tool("time"), "-v", "-o", str(folder / "flow_time.txt"),
               "make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}", f"LOGIC_RTL={rtl}", f"NUM_CORES={cores}"]
    env = dict(os.environ, TMPDIR="/tmp")
    log = folder / "flow.log"

    # make, yosys and openroad go down together on a time-out
    with log.open("w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"the flow timed out after {FLOW_TIMEOUT} s") from None
    if code != 0:
        raise BenchError(f"the flow failed (exit {code}):\n{log.read_text()[-3000:]}")
    return cpu_seconds(read(folder / "flow_time.txt"))


def run_report(folder, corner, odb):
    liberty, rules = CORNERS[corner]
    pdk = environment_path("PDK_ROOT")
    env = dict(os.environ, REPORT_CORNER=corner, REPORT_FOLDER=str(folder), REPORT_ODB=str(odb),
               REPORT_LIBERTY=str(pdk / LIBERTY.format(liberty)), REPORT_RULES=str(pdk / RULES.format(rules)),
               REPORT_SDC=str(FLOW / "constraint.sdc"))
    try:
        result = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                                cwd=folder, capture_output=True, text=True, env=env, timeout=REPORT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the {corner} report timed out after {REPORT_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    (folder / f"{corner}.log").write_text(text)
    if result.returncode != 0 or "[ERROR" in text:
        raise BenchError(f"the {corner} report failed (exit {result.returncode}):\n{text[-2000:]}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(os.environ.get("LOGIC_RTL") or ROOT / "rtl").resolve()
    cores = min(2, max(1, int(os.environ.get("FLOW_CORES", "1"))))

    cpu = run_flow(folder, rtl, cores)
    base = "sky130hd/pll_logic/base"
    route_log = read(folder / "logs" / base / "5_2_route.log")
    drc = route_violations(route_log, read(folder / "reports" / base / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)

    odb = folder / "results" / base / "6_final.odb"
    if not odb.is_file():
        raise BenchError(f"missing {odb}")
    values = {}
    for corner in CORNERS:
        for key, value in report_values(run_report(folder, corner, odb)).items():
            if key in values:
                raise BenchError(f"{' '.join(key)} reported by two corners")
            values[key] = value

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst_slack_ns(values, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack_ns(values, 'hold'):.4f}")
    print(f"power_mw = {total(values, 'power', 1e3):.4f}")
    print(f"area_um2 = {total(values, 'area'):.1f}")
    print(f"cells = {int(total(values, 'cells'))}")
    print(f"flow: {drc} routing and {antenna} antenna violations, flow CPU {cpu:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
