#!/usr/bin/env python3
# =============================================================================
# loop.py              closed loop on transistors from preset codes
# =============================================================================
"""Closed loop on transistors from preset codes, in the two-run form.

- lock run: count_errors (feedback periods that are not N ring cycles),
  correction_sign_ok, the edge errors, and spur_dbc from the last four
  reference cycles, which errs high (12.5 MHz resolution, the step's tail
  still in the window).
- settling run: settled_error_ps, from the model's settling run.
- step_error_pct: the lock run's edge errors after the step against the
  model's step response at the same corner and N.

`--whole` runs the whole transistor loop alone from its own tuning (the long
runs at N = 16 and 24). `--parked` stops after the parked runs and
`--lock-only` after the lock run.

`--supply-step` runs the lock run for 33 cycles with the reference unstepped
and the IP's supply stepped as the supply bench steps it (20 mV in a 10 ns
edge through its impedance) at 70 ns, and the loop model from the same
preset through the same step with the supply bench's fitted response; it
writes both cycle by cycle to supply_step.csv.
"""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import loop as model  # noqa: E402
from pll import fit, measure, ngspice, range_plan, rawfile  # noqa: E402

# after the model package, which benches/model.py would otherwise shadow
sys.path.insert(0, str(ROOT / "benches"))
import ring as ring_bench  # noqa: E402
import supply as supply_bench  # noqa: E402

F_REF        = 50e6
PERIOD       = 1 / F_REF
RANGE0_GUESS_HZ = 0.73e9
EDGE         = 80e-12
SOURCE_OHM   = 50
DIVIDE       = 20
STEP_SELECT  = 7           # 1/8 LSB a cycle, the acquisition step after the first reversal
RESET_END    = 5e-9
FIRST_EDGE   = 10e-9
CODE_LOADED  = 40e-9       # whole form: parked frequency read from here, after two REF edges at the preset
PHASE_ERROR  = 1e-9        # reference late by this after release, or at the step
STOP         = 0.8e-6
STEPS_CYCLE  = 50
SETTLE       = 16
LOCK_CYCLES  = 10          # compared reference edges in the lock run
STEP_CYCLE   = 2           # the third compared edge is the first one late
SPUR_CYCLES  = 4
LOCK_TAIL    = 3e-9        # the lock run ends this long after its last reference edge
# The placement run's first feedback edge comes a reference period after release
# (N ring cycles at the corrected code), the divider's latency (at most 0.4 ns)
# and at most one ring cycle of realignment (1.25 ns at N = 16) later: 20.7 to
# 21.5 ns after release at N = 20. The run ends this long after the period.
PLACEMENT_TAIL = 2.5e-9
# supply run: the reference unstepped, the IP's supply stepped as the supply bench steps it
SUPPLY_AT     = 70e-9       # the second compared reference edge, so the third is the first it reaches
SUPPLY_CYCLES = 33          # compared reference edges in the supply run
SUPPLY_SETTLE = 4           # last cycles of each run whose mean is its settled value
# model cycles from release to the step: the fit's law may put the preset some LSB
# off lock, which the integral path walks out at 1/8 LSB a cycle
MODEL_SETTLE  = 100
KIT_CELLS    = ngspice.kit_file(ngspice.KIT_CELLS)
TOP          = {"file": ROOT / "spice/pll_top.spice", "name": "pll_top", "supplies": []}


class Form(NamedTuple):
    """How a run starts: reference edges held in realignment, bias filter bypass and matrix solver.

    bypass: 0 filters engaged from the operating point, 1 bypassed until one
    cycle before release, 2 bypassed throughout (as loop_logic reads it).
    """
    release: int
    bypass: int
    klu: bool

    @property
    def release_time(self):
        return FIRST_EDGE + self.release * PERIOD

    @property
    def first_compared(self):
        return FIRST_EDGE + (self.release + 1) * PERIOD


# The whole runs keep the first loop's form. The lock run starts from the
# operating point, where the codes are already at their presets, so it can
# release on the second reference edge. Its bias filters stay bypassed, since
# a filter engaged at the operating point drifts the ring by 0.05% in 100 ns
# (a parked run at tt) while it settles to the running ring over microseconds.
# The filters sit outside the loop's path, so its dynamics are unchanged.
# KLU runs the lock run at ff in two thirds of the time. Every run that
# places the reference for another must use the same solver, since the
# solver alone has moved the first feedback edge by a ring cycle.
WHOLE = Form(release=3, bypass=1, klu=False)
LOCK  = Form(release=1, bypass=2, klu=True)


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------
OUTPUTS = ([f"code{bit}" for bit in range(7, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)]
           + ["range1", "range0", "park", "fb_rst"] + [f"pdiv{bit}" for bit in range(2, -1, -1)]
           + [f"sdiv{bit}" for bit in range(2, -1, -1)] + ["fast"])
