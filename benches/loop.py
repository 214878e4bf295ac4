#!/usr/bin/env python3
# =============================================================================
# loop.py              closed loop on transistors from preset codes
# =============================================================================
"""Closed loop at N = 20 from preset codes with a phase error on the reference.

Prints settled_error_ps and spur_dbc for the rows, and the preset, the first
edge error and the run time for the record. `--stop` and `--parked` serve
the timing runs and the preset check by hand.

Every corner runs whole on transistors. At ff a corner took 35.5 minutes in
the sign-off run of 2026-12-20, over the 30-minute bound; the specification's
two-run form needs the fitted loop model, which is not built yet, so this is
listed in signoff/pending.
"""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, ngspice, rawfile  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring as ring_bench  # noqa: E402

F_REF        = 50e6
PERIOD       = 1 / F_REF
EDGE         = 80e-12
SOURCE_OHM   = 50
DIVIDE       = 20
STEP_SELECT  = 7           # 1/8 LSB a cycle, the acquisition step after the first reversal
RESET_END    = 5e-9
FIRST_EDGE   = 10e-9
RELEASE      = 3           # reference edges held in realignment
RELEASE_TIME = FIRST_EDGE + RELEASE * PERIOD
CODE_LOADED  = 40e-9       # parked frequency read from here, after two REF edges at the preset
PHASE_ERROR  = 1e-9        # reference late by this after release
STOP         = 0.8e-6
STEPS_CYCLE  = 50
SETTLE       = 16
KIT_CELLS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------
OUTPUTS = ([f"code{bit}" for bit in range(7, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)]
           + ["range1", "range0", "park", "fb_rst"] + [f"pdiv{bit}" for bit in range(2, -1, -1)]
           + [f"sdiv{bit}" for bit in range(2, -1, -1)] + ["fast"])


