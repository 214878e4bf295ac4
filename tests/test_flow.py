# =============================================================================
# test_flow.py         parsing of the logic flow's reports
# =============================================================================

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


def corner_values(slow, fast):
    return flow.report_values(case(f"report_{slow}") + case(f"report_{fast}"))


# -----------------------------------------------------------------------------
# Routing and antenna counts
# -----------------------------------------------------------------------------
def test_clean_route_counts_last_pass():
    assert flow.route_violations(case("route_clean"), "") == 0
    assert flow.antenna_violations(case("route_clean")) == 0


def test_dirty_route_counts_last_pass_and_report():
    assert flow.route_violations(case("route_dirty"), case("drc")) == 3
    assert flow.antenna_violations(case("route_dirty")) == 2


def test_route_log_and_report_must_agree():
    with pytest.raises(flow.BenchError):
        flow.route_violations(case("route_clean"), case("drc"))
    with pytest.raises(flow.BenchError):
        flow.route_violations(case("route_dirty"), "")


def test_route_log_without_counts_fails():
    truncated = case("route_clean").split("[INFO DRT-0195]")[0]
    with pytest.raises(flow.BenchError):
        flow.route_violations(truncated, "")
    with pytest.raises(flow.BenchError):
        flow.antenna_violations(truncated)


def test_antenna_nets_without_pins_fails():
    text = case("route_clean").replace("Found 0 pin violations", "Found 2 pin violations")
    with pytest.raises(flow.BenchError):
        flow.antenna_violations(text)


# -----------------------------------------------------------------------------
# Slack, power and area
# -----------------------------------------------------------------------------
def test_worst_slack_in_ns_from_either_corner():
    values = corner_values("slow", "fast")
    assert flow.worst_slack_ns(values, "setup") == pytest.approx(-1.470312, abs=1e-6)
    assert flow.worst_slack_ns(values, "hold") == pytest.approx(0.0812, abs=1e-6)


def test_worst_slack_in_both_orders():
    slow_first = {("slack", "setup", "slow"): 2e-10, ("slack", "setup", "fast"): 5e-10}
    fast_first = {("slack", "setup", "slow"): 5e-10, ("slack", "setup", "fast"): 2e-10}
    assert flow.worst_slack_ns(slow_first, "setup") == pytest.approx(0.2)
    assert flow.worst_slack_ns(fast_first, "setup") == pytest.approx(0.2)


def test_missing_corner_fails():
    values = flow.report_values(case("report_slow"))
    with pytest.raises(flow.BenchError):
        flow.worst_slack_ns(values, "setup")


def test_unconstrained_slack_fails():
    values = {("slack", "hold", "slow"): 1e30, ("slack", "hold", "fast"): 1e-10}
    with pytest.raises(flow.BenchError):
        flow.worst_slack_ns(values, "hold")


def test_power_area_and_cells():
    values = flow.report_values(case("report_typical"))
    assert flow.total(values, "power", 1e3) == pytest.approx(0.6254)
    assert flow.total(values, "area") == pytest.approx(34568.125)
    assert flow.total(values, "cells") == 3186


def test_missing_or_zero_power_fails():
    values = flow.report_values(case("report_slow"))
    with pytest.raises(flow.BenchError):
        flow.total(values, "power", 1e3)
    with pytest.raises(flow.BenchError):
        flow.total({("power", "total", ""): 0.0}, "power", 1e3)


@pytest.mark.parametrize("line", ["slack setup slow -nan", "slack setup slow", "slack setup tt 1e-9",
                                  "power total 1.2 mW", "area total inf"])
def test_garbled_report_line_fails(line):
    with pytest.raises(flow.BenchError):
        flow.report_values(case("report_slow") + line + "\n")


def test_repeated_report_line_fails():
    with pytest.raises(flow.BenchError):
        flow.report_values(case("report_slow") * 2)


# -----------------------------------------------------------------------------
# CPU time
# -----------------------------------------------------------------------------
def test_cpu_time_adds_user_and_system():
    assert flow.cpu_seconds(case("time")) == pytest.approx(1296.55)


def test_cpu_time_missing_fails():
    with pytest.raises(flow.BenchError):
        flow.cpu_seconds(case("time").replace("System time", "Sys time"))


# -----------------------------------------------------------------------------
# Activity in lock
# -----------------------------------------------------------------------------
def lock_gates():
    return (CASES / "flow_lock_gates.v").read_text()


def lock_powers(tmp_path, netlist):
    """{instance: W} from lock_activity.tcl on a small kit netlist, or the failed run's text."""
    openroad = shutil.which("openroad")
    if openroad is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("openroad or PDK_ROOT is missing, so the lock activity cannot be checked")
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    design = tmp_path / "lock_gates.v"
    design.write_text(netlist)
    script = tmp_path / "lock_gates.tcl"
    script.write_text("\n".join([
        f"read_lef {kit / 'techlef' / 'sky130_fd_sc_hd__nom.tlef'}",
        f"read_lef {kit / 'lef' / 'sky130_fd_sc_hd.lef'}",
        f"read_liberty {kit / 'lib' / 'sky130_fd_sc_hd__tt_025C_1v80.lib'}",
        f"read_verilog {design}",
        "link_design lock_gates",
        "create_clock -name ref_clk -period 20.000 [get_ports ref_clk]",
        f"source {ROOT / 'flow' / 'lock_activity.tcl'}",
        "foreach instance [get_cells *] {",
        "    set name [get_full_name $instance]",
        "    puts \"power $name [lindex [sta::instance_power $instance [sta::cmd_scene]] 3]\"",
        "}", ""]))
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        return None, text
    powers = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "power":
            powers[fields[1]] = float(fields[2])
    return powers, text


def test_listed_gates_are_closed_in_lock(tmp_path):
    powers, text = lock_powers(tmp_path, lock_gates())
    assert powers is not None, text
    # a dfrtp_1 clocked at 50 MHz takes about 2 uW at its clock pin
    assert 1.4e-6 < powers["free"] < 2.8e-6
    for block in ("register", "search", "test", "window"):
        assert powers[f"behind_{block}"] < 1e-3 * powers["free"]


def test_missing_listed_gate_stops_the_report(tmp_path):
    netlist = "\n".join(line for line in lock_gates().splitlines() if "window_clk)" not in line)
    powers, text = lock_powers(tmp_path, netlist)
    assert powers is None and "clock gates" in text


def test_unlisted_gate_stops_the_report(tmp_path):
    netlist = lock_gates().replace("  wire window_clk;", "  wire window_clk;\n  wire monitor_clk;")
    netlist = netlist.replace("  sky130_fd_sc_hd__dfrtp_1 free", "  sky130_fd_sc_hd__dlclkp_1 \\monitor.gate.gate  "
                              "(.CLK(ref_clk), .GATE(early), .GCLK(monitor_clk));\n  sky130_fd_sc_hd__dfrtp_1 free")
    assert "monitor.gate.gate" in netlist
    powers, text = lock_powers(tmp_path, netlist)
    assert powers is None and "monitor.gate.gate" in text
