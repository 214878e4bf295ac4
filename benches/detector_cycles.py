#!/usr/bin/env python3
# =============================================================================
# detector_cycles.py   successive reference cycles of gate, PFD, sense flop and pump
# =============================================================================
"""Balance and reset of the detector over successive 50 MHz cycles, kit cells as drawn.

The gate, PFD, sense flop and pump are the pll_top instance lines with the
top's wire loads, the pump at range 2. REF and FB come from kit clkbuf_4
cells through 50 ohm, each loaded by 15 fF of route, as in the loop bench, and
a kit clkbuf_2 as the logic's clock root, and a kit flop on the falling REF edge reads the sense flop's early
output as the logic's sign capture does. Every kit cell is simulated from
Magic's extraction of the kit's own cell layout (make kit-cells), so that its
devices carry their junction areas and its nets their wiring: signoff gives a
command bench the kit's plain netlists, which carry neither.

FB is offset from REF by a new amount in each cycle, swept up from FB 300 ps
early to 300 ps late and back down, in 4 ps steps within 28 ps of zero and at
40, 80, 150 and 300 ps beyond. The solver's truncation-error tolerance is
tightened (trtol 1 against 7), so that the steps stay short on the edges and
long between them: with the default, a run of the same circuit turned the
sign 32 times more than with 20 ps steps throughout, and with trtol 1 it gave
the same thresholds at a fifth of the time. Figures:

- threshold_up_ps, threshold_down_ps: the offset at which the captured sign
  turns from FB-first to REF-first going up, and back going down, each the
  midpoint of the last offset read one way and the first read the other way;
- midpoint_ps and static_phase_ps: their midpoint and its magnitude, the
  static phase error that the integral path settles at;
- hysteresis_ps: the up threshold less the down threshold;
- stuck_cycles: cycles in which UP or DN is still high half a period after
  the REF edge, when the reset should have ended both long before;
- reversals: turns of the sign beyond one each way.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, ngspice, rawfile  # noqa: E402

PERIOD     = 20e-9
FIRST_EDGE = 10e-9
EDGE       = 80e-12       # 10 to 90% of the sources, before the kit buffers
SOURCE_OHM = 50
START_CYCLES = 3          # cycles at the sweep's first offset, after the reset ends
FINE_PS    = 28           # 4 ps steps within this of zero
FINE_STEP  = 4
COARSE     = [40, 80, 150, 300]   # and these steps beyond it, each way
MID_CYCLE  = 9.5e-9       # UP and DN read here after each REF edge, before REF falls
READ_AFTER = 19e-9        # the captured sign read here, after the falling REF edge

KIT_EXTRACTED = ROOT / "build" / "extracted"
# kit cells that the bench itself places
BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_1",
               "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
KIT_SUBCKT = re.compile(r"(?ims)^\.subckt\s+(sky130_fd_sc_hd__\w+)\b.*?^\.ends\b[^\n]*\n?")


class BenchError(RuntimeError):
    """A run whose figures cannot be read."""


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
def sweep_offsets():
    """FB offsets in ps, one for each cycle: up from the widest early offset to the widest late one, then back down."""
    fine = list(range(-FINE_PS, FINE_PS + 1, FINE_STEP))
    up = [-value for value in COARSE[::-1]] + fine + COARSE
    return up + up[::-1][1:]


def clock_source(edges, vdd):
    """A PWL clock with a rising edge at each time of `edges`, high for half a period."""
    points = ["0 0"]
    for start in edges:
        fall = start + PERIOD / 2
        points.append(f"{start:.12g} 0 {start + EDGE:.12g} {vdd:g} {fall:.12g} {vdd:g} {fall + EDGE:.12g} 0")
    return "pwl(" + " ".join(points) + ")"


def cycle_edges(offsets_ps):
    """REF edge times and FB edge times: START_CYCLES at the first offset, then one cycle an offset."""
    offsets = [offsets_ps[0]] * START_CYCLES + list(offsets_ps)
    ref = [FIRST_EDGE + PERIOD * index for index in range(len(offsets))]
    fb = [edge + offset * 1e-12 for edge, offset in zip(ref, offsets)]
    return np.array(ref), np.array(fb), offsets


# -----------------------------------------------------------------------------
# Kit cells as drawn
# -----------------------------------------------------------------------------
def with_extracted_kit_cells(netlist, extra=(), folder=KIT_EXTRACTED):
    """The netlist less its kit cells, and Magic's extraction of each of those and of `extra`."""
    names = sorted(set(KIT_SUBCKT.findall(netlist)) | set(extra))
    missing = [name for name in names if not (Path(folder) / f"{name}.spice").is_file()]
    if missing:
        raise BenchError("no extraction of " + ", ".join(missing) + f" in {folder} (make kit-cells)")
    text = KIT_SUBCKT.sub("", netlist)
    cells = []
    for name in names:
        cell = (Path(folder) / f"{name}.spice").read_text()
        if not re.search(rf"(?im)^\.subckt\s+{name}\b", cell):
            raise BenchError(f"{folder}/{name}.spice holds no subcircuit {name}")
        cells.append(cell)
    return text, cells