def start_levels(preset):
    """Each output's level at the operating point, as loop_logic encodes it."""
    code, band, ring_range = preset
    bits = [(code >> bit) & 1 for bit in range(7, -1, -1)] + [(band >> bit) & 1 for bit in range(3, -1, -1)]
    bits += [(ring_range >> 1) & 1, ring_range & 1, 1, 1]
    bits += [((DIVIDE // 4) >> bit) & 1 for bit in range(2, -1, -1)] + [((DIVIDE % 4) >> bit) & 1 for bit in range(2, -1, -1)]
    return bits + [1]


def compile_logic(folder):
    """loop_core and its driver, built into the run folder for d_cosim."""
    sources = [str(ROOT / "benches/loop_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", str(folder / "loop_logic.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise ngspice.SimulationError("iverilog failed: " + (done.stderr or done.stdout)[-1000:])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def reference_source(vdd, stop, shift_from, shift):
    """Reference edges every 20 ns; those from edge shift_from on come `shift` later."""
    points = ["0 0"]
    edge = 0
    while True:
        start = FIRST_EDGE + edge * PERIOD + (shift if edge >= shift_from else 0.0)
        if start + PERIOD > stop + PERIOD:
            break
        fall = start + PERIOD / 2
        points.append(f"{start:.12g} 0 {start + EDGE:.12g} {vdd:g} {fall:.12g} {vdd:g} {fall + EDGE:.12g} 0")
        edge += 1
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, vdd, preset, stop, shift, parked):
    code, band, ring_range = preset
    args = [f"+preset_code={code}", f"+preset_band={band}", f"+preset_range={ring_range}", f"+n={DIVIDE}",
            f"+step_select={STEP_SELECT}",
            f"+release_cycle={RELEASE}", f"+stay_parked={int(parked)}"]
    step = 1 / (STEPS_CYCLE * DIVIDE * F_REF)
    lines = [
        "* closed loop on transistors",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/pll_top.spice"',
        f'.include "{KIT_CELLS}"',
        "",
        "vsup vdd 0 {vdd}",
        "",
        "* reference through its source impedance and a clock buffer",
        f"vref_source ref_source 0 {reference_source(vdd, stop, RELEASE + 1, shift)}",
        f"rref_source ref_source ref_pin {SOURCE_OHM}",
        "xref_buffer ref_pin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "cw_ref_pin ref_pin 0 5f",
        "cw_ref     ref     0 15f",
        "",
        "* reset",
        f"vrst_source rst_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + EDGE:.6g} {vdd:g})",
        f"rrst_source rst_source rst_pin {SOURCE_OHM}",
        "xrst_buffer rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
        "xearly_buffer early 0 0 vdd vdd early_buffered sky130_fd_sc_hd__buf_1",
        "",
        "* logic",
        "alogic_in [ref rst_n early_buffered] [ref_digital rst_digital early_digital] to_digital",
        ".model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p",
        "alogic [ref_digital rst_digital early_digital] [" + " ".join(f"{name}_digital" for name in OUTPUTS) + "] logic",
        '.model logic d_cosim simulation="ivlng" delay=10p sim_args=["loop_logic.vvp" '
        + " ".join(f'"{arg}"' for arg in args) + "]",
        "alogic_out [" + " ".join(f"{name}_digital" for name in OUTPUTS) + "] ["
        + " ".join(f"{name}_logic" for name in OUTPUTS) + "] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p",
        "",
        "* logic outputs through kit buffers, or inverters where the start level is 1",
    ]
    for name, level in zip(OUTPUTS, start_levels(preset)):
        cell = "sky130_fd_sc_hd__inv_2" if level else "sky130_fd_sc_hd__buf_2"
        lines.append(f"x{name}_buffer {name}_logic 0 0 vdd vdd {name} {cell}")
        lines.append(f"cw_{name} {name} 0 5f")
    lines += [
        "xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
        "",
        "* analog core",
        "xpll vdd 0 ref fb_rst park tie_high fast tie_high tie_low",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 band0 band1 band2 band3 range0 range1",
        "+ pdiv0 pdiv1 pdiv2 sdiv0 sdiv1 sdiv2 early fb clk_out mon vctrl pll_top",
        "",
        "* next stages",
        "xclk_load clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16",
        "cw_clk_out clk_out 0 50f",
        "xmon_load mon tie_low 0 0 vdd vdd mon_q sky130_fd_sc_hd__dfxtp_1",
        "cw_mon_q mon_q 0 2f",
        "cw_clk_load clk_load 0 5f",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "write loop.raw v(ref) v(fb) v(clk_out) v(vctrl) v(xpll.vref) v(early) "
        + " ".join(f"v(code{bit})" for bit in range(8)),
        "rusage totiter traniter tranpoints trantime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figures(raw, vdd):
    data = rawfile.read_raw(raw)
    time_axis = data["time"]
    ref_edges = measure.edges(time_axis, data["v(ref)"], vdd / 2)
    fb_edges = measure.edges(time_axis, data["v(fb)"], vdd / 2)
    start = FIRST_EDGE + (RELEASE + 1) * PERIOD
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < time_axis[-1] - PERIOD / 2)]
    errors = measure.edge_errors(ref_edges, fb_edges)
    settled = measure.settled_error(ref_edges, fb_edges, SETTLE)
    out_edges = measure.edges(time_axis, data["v(clk_out)"], vdd / 2)
    window = out_edges[out_edges > ref_edges[-SETTLE - 1]]
    spur = measure.spur_dbc(window, F_REF)
    return errors, settled, spur, data


# -----------------------------------------------------------------------------
# Preset codes from the ring, DAC and bias at this corner
# -----------------------------------------------------------------------------
def tune(folder, header, netlist, vdd, target):
    """Range by the range step, then the band and code nearest the target frequency, parked."""
    ranges = []
    for value in range(4):
        guess = ranges[0]["f"] * 1.3 ** value if ranges else ring_bench.CENTRE_HZ / 1.3
        ranges += ring_bench.run(folder, header, netlist, vdd, f"tune_range{value}", [(value, 8, 128, 0.0, guess)])
    chosen = min(ranges, key=lambda row: abs(math.log(row["f"] / ring_bench.CENTRE_HZ)))
    selected, f8 = chosen["range"], chosen["f"]

    bands = [band for band in range(16) if abs(math.log(ring_bench.band_guess(f8, band, 128, 0.0) / target)) < 0.12]
    points = [(selected, band, code, 0.0, ring_bench.band_guess(f8, band, code, 0.0)) for band in bands for code in (0, 255)]
    rows = ring_bench.run(folder, header, netlist, vdd, "tune_bands", points)
    spans = {}
    for row in rows:
        spans.setdefault(row["band"], {})[row["code"]] = row["f"]
    inside = [band for band, span in spans.items() if span[0] <= target <= span[255]]
    if not inside:
        raise ngspice.SimulationError(f"no band between {min(bands)} and {max(bands)} reaches {target / 1e9:g} GHz")
    band = min(inside, key=lambda band: abs((target - spans[band][0]) / (spans[band][255] - spans[band][0]) - 0.5))
    low, high = spans[band][0], spans[band][255]
    code = round(255 * (target - low) / (high - low))

    # one more point near the target for the local DAC slope
    check = ring_bench.run(folder, header, netlist, vdd, "tune_code", [(selected, band, code, 0.0, target)])[0]["f"]
    slope = (high - low) / 255
    code = min(255, max(0, round(code + (target - check) / slope)))
    return {"range": selected, "band": band, "code": code, "f_check": check, "lsb_pct": 100 * slope / target}


def parked_run(folder, header, netlist, vdd, preset, name):
    """Whole loop with the pump parked; returns the ring's frequency and the first feedback edge."""
    ngspice.run(folder, name, deck(header, netlist, vdd, preset, RELEASE_TIME + 2 * PERIOD, 0.0, True), minutes=30)
    data = rawfile.read_raw(folder / "loop.raw")
    out_edges = measure.edges(data["time"], data["v(clk_out)"], vdd / 2)
    parked = measure.frequency(out_edges[(out_edges > CODE_LOADED) & (out_edges < RELEASE_TIME + PERIOD)])
    fb_edges = measure.edges(data["time"], data["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > RELEASE_TIME]
    if fb_edges.size == 0:
        raise ngspice.SimulationError("no feedback edge within two reference periods of realignment")
    return parked, fb_edges[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--preset", nargs=3, type=int, metavar=("CODE", "BAND", "RANGE"))
    parser.add_argument("--parked", action="store_true", help="stop after the parked run")
    options = parser.parse_args()
    folder, header, netlist, vdd = ngspice.environment()
    compile_logic(folder)
    started = time.time()
    if options.preset:
        preset = tuple(options.preset)
    else:
        tuned = tune(folder, header, netlist, vdd, DIVIDE * F_REF)
        preset = (tuned["code"], tuned["band"], tuned["range"])
        print(f"preset_code = {tuned['code']}")
        print(f"preset_band = {tuned['band']}")
        print(f"preset_range = {tuned['range']}")
        print(f"dac_lsb_pct = {tuned['lsb_pct']:.4g}")
    print(f"tune_minutes = {(time.time() - started) / 60:.2f}")

    # The parked run runs the whole loop with the pump parked. It gives the
    # ring's frequency at the preset with every real load on the ring, which
    # corrects the code, and the first feedback edge after realignment, so
    # that the reference can be placed PHASE_ERROR after it.
    started = time.time()
    target = DIVIDE * F_REF
    parked, first_feedback = parked_run(folder, header, netlist, vdd, preset, "parked")
    print(f"parked_ghz = {parked / 1e9:.5f}")
    print(f"first_feedback_ns = {(first_feedback - RELEASE_TIME) * 1e9:.3f}")
    if not options.preset:
        code = min(255, max(0, preset[0] + round((target / parked - 1) * 100 / tuned["lsb_pct"])))
        preset = (code, *preset[1:])
        # the first feedback edge comes a fixed number of ring cycles after release
        first_feedback = RELEASE_TIME + (first_feedback - RELEASE_TIME) * parked / target
        print(f"loop_code = {code}")
    shift = first_feedback + PHASE_ERROR - (FIRST_EDGE + (RELEASE + 1) * PERIOD)
    print(f"parked_minutes = {(time.time() - started) / 60:.2f}")
    if options.parked:
        return 0

    started = time.time()
    ngspice.run(folder, "loop", deck(header, netlist, vdd, preset, options.stop, shift, False), minutes=60)
    print(f"loop_minutes = {(time.time() - started) / 60:.2f}")
    errors, settled, spur, data = figures(folder / "loop.raw", vdd)
    print("edge errors, ps: " + " ".join(f"{value * 1e12:.0f}" for value in errors))
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"settled_error_ps = {settled * 1e12:.1f}")
    print(f"spur_dbc = {spur:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, ring_bench.BenchError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
