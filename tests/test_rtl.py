# =============================================================================
# test_rtl.py          Icarus, Yosys and d_cosim checks of the logic
# =============================================================================

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
RTL_FILES = sorted(RTL.glob("*.sv"))
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

COMPILE_TIMEOUT = 60
RUN_TIMEOUT = 120
SPICE_TIMEOUT = 600

SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed$", re.MULTILINE)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so this check cannot run")
    return path


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's files cannot be found")
    return Path(os.environ["PDK_ROOT"])


def run(command, cwd, timeout, what):
    # abc inside yosys hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"), ROOT=str(ROOT))
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{what} timed out after {timeout} s")


def compile_icarus(sources, top, output):
    result = run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top,
                  "-o", str(output)] + [str(source) for source in sources],
                 output.parent, COMPILE_TIMEOUT, f"iverilog of {top}")
    log = result.stdout + result.stderr
    if result.returncode != 0 or "sorry:" in log:
        pytest.fail(f"iverilog could not compile {top}:\n{log}")
    return output


def simulate(sources, top, workdir):
    image = compile_icarus(sources, top, Path(workdir) / f"{top}.vvp")
    result = run([tool("vvp"), "-n", str(image)], workdir, RUN_TIMEOUT, f"vvp of {top}")
    if result.returncode != 0:
        pytest.fail(f"vvp of {top} exited with {result.returncode}:\n"
                    f"{result.stdout}{result.stderr}")
    return result.stdout


def judge(output):
    """Return a list of reasons the bench output is a failure (empty if it passed)."""
    reasons = [line for line in output.splitlines() if line.startswith("FAIL")]
    summaries = SUMMARY.findall(output)
    if not summaries:
        reasons.append("no final summary line")
    else:
        _, passed, failed = summaries[-1]
        if int(failed) != 0:
            reasons.append(f"summary counts {failed} failures")
        if int(passed) == 0:
            reasons.append("summary counts no passed check")
    return reasons


def module_ports(sources, top, workdir):
    """Ports of top as {name: (direction, width)} in declaration order, read by Yosys."""
    netlist = Path(workdir) / f"{top}_ports.json"
    # the clock gates instantiate the kit's cell in synthesis
    script = (f"read_liberty -lib {kit_root() / LIBERTY}; "
              f"read_slang {' '.join(str(source) for source in sources)} --top {top}; "
              f"hierarchy -top {top}; write_json {netlist}")
    result = run([tool("yosys"), "-q", "-p", script], workdir, RUN_TIMEOUT, f"yosys ports of {top}")
    if result.returncode != 0:
        pytest.fail(f"yosys could not read {top}:\n{result.stdout}{result.stderr}")
    ports = json.loads(netlist.read_text())["modules"][top]["ports"]
    return {name: (port["direction"], len(port["bits"])) for name, port in ports.items()}


def reset_bench(top, ports, clock="ref_clk", reset="rst_n"):
    """A bench that prints a FAIL line for every output bit that is x or z after reset."""
    inputs = {name: width for name, (direction, width) in ports.items()
              if direction == "input" and name not in (clock, reset)}
    outputs = {name: width for name, (direction, width) in ports.items() if direction == "output"}
    lines = ["`timescale 1ns / 1ps", "", "module reset_check;", "",
             f"    logic {clock} = 1'b0;", f"    logic {reset} = 1'b1;",
             "    logic [31:0] stimulus = 32'd0;"]
    lines += [f"    logic [{width - 1}:0] {name} = '0;" for name, width in inputs.items()]
    lines += [f"    wire [{width - 1}:0] {name};" for name, width in outputs.items()]
    lines += ["    int passed = 0;", "    int failed = 0;", ""]
    connections = [f".{name}({name})" for name in ports]
    lines += [f"    {top} dut ({', '.join(connections)});", "",
              f"    always #10 {clock} = ~{clock};", ""]
    lines += ["    task automatic inspect(input string phase);"]
    for name in outputs:
        lines += [f"        if ($isunknown({name})) begin",
                  "            failed++;",
                  f"            $display(\"FAIL unknown output {name} = %b %s\", {name}, phase);",
                  "        end else passed++;"]
    lines += ["    endtask", ""]
    lines += ["    initial begin",
              f"        #1 {reset} = 1'b0;",
              "        #1 inspect(\"in reset\");",
              f"        repeat (2) @(posedge {clock});",
              "        #1 inspect(\"in reset after clock edges\");",
              f"        @(negedge {clock}) {reset} = 1'b1;",
              "        repeat (32) begin",
              f"            @(posedge {clock});",
              "            #1 inspect(\"after reset\");",
              f"            @(negedge {clock});",
              "            stimulus = stimulus * 32'd1103515245 + 32'd12345;"]
    for index, name in enumerate(inputs):
        lines += [f"            {name} = stimulus >> {(5 * index) % 24};"]
    lines += ["        end",
              "        $display(\"reset_check: %0d passed, %0d failed\", passed, failed);",
              "        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def reset_failures(sources, top, workdir):
    ports = module_ports(sources, top, workdir)
    bench = Path(workdir) / "reset_check.sv"
    bench.write_text(reset_bench(top, ports))
    return judge(simulate([bench] + list(sources), "reset_check", workdir))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["tb_integral_path", "tb_divider_ratio",
                                   "tb_sign_capture", "tb_loop_core"])