TOP = ROOT / "spice" / "pll_top.spice"
# blocks of the top that the bench holds, and the nets whose wire loads it keeps
TOP_BLOCKS = ("xbias", "xgate", "xpfd", "xsense", "xcp")
# nets that the bench drives through its own buffers and loads
BENCH_DRIVEN = ("ref", "fb")
TOP_PORTS = ("vdd vss ref ref_en fb fb_rst pd_n fast park pump_range0 pump_range1 "
             "vref icp iring idac vctrl ref_gated up upb dn dnb early")


def detector_top(top=TOP):
    """A subcircuit of pll_top's own instance lines for bias, gate, PFD, sense flop and pump, with their wire loads."""
    lines = [line for line in Path(top).read_text().splitlines() if line and not line.startswith("*")]
    blocks = [line for line in lines if line.split()[0] in TOP_BLOCKS]
    if sorted(line.split()[0] for line in blocks) != sorted(TOP_BLOCKS):
        raise BenchError(f"{top} does not hold each of " + " ".join(TOP_BLOCKS) + " once")
    inner = {net for line in blocks for net in line.split()[1:-1]} - set(BENCH_DRIVEN)
    wires = [line for line in lines if line.startswith("cw_") and line.split()[1] in inner]
    return [f".subckt detector_top {TOP_PORTS}", *blocks, *wires, ".ends detector_top"]


def deck(header, netlist, cells, vdd, stop, ref_edges, fb_edges):
    lines = [
        "* detector over successive cycles",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{cells}"',
        "",
        "vsup vdd 0 {vdd}",
        "",
        "* clocks through their source impedance and kit clock buffers",
        f"vref_source ref_source 0 {clock_source(ref_edges, vdd)}",
        f"vfb_source  fb_source  0 {clock_source(fb_edges, vdd)}",
        f"rref_source ref_source ref_pin {SOURCE_OHM}",
        f"rfb_source  fb_source  fb_pin  {SOURCE_OHM}",
        "xref_buffer ref_pin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "xfb_buffer  fb_pin  0 0 vdd vdd fb  sky130_fd_sc_hd__clkbuf_4",
        "cw_ref_pin ref_pin 0 5f",
        "cw_fb_pin  fb_pin  0 5f",
        "* route as in the loop bench, and the logic's clock roots, on ref and fb",
        "cw_ref ref 0 15f",
        "cw_fb  fb  0 15f",
        "xref_root ref 0 0 vdd vdd ref_root sky130_fd_sc_hd__clkbuf_2",
        "xfb_root  fb  0 0 vdd vdd fb_root  sky130_fd_sc_hd__clkbuf_2",
        "cw_ref_root ref_root 0 10f",
        "cw_fb_root  fb_root  0 10f",
        "",
        "* reset until 3 ns, park low, power on, fast start off",
        f"vrst_source rst_source 0 pwl(0 {vdd:g} 3n {vdd:g} {3e-9 + EDGE:.6g} 0)",
        f"rrst_source rst_source rst_pin {SOURCE_OHM}",
        "xrst_buffer rst_pin 0 0 vdd vdd fb_rst sky130_fd_sc_hd__buf_1",
        "xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
        "",
        "* the pll_top instance lines and wire loads; the pump at range 2",
        *detector_top(),
        "xdetector vdd 0 ref tie_high fb fb_rst tie_high tie_low tie_low tie_low tie_high",
        "+ vref icp iring idac vctrl ref_gated up upb dn dnb early detector_top",
        "",
        "* next stages: ring transconductor inputs, ring and DAC bias, logic flops",
        "xmload_ctrl 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmload_ref  0 vref  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmring_load iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4",
        "xmdac_load  idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=319",
        "xcap_clk  ref_root 0 0 vdd vdd capture_clk sky130_fd_sc_hd__inv_1",
        "xcap_flop capture_clk early 0 0 vdd vdd captured sky130_fd_sc_hd__dfxtp_1",
        "xgated_flop ref_gated tie_low 0 0 vdd vdd gated_q sky130_fd_sc_hd__dfxtp_1",
        "cw_capture_clk capture_clk 0 2f",
        "cw_captured captured 0 2f",
        "cw_gated_q gated_q 0 2f",
        "",
        ".option trtol=1",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6g} 0 1n",
        "write cycles.raw v(ref) v(fb) v(up) v(dn) v(early) v(captured)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def thresholds(offsets_ps, decisions):
    """Up and down thresholds and the sign's extra turns, from one decision an offset.

    The sweep rises to its peak and falls back. Going up, the threshold lies
    between the last offset read 0 and the first read 1 after it; going down,
    between the last read 1 and the first read 0 after it.
    """
    offsets = list(offsets_ps)
    values = list(decisions)
    if len(offsets) != len(values) or len(offsets) < 4:
        raise BenchError(f"{len(offsets)} offsets against {len(values)} decisions")
    if any(value not in (0, 1) for value in values):
        raise BenchError("a decision is neither 0 nor 1")
    peak = int(np.argmax(offsets))
    if offsets[:peak + 1] != sorted(offsets[:peak + 1]) or offsets[peak:] != sorted(offsets[peak:], reverse=True):
        raise BenchError("the offsets do not rise to one peak and fall back")

    def turn(part, values_part, before, after):
        changes = [index for index in range(1, len(values_part)) if values_part[index] != values_part[index - 1]]
        ends = [index for index in changes if values_part[index - 1] == before and values_part[index] == after]
        if not ends or values_part[-1] != after or values_part[0] != before:
            raise BenchError(f"the sign does not turn from {before} to {after} within the sweep")
        index = ends[-1]
        return (part[index - 1] + part[index]) / 2, len(changes) - 1

    up, up_extra = turn(offsets[:peak + 1], values[:peak + 1], 0, 1)
    down, down_extra = turn(offsets[peak:], values[peak:], 1, 0)
    return up, down, up_extra + down_extra