LOGIC_SOURCES = ["loop_core.sv", "sign_capture.sv", "integral_path.sv", "divider_ratio.sv"]


def start_levels(preset, divide, bypass):
    """Each output's level at the operating point, as loop_logic encodes it."""
    code, band, ring_range, _ = preset
    bits = [(code >> bit) & 1 for bit in range(7, -1, -1)] + [(band >> bit) & 1 for bit in range(3, -1, -1)]
    bits += [(ring_range >> 1) & 1, ring_range & 1, 1, 1]
    bits += [((divide // 4) >> bit) & 1 for bit in range(2, -1, -1)] + [((divide % 4) >> bit) & 1 for bit in range(2, -1, -1)]
    return bits + [int(bypass != 0)]


def compile_logic(folder):
    """loop_core and its driver, built into the run folder for d_cosim."""
    sources = [str(ROOT / "benches/loop_logic.sv")] + [str(ROOT / "rtl" / name) for name in LOGIC_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", str(folder / "loop_logic.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise ngspice.SimulationError("iverilog failed: " + (done.stderr or done.stdout)[-1000:])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def reference_edge(edge, shifts):
    """Time of reference edge `edge`; each (from_edge, shift) moves that edge and those after it."""
    return FIRST_EDGE + edge * PERIOD + sum(shift for start, shift in shifts if edge >= start)


def reference_source(vdd, stop, shifts):
    """Reference edges every 20 ns, moved by `shifts`."""
    points = ["0 0"]
    edge = 0
    while reference_edge(edge, shifts) < stop:
        start = reference_edge(edge, shifts)
        fall = start + PERIOD / 2
        points.append(f"{start:.12g} 0 {start + EDGE:.12g} {vdd:g} {fall:.12g} {vdd:g} {fall + EDGE:.12g} 0")
        edge += 1
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, vdd, preset, stop, shifts, parked, divide, form, top=TOP, saves=(), supply=None):
    """The loop on transistors; `supply`, a source's value, feeds the IP's own rail through its impedance.

    On that rail are the top and the logic's cells (ties, buffers, flops); the
    reference's buffer and the clock load stay on the bench's supply.
    """
    code, band, ring_range, pump_range = preset
    args = [f"+preset_code={code}", f"+preset_band={band}", f"+preset_range={ring_range}", f"+n={divide}",
            f"+step_select={STEP_SELECT}",
            f"+release_cycle={form.release}", f"+stay_parked={int(parked)}", f"+bypass={int(form.bypass)}"]
    step = 1 / (STEPS_CYCLE * divide * F_REF)
    supplies = [f"vdd_{block}" for block in top["supplies"]]
    rail = "vdd" if supply is None else "vdd_ip"
    if supply is not None and supplies:
        raise ngspice.SimulationError("a stepped supply feeds the top's one vdd, and this top has block supplies")
    lines = [
        "* closed loop on transistors",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top["file"]}"',
        f'.include "{KIT_CELLS}"',
        "",
        "vsup vdd 0 {vdd}",
    ]
    lines += [f"v{block} {block} 0 {{vdd}}" for block in supplies]
    if supply is not None:
        lines += ["", "* the IP's supply through the source's impedance",
                  f"vsupply supply 0 {supply}", f"rsupply supply {rail} {supply_bench.SUPPLY_OHM:g}"]
    lines += [
        "",
        "* reference through its source impedance and a clock buffer",
        f"vref_source ref_source 0 {reference_source(vdd, stop, shifts)}",
        f"rref_source ref_source ref_pin {SOURCE_OHM}",
        "xref_buffer ref_pin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "cw_ref_pin ref_pin 0 5f",
        "cw_ref     ref     0 15f",
        "",
        "* reset",
        f"vrst_source rst_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + EDGE:.6g} {vdd:g})",
        f"rrst_source rst_source rst_pin {SOURCE_OHM}",
        "xrst_buffer rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
        f"xearly_buffer early 0 0 {rail} {rail} early_buffered sky130_fd_sc_hd__buf_1",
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
    for name, level in zip(OUTPUTS, start_levels(preset, divide, form.bypass)):
        cell = "sky130_fd_sc_hd__inv_2" if level else "sky130_fd_sc_hd__buf_2"
        lines.append(f"x{name}_buffer {name}_logic 0 0 {rail} {rail} {name} {cell}")
        lines.append(f"cw_{name} {name} 0 5f")
    lines += [
        f"xtie 0 0 {rail} {rail} tie_high tie_low sky130_fd_sc_hd__conb_1",
        "",
        "* analog core",
        f"xpll {' '.join(supplies)} {rail} 0 ref tie_high fb_rst park tie_high fast tie_high tie_low",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 band0 band1 band2 band3 range0 range1",
        "+ " + " ".join("tie_high" if (pump_range >> bit) & 1 else "tie_low" for bit in range(2)),
        f"+ pdiv0 pdiv1 pdiv2 sdiv0 sdiv1 sdiv2 early fb clk_out mon vctrl ref_gated {top['name']}",
        "",
        "* next stages",
        "xclk_load clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16",
        "cw_clk_out clk_out 0 50f",
        f"xmon_load mon tie_low 0 0 {rail} {rail} mon_q sky130_fd_sc_hd__dfxtp_1",
        "cw_mon_q mon_q 0 2f",
        f"xgated_load ref_gated tie_low 0 0 {rail} {rail} gated_q sky130_fd_sc_hd__dfxtp_1",
        "cw_gated_q gated_q 0 2f",
        "",
        "* reference gate and its twin open, as in lock; fb starts high, which",
        "* would leave the twin's latch undecided at the operating point",
        ".ic v(xpll.xgate.xlatch.a_642_307#)={vdd} v(xpll.xgate.xtwin.a_642_307#)={vdd}",
        "cw_clk_load clk_load 0 5f",
        "",
        ".option method=trap" + (" klu" if form.klu else ""),
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "write loop.raw v(ref) v(fb) v(clk_out) v(vctrl) v(xpll.vref) v(early) "
        + " ".join(f"v(code{bit})" for bit in range(8)) + "".join(f" {name}" for name in saves),
        "rusage totiter traniter tranpoints trantime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def compared_edges(data, vdd, form, tail=PERIOD / 2):
    """Reference edges from the first compared one to `tail` before the end, and the FB edges.

    A feedback edge that would come after the record's end is missing, so
    edge_errors raises for its reference edge.
    """
    time_axis = data["time"]
    ref_edges = measure.edges(time_axis, data["v(ref)"], vdd / 2)
    fb_edges = measure.edges(time_axis, data["v(fb)"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > form.first_compared - PERIOD / 2) & (ref_edges < time_axis[-1] - tail)]
    return ref_edges, fb_edges


def whole_figures(raw, vdd, form):
    data = rawfile.read_raw(raw)
    ref_edges, fb_edges = compared_edges(data, vdd, form)
    errors = measure.edge_errors(ref_edges, fb_edges)
    settled = measure.settled_error(ref_edges, fb_edges, SETTLE)
    out_edges = measure.edges(data["time"], data["v(clk_out)"], vdd / 2)
    window = out_edges[out_edges > ref_edges[-SETTLE - 1]]
    spur = measure.spur_dbc(window, F_REF)
    return errors, settled, spur


def ring_counts(out_edges, fb_edges):
    """Ring cycles in each feedback period, counted between points half a ring cycle before the FB edges.

    FB is retimed on a ring edge and clk_out is buffered from one, so an FB edge
    can fall within a picosecond of a clk_out edge, where the count would turn on
    rounding; half a ring cycle earlier lies midway between two clk_out edges.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size < 3:
        raise measure.MeasureError("too few output edges for a ring period")
    half = 0.5 * float(np.median(np.diff(out_edges)))
    return measure.cycle_counts(out_edges, np.asarray(fb_edges, dtype=float) - half)


def lock_figures(raw, vdd, cycles=LOCK_CYCLES):
    """Edge errors, ring cycles per feedback period, and the spur of the lock run's last cycles."""
    data = rawfile.read_raw(raw)
    ref_edges, fb_edges = compared_edges(data, vdd, LOCK, LOCK_TAIL / 2)
    if ref_edges.size != cycles:
        raise measure.MeasureError(f"lock run holds {ref_edges.size} compared reference edges, not {cycles}")
    errors = measure.edge_errors(ref_edges, fb_edges)
    out_edges = measure.edges(data["time"], data["v(clk_out)"], vdd / 2)
    paired = fb_edges[np.searchsorted(fb_edges, ref_edges - PERIOD / 2)]
    counts = ring_counts(out_edges, paired)
    window = out_edges[out_edges > ref_edges[-SPUR_CYCLES - 1]]
    spur = measure.spur_dbc(window, F_REF)
    return errors, counts, spur


# -----------------------------------------------------------------------------
# Preset codes from the ring, DAC and bias at this corner
# -----------------------------------------------------------------------------
def tune(folder, header, netlist, vdd, divide):
    """Range by the range step, then the band and code nearest N x 50 MHz, parked."""
    target = divide * F_REF
    ranges = []
    for value in range(4):
        guess = ranges[0]["f"] * 1.3 ** value if ranges else RANGE0_GUESS_HZ
        ranges += ring_bench.run(folder, header, netlist, vdd, f"tune_range{value}", [(value, 8, 128, 0.0, guess)])
    selected = range_plan.likely_range(ranges[range_plan.DEFAULT_RANGE]["f"], divide)
    f8 = ranges[selected]["f"]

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
    return {"range": selected, "pump_range": range_plan.likely_pump_range(ranges[range_plan.DEFAULT_RANGE]["f"], divide),
            "band": band, "code": code, "f_check": check, "lsb_pct": 100 * slope / target}


def parked_run(folder, header, netlist, vdd, preset, name, divide, form, stop, parked=True, shifts=(), top=TOP,
               supply=None):
    """Whole loop to `stop`, the pump parked unless told; returns the output, feedback and reference edges."""
    ngspice.run(folder, name, deck(header, netlist, vdd, preset, stop, list(shifts), parked, divide, form, top,
                                   supply=supply), minutes=30)
    data = rawfile.read_raw(folder / "loop.raw")
    return [measure.edges(data["time"], data[name], vdd / 2) for name in ("v(clk_out)", "v(fb)", "v(ref)")]


def first_feedback(fb_edges, form):
    fb_edges = fb_edges[fb_edges > form.release_time]
    if fb_edges.size == 0:
        raise ngspice.SimulationError("no feedback edge after realignment in the parked run")
    return fb_edges[0]


def tuned_preset(folder, header, netlist, vdd, divide, preset):
    started = time.time()
    tuned = None
    if preset is None:
        tuned = tune(folder, header, netlist, vdd, divide)
        preset = (tuned["code"], tuned["band"], tuned["range"], tuned["pump_range"])
        print(f"preset_code = {tuned['code']}")
        print(f"preset_band = {tuned['band']}")
        print(f"preset_range = {tuned['range']}")
        print(f"preset_pump_range = {tuned['pump_range']}")
        print(f"dac_lsb_pct = {tuned['lsb_pct']:.4g}")
    print(f"tune_minutes = {(time.time() - started) / 60:.2f}")
    return preset, tuned


def corrected(preset, tuned, parked, target):
    """The code that brings the parked frequency to the target, by the tuning's DAC slope."""
    code = min(255, max(0, preset[0] + round((target / parked - 1) * 100 / tuned["lsb_pct"])))
    print(f"loop_code = {code}")
    return (code, *preset[1:])


def start_whole(folder, header, netlist, vdd, divide, preset=None):
    """Tuning and one parked run, in the first loop's form; returns the preset and the reference shift.

    The parked run gives the ring's frequency at the preset with every real load
    on the ring, which corrects the code, and the first feedback edge after
    realignment, scaled to the corrected code.
    """
    preset, tuned = tuned_preset(folder, header, netlist, vdd, divide, preset)
    started = time.time()
    target = divide * F_REF
    out_edges, fb_edges, _ = parked_run(folder, header, netlist, vdd, preset, "parked", divide, WHOLE,
                                        WHOLE.release_time + 2 * PERIOD)
    parked = measure.frequency(out_edges[(out_edges > CODE_LOADED) & (out_edges < WHOLE.release_time + PERIOD)])
    feedback = first_feedback(fb_edges, WHOLE)
    print(f"parked_ghz = {parked / 1e9:.5f}")
    print(f"first_feedback_ns = {(feedback - WHOLE.release_time) * 1e9:.3f}")
    if tuned:
        preset = corrected(preset, tuned, parked, target)
        feedback = WHOLE.release_time + (feedback - WHOLE.release_time) * parked / target
    print(f"parked_minutes = {(time.time() - started) / 60:.2f}")
    return preset, feedback - WHOLE.first_compared


def start_in_lock(folder, header, netlist, vdd, divide, preset, lsb_pct, top=TOP, supply=None):
    """A parked run for the frequency at `preset`, and a run to the first feedback edge at the corrected code.

    The first feedback edge after realignment depends on where the ring's phase
    falls at release, which a changed code moves, and on the pump's kick as it
    leaves park, so it is taken from a run at the loop's own code with the pump
    released as in the lock run. Its reference is held back half a period, so
    the detector does nothing before that edge. With lsb_pct None the preset
    is used as given. Returns the loop's preset and the reference shift that
    puts the first compared reference edge on that feedback edge.

    Both runs take the same top as the run they prepare: where the release
    falls close to a ring edge, the mere order of the circuit's equations has
    moved the first feedback edge by over half a ring cycle. So too the supply,
    whose step must come after both runs' end.
    """
    started = time.time()
    if lsb_pct:
        out_edges, _, _ = parked_run(folder, header, netlist, vdd, preset, "frequency", divide, LOCK,
                                     FIRST_EDGE + PERIOD, top=top, supply=supply)
        parked = measure.frequency(out_edges[out_edges > FIRST_EDGE])
        print(f"parked_ghz = {parked / 1e9:.5f}")
        preset = corrected(preset, {"lsb_pct": lsb_pct}, parked, divide * F_REF)
    stop = LOCK.release_time + PERIOD + PLACEMENT_TAIL
    out_edges, fb_edges, ref_edges = parked_run(folder, header, netlist, vdd, preset, "placement", divide, LOCK, stop,
                                                False, [(LOCK.release + 1, PERIOD / 2)], top, supply)
    feedback = first_feedback(fb_edges, LOCK)

    # the reference buffer's delay, from the source's edges to the detector's input
    sources = np.array([reference_edge(edge, []) for edge in range(LOCK.release + 1)])
    if ref_edges.size < sources.size:
        raise ngspice.SimulationError("the placement run lost a reference edge before release")
    delay = float(np.mean(ref_edges[:sources.size] - sources))
    print(f"reference_delay_ps = {delay * 1e12:.1f}")
    before = out_edges[(out_edges > FIRST_EDGE) & (out_edges < LOCK.release_time)]
    print(f"loop_parked_ghz = {measure.frequency(before) / 1e9:.5f}")
    print(f"first_feedback_ns = {(feedback - LOCK.release_time) * 1e9:.3f}")
    print(f"parked_minutes = {(time.time() - started) / 60:.2f}")
    return preset, feedback - delay - LOCK.first_compared


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def whole_run(folder, header, netlist, vdd, preset, placed, divide, form, stop, minutes):
    """The whole transistor loop to `stop`, the reference 1 ns late from the first compared edge."""
    started = time.time()
    shifts = [(form.release + 1, placed + PHASE_ERROR)]
    ngspice.run(folder, "loop", deck(header, netlist, vdd, preset, stop, shifts, False, divide, form), minutes=minutes)
    print(f"loop_minutes = {(time.time() - started) / 60:.2f}")
    errors, settled, spur = whole_figures(folder / "loop.raw", vdd, form)
    print("whole run edge errors, ps: " + " ".join(f"{value * 1e12:.0f}" for value in errors))
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    return settled, spur


def lock_run(folder, header, netlist, vdd, preset, placed, divide, cycles=LOCK_CYCLES, step=PHASE_ERROR, supply=None,
             saves=()):
    """Ten reference cycles on transistors from lock, the reference 1 ns late from the third.

    The supply run takes `cycles`, a zero step and the IP's `supply`.
    """
    started = time.time()
    shifts = [(LOCK.release + 1, placed), (LOCK.release + 1 + STEP_CYCLE, step)]
    stop = reference_edge(LOCK.release + cycles, shifts) + LOCK_TAIL
    ngspice.run(folder, "lock", deck(header, netlist, vdd, preset, stop, shifts, False, divide, LOCK, saves=saves,
                                     supply=supply), minutes=30 * cycles / LOCK_CYCLES)
    print(f"lock_minutes = {(time.time() - started) / 60:.2f}")
    errors, counts, spur = lock_figures(folder / "loop.raw", vdd, cycles)
    print("lock run edge errors, ps: " + " ".join(f"{value * 1e12:.0f}" for value in errors))
    print("lock run ring cycles per feedback period: " + " ".join(str(count) for count in counts))
    return errors, counts, spur


# -----------------------------------------------------------------------------
# Settling run and step response from the loop model
# -----------------------------------------------------------------------------
def fitted(folder, header, netlist, vdd, divide):
    """The fitted loop parameters at this corner and N, and the preset that the fit's ring law gives."""
    started = time.time()
    params = fit.fit(folder / "fit", header, netlist, vdd, divide)
    preset = (int(params["lock_code"]), int(params["lock_band"]), int(params["ring_range_selected"]),
              int(params["pump_range_selected"]))
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")
    print(f"preset_code = {preset[0]}")
    print(f"preset_band = {preset[1]}")
    print(f"preset_range = {preset[2]}")
    print(f"preset_pump_range = {preset[3]}")
    print(f"dac_lsb_pct = {100 * params['dac_lsb_frac']:.4g}")
    return params, preset


def settling(folder, header, netlist, vdd, params, preset):
    """Largest |FB - REF| over the model settling run's last cycles, from the loop's preset, 1 ns late."""
    started = time.time()
    (folder / "settling").mkdir(exist_ok=True)
    errors = np.asarray(model.settling_run(folder / "settling", header, netlist, vdd, params, preset, PHASE_ERROR))
    print(f"settling_minutes = {(time.time() - started) / 60:.2f}")
    print("settling run edge errors, ps: " + " ".join(f"{value * 1e12:.0f}" for value in errors))
    if errors.size < 2 * SETTLE:
        raise measure.MeasureError(f"settling run gave {errors.size} edge errors, need {2 * SETTLE}")
    return float(np.max(np.abs(errors[-SETTLE:])))


def step_agreement(folder, params, divide, response):
    """step_error_pct of the lock run's response against the model's step response at this corner and N."""
    (folder / "step").mkdir(exist_ok=True)
    modelled = np.asarray(model.step_response(folder / "step", params, divide, PHASE_ERROR))
    print("model step response, ps: " + " ".join(f"{value * 1e12:.0f}" for value in modelled))
    if modelled.size < response.size:
        raise measure.MeasureError(f"model step response has {modelled.size} edges, the lock run {response.size}")
    return measure.step_error_pct(response, modelled[:response.size], PHASE_ERROR)


# -----------------------------------------------------------------------------
# Supply run: the IP's supply stepped, on transistors and on the model
# -----------------------------------------------------------------------------
CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]


def period_rows(time_axis, vctrl, bits, ref_edges, first, count):
    """vctrl - vref's mean and the code over each period that ends at ref_edges[first:first + count].

    The period before an edge sets the phase that the edge's error reads. bits
    maps code7..code0 to (time, level) with 1 for high, as model.word reads them.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if first < 1 or count < 1 or first + count > ref_edges.size:
        raise measure.MeasureError(f"no period before each of reference edges {first} to {first + count - 1}")
    spans = ref_edges[first - 1:first + count]
    means = np.array([measure.average(time_axis, vctrl, start, stop) for start, stop in zip(spans[:-1], spans[1:])])
    codes = model.word(bits, CODE_BITS, 0.5 * (spans[:-1] + spans[1:]))
    return means, codes


def supply_reading(errors, vctrl, codes, reached=STEP_CYCLE, settle=SUPPLY_SETTLE):
    """A supply run's figures from its rows, the step first reaching the row `reached`.

    Moves are taken from the row before: the error's and vctrl's largest move
    (signed, with its cycle, 1 for the first edge reached), their settled move
    (the mean of the last `settle` rows), and the code's walk to the end and
    its farthest code.
    """
    rows = [np.asarray(values, dtype=float) for values in (errors, vctrl, codes)]
    if len({row.size for row in rows}) != 1 or any(row.ndim != 1 for row in rows):
        raise measure.MeasureError("a supply run needs one error, vctrl and code for each edge")
    if rows[0].size < reached + settle or not all(np.all(np.isfinite(row)) for row in rows):
        raise measure.MeasureError(f"a supply run needs {reached + settle} finite rows or more")
    figures = {}
    for name, row in zip(("error", "vctrl", "code"), rows):
        moves = row[reached:] - row[reached - 1]
        cycle = measure.worst(range(moves.size), key=lambda index: abs(moves[index]))
        figures[f"{name}_before"] = float(row[reached - 1])
        figures[f"{name}_peak"] = float(moves[cycle])
        figures[f"{name}_peak_cycle"] = cycle + 1
        figures[f"{name}_settled"] = float(np.mean(moves[-settle:]))
    figures["code_end"] = float(rows[2][-1] - rows[2][reached - 1])
    return figures


def transistor_rows(raw, vdd, cycles):
    """The supply run's compared edges: edge errors, vctrl - vref, the code and the IP's rail, a row each."""
    data = rawfile.read_raw(raw)
    ref_edges, fb_edges = compared_edges(data, vdd, LOCK, LOCK_TAIL / 2)
    every = measure.edges(data["time"], data["v(ref)"], vdd / 2)
    first = int(np.searchsorted(every, ref_edges[0]))
    if ref_edges.size != cycles or not np.array_equal(every[first:first + cycles], ref_edges):
        raise measure.MeasureError(f"the supply run holds {ref_edges.size} compared reference edges, not {cycles}")
    bits = {name: (data["time"], data[f"v({name})"] / vdd) for name in CODE_BITS}
    vctrl, codes = period_rows(data["time"], data["v(vctrl)"] - data["v(xpll.vref)"], bits, every, first, cycles)
    rail, _ = period_rows(data["time"], data["v(vdd_ip)"], bits, every, first, cycles)
    return ref_edges, measure.edge_errors(ref_edges, fb_edges), vctrl, codes, rail


def model_supply_run(folder, params, preset, divide, step):
    """The loop model from `preset`, settled, through the supply step as the supply run takes it.

    The step's edge starts on a reference edge MODEL_SETTLE cycles after
    release, and SUPPLY_CYCLES edges are read from STEP_CYCLE - 1 before it.
    Returns the reference edges, edge errors, vctrl - vref and the code, a row each.
    """
    values = model.checked(params)
    model.build_ring(folder)
    model.build_logic(folder, "core_driver")
    at_edge = model.RELEASE + 1 + MODEL_SETTLE
    first = at_edge - (STEP_CYCLE - 1)
    stop = model.FIRST_EDGE + (first + SUPPLY_CYCLES) * PERIOD
    at = model.FIRST_EDGE + at_edge * PERIOD
    rises = model.reference_edges(stop)
    settings = model.core_settings(preset[:3], divide, STEP_SELECT)
    data = model.run_model(folder, "supply", values, divide, "core_driver", settings, rises, stop,
                           supply=supply_bench.supply_pwl(0.0, step, at, stop), saves=("v(vctrl)", "v(supply)"))
    ref_edges, fb_edges = model.clock_edges(data, "ref"), model.clock_edges(data, "fb")
    if ref_edges.size < first + SUPPLY_CYCLES or abs(ref_edges[at_edge] - at) > 1e-12:
        raise model.ModelError(f"the model run holds {ref_edges.size} reference edges, not {first + SUPPLY_CYCLES}")
    settled = measure.edge_errors(ref_edges[at_edge - model.LOCK_CYCLES:at_edge], fb_edges)
    if np.max(np.abs(settled)) > model.LOCK_WINDOW:
        raise model.ModelError("the model loop was not in lock when the supply stepped")
    used = ref_edges[first:first + SUPPLY_CYCLES]
    vctrl, codes = period_rows(data["time"], data["v(vctrl)"] - model.VREF, data, ref_edges, first, SUPPLY_CYCLES)
    return used, measure.edge_errors(used, fb_edges), vctrl, codes


def show_reading(name, reading):
    print(f"{name}_error_before_ps = {reading['error_before'] * 1e12:.1f}")
    print(f"{name}_error_peak_ps = {reading['error_peak'] * 1e12:.1f}")
    print(f"{name}_error_peak_cycle = {reading['error_peak_cycle']}")
    print(f"{name}_error_settled_ps = {reading['error_settled'] * 1e12:.1f}")
    print(f"{name}_vctrl_before_mv = {reading['vctrl_before'] * 1e3:.2f}")
    print(f"{name}_vctrl_peak_mv = {reading['vctrl_peak'] * 1e3:.2f}")
    print(f"{name}_vctrl_peak_cycle = {reading['vctrl_peak_cycle']}")
    print(f"{name}_vctrl_settled_mv = {reading['vctrl_settled'] * 1e3:.2f}")
    print(f"{name}_code_before = {reading['code_before']:.0f}")
    print(f"{name}_code_peak = {reading['code_peak']:+.0f}")
    print(f"{name}_code_end = {reading['code_end']:+.0f}")


def supply_step_run(folder, header, netlist, vdd, params, preset, placed, divide, step, supply):
    """The supply run on transistors and on the model, each read and written cycle by cycle."""
    started = time.time()
    found = supply_bench.transistor_figures(folder / "supply", header, netlist, vdd, step, params)
    supplied = supply_bench.supplied_params(params, found)
    print(f"supply_fit_minutes = {(time.time() - started) / 60:.2f}")
    print(f"rail_step_mv = {found['rail_step'] * 1e3:.3f}")
    for key in model.SUPPLY_KEYS:
        print(f"model_{key} = {supplied[key]:.6g}")

    (errors, counts, _), modelled = supply_bench.in_parallel(
        (lock_run, folder, header, netlist, vdd, preset, placed, divide, SUPPLY_CYCLES, 0.0, supply, ["v(vdd_ip)"]),
        (model_supply_run, folder / "supply_model", supplied, preset, divide, step))
    ref_edges, errors, vctrl, codes, rail = transistor_rows(folder / "loop.raw", vdd, SUPPLY_CYCLES)
    _, model_errors, model_vctrl, model_codes = modelled
    count_errors = measure.count_errors(counts, divide)
    print("supply run ring cycles per feedback period: " + " ".join(str(count) for count in counts))
    print(f"count_errors = {count_errors}")

    transistor = supply_reading(errors, vctrl, codes)
    modelled = supply_reading(model_errors, model_vctrl, model_codes)
    show_reading("transistor", transistor)
    show_reading("model", modelled)
    moves = errors[STEP_CYCLE:] - errors[STEP_CYCLE - 1]
    model_moves = model_errors[STEP_CYCLE:] - model_errors[STEP_CYCLE - 1]
    difference = measure.worst(moves - model_moves)
    print(f"model_difference_ps = {difference * 1e12:.1f}")
    print(f"rail_move_mv = {(np.mean(rail[-SUPPLY_SETTLE:]) - rail[STEP_CYCLE - 1]) * 1e3:.2f}")

    with open(folder / "supply_step.csv", "w") as out:
        out.write("cycle,ref_ns,rail_v,error_ps,vctrl_mv,code,model_error_ps,model_vctrl_mv,model_code\n")
        for row in range(SUPPLY_CYCLES):
            out.write(f"{row - STEP_CYCLE + 1},{ref_edges[row] * 1e9:.4f},{rail[row]:.5f},{errors[row] * 1e12:.2f},"
                      f"{vctrl[row] * 1e3:.3f},{codes[row]},{model_errors[row] * 1e12:.2f},"
                      f"{model_vctrl[row] * 1e3:.3f},{model_codes[row]}\n")
    print(f"supply_minutes = {(time.time() - started) / 60:.2f}")
    if count_errors:
        print("loop bench failed: the supply run miscounts", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # LOOP_DIVIDE and LOOP_WHOLE serve the make targets, which run the bench through signoff
    parser.add_argument("--divide", type=int, default=int(os.environ.get("LOOP_DIVIDE", DIVIDE)),
                        choices=range(16, 25), metavar="N")
    parser.add_argument("--whole", action="store_true", default=os.environ.get("LOOP_WHOLE") == "1",
                        help="the whole transistor loop alone, as the first loop ran")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the whole run, s")
    parser.add_argument("--loop-minutes", type=float, default=60, help="time-out of the whole run")
    parser.add_argument("--preset", nargs=4, type=int, metavar=("CODE", "BAND", "RANGE", "PUMP_RANGE"))
    parser.add_argument("--parked", action="store_true", help="stop after the parked runs")
    parser.add_argument("--lock-only", action="store_true", help="stop after the lock run")
    parser.add_argument("--supply-step", action="store_true",
                        help="the lock run and the model through a step of the IP's supply in place of the phase step")
    options = parser.parse_args()
    if options.supply_step and options.whole:
        parser.error("--supply-step runs the two-run form's lock run, not --whole")
    folder, header, netlist, vdd = ngspice.environment()
    compile_logic(folder)
    preset = tuple(options.preset) if options.preset else None

    if options.whole:
        preset, placed = start_whole(folder, header, netlist, vdd, options.divide, preset)
        if options.parked:
            return 0
        settled, spur = whole_run(folder, header, netlist, vdd, preset, placed, options.divide, WHOLE, options.stop,
                                  options.loop_minutes)
        print(f"settled_error_ps = {settled * 1e12:.1f}")
        print(f"spur_dbc = {spur:.1f}")
        return 0

    # fit, then the parked runs at the fit's preset
    params, fitted_preset = fitted(folder, header, netlist, vdd, options.divide)
    lsb_pct = None if preset else 100 * params["dac_lsb_frac"]
    step = supply = None
    if options.supply_step:
        step = supply_bench.step_for(supply_bench.corner_name(header, folder), vdd)
        print(f"supply_step_mv = {step * 1e3:+g}")
        supply = supply_bench.supply_pwl(vdd, step, SUPPLY_AT, reference_edge(LOCK.release + SUPPLY_CYCLES + 2, []))
    preset, placed = start_in_lock(folder, header, netlist, vdd, options.divide, preset or fitted_preset, lsb_pct,
                                   supply=supply)
    if options.parked:
        return 0
    if options.supply_step:
        return supply_step_run(folder, header, netlist, vdd, params, preset, placed, options.divide, step, supply)

    # lock run
    errors, counts, spur = lock_run(folder, header, netlist, vdd, preset, placed, options.divide)
    response = errors[STEP_CYCLE:] - errors[STEP_CYCLE - 1]
    count_errors = measure.count_errors(counts, options.divide)
    sign_ok = measure.corrects_toward_zero(response, PHASE_ERROR)
    print("lock run step response, ps: " + " ".join(f"{value * 1e12:.0f}" for value in response))
    print(f"count_errors = {count_errors}")
    print(f"correction_sign_ok = {int(sign_ok)}")
    print(f"spur_dbc = {spur:.1f}")
    if options.lock_only:
        return 0

    # settling run and the step comparison, on the model
    print(f"settled_error_ps = {settling(folder, header, netlist, vdd, params, preset) * 1e12:.1f}")
    print(f"step_error_pct = {step_agreement(folder, params, options.divide, response):.1f}")

    if count_errors or not sign_ok:
        print("loop bench failed: the lock run miscounts or corrects the wrong way", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, ring_bench.BenchError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