def test_bench(bench, tmp_path):
    output = simulate([BENCHES / f"{bench}.sv"] + RTL_FILES, bench, tmp_path)
    reasons = judge(output)
    assert not reasons, f"{bench} failed: {reasons}\n{output}"


def test_judge_rejects_bad_output():
    assert judge("PASS a\nPASS b\nbench: 2 passed, 0 failed\n") == []
    assert judge("PASS a\nFAIL b\nbench: 1 passed, 1 failed\n")
    assert judge("PASS a\nFAIL b\nbench: 2 passed, 0 failed\n")
    assert judge("PASS a\nPASS b\n")
    assert judge("bench: 0 passed, 0 failed\n")
    assert judge("")


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("top", ["loop_core", "pll_logic"])
def test_reset_has_no_unknown_output(top, tmp_path):
    reasons = reset_failures(RTL_FILES, top, tmp_path)
    assert not reasons, f"{top} has unknown outputs after reset: {reasons}"


LEAKY_MODULE = """\
module leaky (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic d,
    output logic q,
    output logic never_written,
    output wire  floating
);
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else        q <= d;
endmodule
"""


def test_reset_check_catches_unknown_output(tmp_path):
    leaky = tmp_path / "leaky.sv"
    leaky.write_text(LEAKY_MODULE)
    reasons = reset_failures([leaky], "leaky", tmp_path)
    flagged = " ".join(reasons)
    assert "never_written" in flagged, f"an x output was not caught: {reasons}"
    assert "floating" in flagged, f"a z output was not caught: {reasons}"
    assert "output q " not in flagged, f"a reset output was flagged: {reasons}"

    clean = tmp_path / "clean" / "leaky.sv"
    clean.parent.mkdir()
    clean.write_text(LEAKY_MODULE.replace("output logic never_written,\n", "")
                     .replace("output wire  floating", "output logic inverted")
                     .replace("endmodule", "    assign inverted = !q;\nendmodule"))
    assert reset_failures([clean], "leaky", clean.parent) == []


# -----------------------------------------------------------------------------
# Lint
# -----------------------------------------------------------------------------
# The loop model runs pll_logic in Verilator through d_cosim.
@pytest.mark.parametrize("top", ["loop_core", "pll_logic"])
def test_verilator_lint_is_clean(top, tmp_path):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                 + [str(source) for source in RTL_FILES], tmp_path, RUN_TIMEOUT, f"verilator lint of {top}")
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith("%Warning") or line.startswith("%Error")]
    assert result.returncode == 0 and not messages, f"verilator lint of {top}:\n" + "\n".join(messages)


def traces(output):
    lines = [line for line in output.splitlines() if line.startswith("trace ")]
    if len(lines) < 1000 or "tb_simulators: done" not in output:
        pytest.fail(f"the trace bench did not finish ({len(lines)} cycles)")
    return lines


# The loop model runs pll_logic in Verilator; its cycles must match Icarus.
def test_icarus_and_verilator_agree(tmp_path):
    bench = BENCHES / "tb_simulators.sv"
    icarus = traces(simulate([bench] + RTL_FILES, "tb_simulators", tmp_path))
    build = tmp_path / "verilator"
    result = run([tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                  "-Wno-style", "--timescale", "1ns/1ps", "--top-module", "tb_simulators",
                  "--Mdir", str(build), str(bench)] + [str(source) for source in RTL_FILES],
                 tmp_path, SPICE_TIMEOUT, "verilator build")
    assert result.returncode == 0, f"verilator could not build the trace bench:\n{result.stderr[-4000:]}"
    run_result = run([str(build / "Vtb_simulators")], tmp_path, RUN_TIMEOUT, "verilator trace")
    verilator = traces(run_result.stdout)
    first = next((index for index, (a, b) in enumerate(zip(icarus, verilator)) if a != b), None)
    assert len(icarus) == len(verilator) and first is None, (
        f"traces differ from cycle {first}: {icarus[first] if first is not None else ''} "
        f"against {verilator[first] if first is not None else ''}")


# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("top", ["loop_core", "pll_logic"])
def test_synthesises_to_kit_cells(top, tmp_path):
    liberty = kit_root() / LIBERTY
    if not liberty.exists():
        pytest.fail(f"liberty file {liberty} is missing, so synthesis cannot be checked")
    sources = " ".join(str(source) for source in RTL_FILES)
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {sources} --top {top}",
        f"synth -top {top} -flatten",
        "tee -o latches.txt select -list t:$*latch*",
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *lpflow*",
        "opt_clean",
        "check",
        "tee -o unmapped.txt select -list t:$*",
        f"tee -o statistics.txt stat -liberty {liberty}",
    ])
    result = run([tool("yosys"), "-p", script], tmp_path, RUN_TIMEOUT, "yosys synthesis")
    log = result.stdout + result.stderr
    (tmp_path / "yosys.log").write_text(log)
    assert result.returncode == 0, f"yosys failed on {top}:\n{log[-4000:]}"

    latches = [line for line in (tmp_path / "latches.txt").read_text().splitlines() if "$" in line]
    assert not latches, f"latches inferred in {top}: {latches}"
    unmapped = [line for line in (tmp_path / "unmapped.txt").read_text().splitlines() if "$" in line]
    assert not unmapped, f"cells left unmapped to sky130_fd_sc_hd: {unmapped}"
    problems = re.search(r"Found and reported (\d+) problems", log.split("Executing CHECK pass")[-1])
    assert problems and problems.group(1) == "0", f"yosys check reports problems in {top}"

    statistics = (tmp_path / "statistics.txt").read_text()
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", statistics, re.MULTILINE)
    area = re.search(rf"Chip area for module '\\{top}': ([0-9.]+)", statistics)
    assert cells and area, f"no cell count in the statistics:\n{statistics}"
    print(f"{top}: {cells.group(1)} cells, {float(area.group(1)):.0f} um2 on sky130_fd_sc_hd")
    assert int(cells.group(1)) > 50, f"{top} synthesised to almost nothing"


# -----------------------------------------------------------------------------
# d_cosim smoke
# -----------------------------------------------------------------------------
def walk_failures(samples):
    """Check the sampled code: preset 100 after realign, up while early is high, then down."""
    reasons = []
    if len(samples) < 40:
        return [f"only {len(samples)} code samples printed"]
    rising = [code for time, code in samples if 140e-9 < time < 420e-9]
    falling = [code for time, code in samples if 440e-9 < time]
    if not any(code == 100 for time, code in samples if time < 130e-9):
        reasons.append("preset 100 not loaded during realign")
    if len(rising) < 10 or any(b - a != 1 for a, b in zip(rising, rising[1:])):
        reasons.append(f"code does not rise by 1 LSB a cycle while early is high: {rising}")
    if len(falling) < 10 or any(a - b != 1 for a, b in zip(falling, falling[1:])):
        reasons.append(f"code does not fall by 1 LSB a cycle while early is low: {falling}")
    return reasons


def parse_samples(output):
    samples = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "code_sample":
            samples.append((float(fields[1]), int(round(float(fields[2])))))
    return samples


def test_walk_check_rejects_bad_walks():
    good = [(25e-9 + 20e-9 * k, 100 + max(0, min(k - 6, 20 - 6)) - max(0, k - 20)) for k in range(42)]
    assert walk_failures(good) == []
    assert walk_failures([(t, 200 - c) for t, c in good])
    assert walk_failures([(t, c if k != 12 else c + 2) for k, (t, c) in enumerate(good)])
    assert walk_failures(good[:20])
    assert walk_failures(parse_samples("code_sample 2.5E-08\ngarbage\n"))


def test_cosim_smoke(tmp_path):
    tool("ngspice")
    kit_root()
    compile_icarus([BENCHES / "cosim_loop_core.sv"] + RTL_FILES, "cosim_loop_core",
                   tmp_path / "cosim_loop_core.vvp")
    deck = tmp_path / "cosim_smoke.sp"
    shutil.copy(BENCHES / "cosim_smoke.sp", deck)
    result = run([tool("ngspice"), "-b", deck.name], tmp_path, SPICE_TIMEOUT, "ngspice cosim smoke")
    output = result.stdout + result.stderr
    (tmp_path / "cosim_smoke.log").write_text(output)
    assert result.returncode == 0, f"ngspice failed:\n{output[-4000:]}"
    assert "cosim preset_code 100" in output, "plusargs did not reach the Verilog wrapper"
    samples = parse_samples(output)
    reasons = walk_failures(samples)
    assert not reasons, f"code walk wrong: {reasons}\n{samples}"