def figures(data, vdd, ref_edges, offsets):
    """Per-cycle decisions and stuck outputs, and the figures from them."""
    time = data["time"]
    for name in ("v(up)", "v(dn)", "v(captured)"):
        if name not in data:
            raise BenchError(f"{name} is missing from the raw file")
    if time[-1] < ref_edges[-1] + READ_AFTER:
        raise BenchError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last read")
    mid = ref_edges + MID_CYCLE
    high = (np.interp(mid, time, data["v(up)"]) > vdd / 2) | (np.interp(mid, time, data["v(dn)"]) > vdd / 2)
    read = np.interp(ref_edges + READ_AFTER, time, data["v(captured)"])
    if np.any(np.abs(read - vdd / 2) < 0.4 * vdd):
        raise BenchError("a captured sign is between the rails at its read")
    decisions = [int(value > vdd / 2) for value in read]
    swept = slice(START_CYCLES, None)
    up, down, extra = thresholds(offsets[swept], decisions[swept])
    return {"threshold_up_ps": up, "threshold_down_ps": down, "midpoint_ps": (up + down) / 2,
            "static_phase_ps": abs(up + down) / 2, "hysteresis_ps": up - down,
            "stuck_cycles": int(np.sum(high)), "reversals": extra}, decisions


def main():
    folder, header, netlist, vdd = ngspice.environment()
    text, cells = with_extracted_kit_cells(Path(netlist).read_text(), BENCH_CELLS)
    (folder / "cells.spice").write_text(text)
    (folder / "kit_extracted.spice").write_text("\n".join(cells))
    ref_edges, fb_edges, offsets = cycle_edges(sweep_offsets())
    stop = ref_edges[-1] + PERIOD
    ngspice.run(folder, "cycles", deck(header, folder / "cells.spice", folder / "kit_extracted.spice",
                                       vdd, stop, ref_edges, fb_edges), minutes=20)
    data = rawfile.read_raw(folder / "cycles.raw")
    values, decisions = figures(data, vdd, ref_edges, offsets)
    print("cycles, offset ps and captured sign: "
          + " ".join(f"{offset:g}:{bit}" for offset, bit in zip(offsets, decisions)))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, BenchError, OSError) as error:
        print(f"detector_cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
