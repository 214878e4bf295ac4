#!/usr/bin/env python3
# =============================================================================
# power.py             analog supply power by block in lock
# =============================================================================
"""Supply power of every analog block in lock at 1.2 GHz (N = 24).

The whole transistor loop starts in lock as the loop bench's lock run does,
with the output into its load, and each block of the analog core draws from
its own supply source. Prints each block's mW and analog_mw, their sum, over
the last reference cycles of the run.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, ngspice, rawfile  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import ring as ring_bench  # noqa: E402

DIVIDE      = 24
WARM_CYCLES = 0            # compared reference cycles before the power window
CYCLES      = 2            # reference cycles averaged
LOCK_PS     = 100          # the lock rows' edge error limit


# -----------------------------------------------------------------------------
# Top with a supply per block
# -----------------------------------------------------------------------------
def power_top(folder):
    """spice/pll_top.spice with each block's vdd on its own port, ahead of the others.

    Returns the top's file, subcircuit name and block names in port order.
    """
    lines = []
    for line in (ROOT / "spice/pll_top.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    blocks, body, ports, inside = [], [], None, False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "pll_top"]:
            if words[2] != "vdd":
                raise ngspice.SimulationError("pll_top's first port is not vdd")
            ports, inside = words[2:], True
            body.append(None)
            continue
        if words[:2] == [".ends", "pll_top"]:
            inside = False
            line = ".ends pll_power"
        elif inside and words and words[0].lower().startswith("x"):
            if words[1] != "vdd":
                raise ngspice.SimulationError(f"{words[0]} in pll_top does not take vdd first")
            # instances of one block share its supply
            if words[-1] not in blocks:
                blocks.append(words[-1])
            line = " ".join([words[0], f"vdd_{words[-1]}"] + words[2:])
        body.append(line)
    if not blocks:
        raise ngspice.SimulationError("no block instances found in pll_top")

    header = " ".join([".subckt", "pll_power"] + [f"vdd_{block}" for block in blocks] + ports)
    top = folder / "pll_power.spice"
    top.write_text("\n".join(header if line is None else line for line in body) + "\n")
    return {"file": top, "name": "pll_power", "supplies": blocks}


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def main():
    folder, header, netlist, vdd = ngspice.environment()
    loop.compile_logic(folder)
    top = power_top(folder)
    preset, tuned = loop.tuned_preset(folder, header, netlist, vdd, DIVIDE, None)
    preset, placed = loop.start_in_lock(folder, header, netlist, vdd, DIVIDE, preset, tuned["lsb_pct"], top)

    started = time.time()
    shifts = [(loop.LOCK.release + 1, placed)]
    first = loop.LOCK.release + 1 + WARM_CYCLES
    start = loop.reference_edge(first, shifts)
    stop = loop.reference_edge(first + CYCLES, shifts)
    saves = [f"i(vvdd_{block})" for block in top["supplies"]]
    deck = loop.deck(header, netlist, vdd, preset, stop + loop.PERIOD * 0.1, shifts, False, DIVIDE, loop.LOCK, top, saves)
    ngspice.run(folder, "power", deck, minutes=30)
    print(f"power_minutes = {(time.time() - started) / 60:.2f}")

    # in lock over the window
    data = rawfile.read_raw(folder / "loop.raw")
    ref_edges, fb_edges = loop.compared_edges(data, vdd, loop.LOCK)
    errors = measure.edge_errors(ref_edges, fb_edges)
    print("power run edge errors, ps: " + " ".join(f"{value * 1e12:.0f}" for value in errors))
    out_edges = measure.edges(data["time"], data["v(clk_out)"], vdd / 2)
    output = measure.frequency(out_edges[(out_edges > start) & (out_edges < stop)])
    print(f"output_ghz = {output / 1e9:.4f}")
    if abs(measure.worst(errors)) > LOCK_PS * 1e-12:
        raise measure.MeasureError(f"not in lock: edge error {measure.worst(errors) * 1e12:.0f} ps")

    total = 0.0
    for block in top["supplies"]:
        name = f"i(vvdd_{block})"
        if name not in data:
            raise measure.MeasureError(f"{name} is missing from the raw file")
        power = -vdd * measure.average(data["time"], data[name], start, stop)
        total += power
        print(f"{block}_mw = {power * 1e3:.3f}")
    print(f"analog_mw = {total * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, ring_bench.BenchError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
