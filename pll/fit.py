#!/usr/bin/env python3
# =============================================================================
# fit.py               loop parameters from short block runs
# =============================================================================
import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import measure as wave, ngspice, range_plan, rawfile  # noqa: E402
import ring as ring_bench  # noqa: E402

F_REF          = 50e6
SOURCE_OHM     = 100
EDGE           = 80e-12
GROUPS         = ("ring", "pump", "detector", "dividers", "bias")

# ring points
LAW_BANDS      = (0, 5, 10, 15)
KV_STEP_V      = 0.05
LOCK_STEP      = 16                    # codes either side of the lock code
LAW_LIMIT      = 0.25                  # worst law error, in band steps

# integral path: the TRACK step at the step register's reset value of 4, 2**(4 - 10) LSB a cycle
STEP_LSB       = 2.0 ** (4 - 10)

# detector and pump
CYCLE          = 8e-9
STATIC_EDGES   = ((4e-9, 10e-9), (14e-9, 20e-9))   # (REF, FB) for UP, then (FB, REF) for DN
UP_WINDOW      = (6.5e-9, 9.8e-9)
IDLE_WINDOW    = (11.5e-9, 13.8e-9)
DN_WINDOW      = (16.5e-9, 19.8e-9)
SWEEP_START    = 24e-9
FINE_START     = 5e-9
DETECTOR_STEP  = 10e-12                # the pump's zero moves 3 ps at 25 ps, 0.1 ps at 4 ps
# The coarse sweep runs first over +-32 ps, which holds both flips at every
# corner (the sense balance and the pump zero lie within 10 ps of zero); only
# where a flip falls outside it does the wide sweep run, as the one sweep did.
COARSE_PS      = (-32, -16, 0, 16, 32)
WIDE_PS        = (-64, -48, -32, -16, 0, 16, 32, 48, 64)
FINE_STEP_PS   = 4
AC_HZ          = 10e6

# divider releases
RELEASES       = 4
HOLD_CYCLES    = 8
RELEASE_CYCLES = 6

# bias start-up
RAMP           = 1e-6
BIAS_STOP      = 4e-6
START_SHARE    = 0.95
END_SHARE      = 0.90


class FitError(RuntimeError):
    """A fit that failed: a run, a waveform or a figure that is missing or wrong."""


# -----------------------------------------------------------------------------
# Ring law
# -----------------------------------------------------------------------------
# The agreed law, f0 r^(range - 1) (1 + s code/255) / (1 + c band) (1 + kv dv),
# missed by up to 0.63 of a band step at ss. Two terms mend it: the DAC span
# grows by a share of itself each band, and every period carries a fixed delay.
#   base = f0 r^(range - 1) (1 + s (1 + d band) code/255) / (1 + c band)
#   f    = base / (1 + t base) (1 + kv (vctrl - vref))
# With d = t = 0 it is the agreed law, and kv stays the fractional gain.
LAW_KEYS = ("ring_f0_hz", "ring_range_ratio", "ring_band_c", "ring_dac_span", "kv_per_v",
            "ring_dac_band_slope", "ring_delay_s")


def law(params, ring_range, band, code, offset=0.0):
    """Ring frequency of the law at one setting; arrays broadcast."""
    missing = [key for key in LAW_KEYS if key not in params]
    if missing:
        raise FitError("law parameters missing: " + " ".join(missing))
    span = params["ring_dac_span"] * (1 + params["ring_dac_band_slope"] * np.asarray(band))
    base = (params["ring_f0_hz"] * params["ring_range_ratio"] ** (np.asarray(ring_range) - 1)
            * (1 + span * np.asarray(code) / 255) / (1 + params["ring_band_c"] * np.asarray(band)))
    return base / (1 + params["ring_delay_s"] * base) * (1 + params["kv_per_v"] * np.asarray(offset))


def _points(points):
    """Points as (range, band, code, offset, f) rows of floats, checked."""
    rows = []
    for point in points:
        try:
            ring_range, band, code, offset, frequency = (float(value) for value in point)
        except (TypeError, ValueError):
            raise FitError(f"ring point not understood: {point!r}") from None
        if not all(math.isfinite(value) for value in (ring_range, band, code, offset, frequency)):
            raise FitError(f"ring point holds a value that is not finite: {point!r}")
        if frequency <= 0 or not (0 <= band <= 15 and 0 <= code <= 255 and 0 <= ring_range <= 3):
            raise FitError(f"ring point out of range: {point!r}")
        rows.append((ring_range, band, code, offset, frequency))
    return np.array(rows, dtype=float).reshape(-1, 5)


def _solve(residual, start, iterations=80):
    """Gauss-Newton with step halving on a residual vector, numeric Jacobian."""
    values = np.array(start, dtype=float)
    error = residual(values)
    for _ in range(iterations):
        jacobian = np.empty((error.size, values.size))
        for column in range(values.size):
            delta = 1e-7 * max(1.0, abs(values[column]))
            moved = values.copy()
            moved[column] += delta
            jacobian[:, column] = (residual(moved) - error) / delta
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        scale = 1.0
        while scale > 1e-4:
            trial = values + scale * step
            trial_error = residual(trial)
            if np.all(np.isfinite(trial_error)) and trial_error @ trial_error <= error @ error:
                break
            scale /= 2
        else:
            break
        converged = np.max(np.abs(scale * step)) < 1e-10
        values, error = trial, trial_error
        if converged:
            break
    return values


def _params(values):
    log_f0, log_ratio, band_c, span, gain, slope, delay_ns = values
    return {"ring_f0_hz": math.exp(log_f0), "ring_range_ratio": math.exp(log_ratio), "ring_band_c": band_c,
            "ring_dac_span": span, "kv_per_v": gain, "ring_dac_band_slope": slope, "ring_delay_s": delay_ns * 1e-9}


def fit_law(points, mended=True):
    """Law parameters from measured points, least squares in band steps.

    Without points off vref the vctrl gain is left at zero, so that the
    band and code can be placed before the gain is measured there. With
    mended false the two added terms stay at zero: the agreed law.
    """
    table = _points(points)
    if table.shape[0] < 8:
        raise FitError(f"the law needs 8 points at least, got {table.shape[0]}")
    for column, name in ((0, "ranges"), (1, "bands"), (2, "codes")):
        if len(set(table[:, column])) < 2:
            raise FitError(f"the law needs points at two {name} at least")
    with_gain = bool(np.any(table[:, 3] != 0))
    if with_gain and not (np.any(table[:, 3] > 0) and np.any(table[:, 3] < 0)):
        raise FitError("the vctrl gain needs points on both sides of vref")

    # residuals in log frequency, weighted by a nominal band step
    weight = 1 / np.log1p(0.06 / (1 + 0.06 * table[:, 1]))

    def whole(values):
        values = list(values)
        if not with_gain:
            values[4:4] = [0.0]
        if not mended:
            values += [0.0, 0.0]
        return np.array(values)

    def residual(values):
        modelled = law(_params(whole(values)), table[:, 0], table[:, 1], table[:, 2], table[:, 3])
        with np.errstate(invalid="ignore", divide="ignore"):
            return weight * (np.log(modelled) - np.log(table[:, 4]))

    start = [math.log(np.median(table[:, 4])), 0.2, 0.06, 0.15] + ([0.3] if with_gain else []) + ([0.0, 0.0] if mended else [])
    values = whole(_solve(residual, start))
    params = {key: float(value) for key, value in _params(values).items()}
    if not all(math.isfinite(value) for value in params.values()):
        raise FitError(f"the law fit diverged: {params}")
    checks = (("ring_range_ratio", 1.0, "a higher range must run faster"),
              ("ring_band_c", 0.0, "a higher band must run slower"),
              ("ring_dac_span", 0.0, "a higher code must run faster"))
    for key, floor, meaning in checks + ((("kv_per_v", 0.0, "vctrl above vref must run faster"),) if with_gain else ()):
        if not params[key] > floor:
            raise FitError(f"{key} = {params[key]:.4g}, but {meaning}")
    return params


def law_errors(params, points):
    """Each point's law error in Hz and in band steps of the law at that point."""
    rows = []
    for ring_range, band, code, offset, frequency in _points(points):
        neighbour = band + 1 if band < 15 else band - 1
        step = abs(law(params, ring_range, band, code, offset) - law(params, ring_range, neighbour, code, offset))
        error = law(params, ring_range, band, code, offset) - frequency
        rows.append({"range": int(ring_range), "band": int(band), "code": int(code), "offset": offset,
                     "f_hz": frequency, "error_hz": error, "error_steps": error / step})
    return rows


def lock_point(params, selected, target):
    """Band and code of the law nearest the target, the band whose span puts it nearest mid code."""
    best = None
    for band in range(16):
        low, high = law(params, selected, band, 0), law(params, selected, band, 255)
        if not low <= target <= high:
            continue
        code = min(range(256), key=lambda value: abs(law(params, selected, band, value) - target))
        if best is None or abs(code - 127.5) < abs(best[1] - 127.5):
            best = (band, code)
    if best is None:
        raise FitError(f"no band of range {selected} reaches {target / 1e9:.4g} GHz by the law")
    return best


# -----------------------------------------------------------------------------
# Waveform figures
# -----------------------------------------------------------------------------
def crossing(levels, values):
    """Where values, taken at increasing levels, change sign: linear between the two that straddle zero."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size != values.size or levels.size < 2 or not np.all(np.isfinite(values)):
        raise FitError("a crossing needs two or more finite values, one for each level")
    if np.any(np.diff(levels) <= 0):
        raise FitError("levels of a crossing must increase")
    signs = np.sign(values)
    changes = np.flatnonzero(signs[:-1] * signs[1:] <= 0)
    if changes.size != 1 or signs[0] == signs[-1]:
        raise FitError(f"values do not change sign exactly once: {values.tolist()}")
    index = changes[0]
    if values[index] == values[index + 1]:
        return float(levels[index])
    return float(levels[index] - values[index] * (levels[index + 1] - levels[index]) / (values[index + 1] - values[index]))


def balance(offsets, decisions):
    """Offset at which a 0/1 decision turns from 0 to 1: the middle of the last 0 and first 1."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.size != decisions.size or offsets.size < 2:
        raise FitError("a balance needs one decision for each of two or more offsets")
    if np.any(np.diff(offsets) <= 0):
        raise FitError("offsets of a balance must increase")
    if not set(decisions.tolist()) <= {0, 1}:
        raise FitError(f"decisions must be 0 or 1: {decisions.tolist()}")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise FitError(f"the decision does not run from 0 to 1 over the offsets: {decisions.tolist()}")
    if np.any(np.diff(decisions) < 0):
        raise FitError(f"the decision is not monotonic in the offset: {decisions.tolist()}")
    first = int(np.argmax(decisions == 1))
    return float((offsets[first - 1] + offsets[first]) / 2)


def pulse_width(time, value, threshold, after):
    """Width of the first high pulse that rises after `after`."""
    rises = wave.edges(time, value, threshold, "rise")
    falls = wave.edges(time, value, threshold, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise FitError(f"no pulse after {after * 1e9:.3f} ns")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FitError(f"the pulse at {rises[0] * 1e9:.3f} ns never falls")
    return float(falls[0] - rises[0])


def realignment(releases, ring_edges, feedback_edges, divide, period):
    """Divider latency and worst first-edge error over several releases of the divider reset.

    Each release's latency is its first feedback edge less the first ring edge
    after the release and `divide` ring periods. The latencies fall into groups
    a ring period apart; the largest group's mean is the latency, and the
    error is the release furthest from it (positive when feedback is late).
    """
    releases = np.asarray(releases, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if releases.size < 2 or not (isinstance(divide, (int, np.integer)) and divide > 0) or not period > 0:
        raise FitError("realignment needs two or more releases, a divide ratio and a period")
    if np.any(np.diff(releases) <= 0):
        raise FitError("release times must increase")
    latencies, checked = [], 0
    for index, release in enumerate(releases):
        end = releases[index + 1] if index + 1 < releases.size else math.inf
        after = ring_edges[ring_edges > release]
        fed = feedback_edges[(feedback_edges > release) & (feedback_edges < end)]
        if after.size == 0:
            raise FitError(f"no ring edge after the release at {release * 1e9:.3f} ns")
        if fed.size == 0:
            raise FitError(f"no feedback edge after the release at {release * 1e9:.3f} ns")
        for first, second in zip(fed[:-1], fed[1:]):
            if abs(second - first - divide * period) > period / 2:
                raise FitError(f"feedback period {(second - first) / period:.2f} ring cycles after the release at "
                               f"{release * 1e9:.3f} ns, not {divide}")
            checked += 1
        latencies.append(fed[0] - after[0] - divide * period)
    if checked == 0:
        raise FitError("no feedback period was seen, so the count is unchecked")
    latencies = np.array(latencies)
    slots = np.round((latencies - latencies.min()) / period).astype(int)
    counts = np.bincount(slots)
    chosen = int(np.argmax(counts))
    latency = float(latencies[slots == chosen].mean())
    errors = latencies - latency
    return latency, float(errors[np.argmax(np.abs(errors))]), latencies.tolist()


def start_time(time, current, operating, start_share=START_SHARE, end_share=END_SHARE):
    """Last time the current rises through start_share of the operating-point current.

    The run must end above end_share of it, so a core that never started gives no time.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not (math.isfinite(operating) and operating > 0):
        raise FitError(f"the operating-point current must be positive, got {operating!r}")
    if time.size < 2 or time.size != current.size or not np.all(np.isfinite(current)):
        raise FitError("start-up needs a finite current waveform")
    if current[-1] < end_share * operating:
        raise FitError(f"the bias ends at {current[-1] / operating:.1%} of its operating-point current: it did not start")
    rises = wave.edges(time, current, start_share * operating, "rise", hysteresis=0.0)
    if rises.size == 0:
        raise FitError("the bias current never rises through its start-up level")
    return float(rises[-1])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def pwl(pulses, stop, vdd):
    """Clock from (rising edge, high time) pulses, EDGE-long edges."""
    points = ["0 0"]
    for start, high in pulses:
        fall = start + high
        points.append(f"{start:.12g} 0 {start + EDGE:.12g} {vdd:g} {fall:.12g} {vdd:g} {fall + EDGE:.12g} 0")
    points.append(f"{stop:.12g} 0")
    return "pwl(" + " ".join(points) + ")"


def level_pwl(steps, stop):
    """Level from (time, value) steps."""
    points = [f"0 {steps[0][1]:g}"]
    for (when, value), (_, before) in zip(steps[1:], steps[:-1]):
        points.append(f"{when:.12g} {before:g} {when + EDGE:.12g} {value:g}")
    points.append(f"{stop:.12g} {steps[-1][1]:g}")
    return "pwl(" + " ".join(points) + ")"


def opening(title, header, netlist, vdd):
    cells = ngspice.kit_file(ngspice.KIT_CELLS)
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"', "",
            "vsup        vdd      0 {vdd}", ""]


def driven(name, source, cell, vdd):
    """A logic input from a source through its impedance and a kit buffer."""
    return [f"v{name}_src  {name}_src 0 {source}",
            f"r{name}_src  {name}_src {name}_in {SOURCE_OHM}",
            f"x{name}_buf  {name}_in 0 0 vdd vdd {name} {cell}"]


def detector_deck(header, netlist, vdd, offsets, sweep_start, stop, name, pump_range):
    """Reference gate, PFD, sense flop and pump with the bias; vctrl held at vref through an ammeter.

    The gate, its twin and reset latch are the top's ref_gate with the top's
    loads, so the offset holds any skew between the PFD's two inputs. A full
    deck starts with static UP and DN windows and the AC and DC runs for
    Rp and Cr; every deck has one cycle for each FB - REF offset from sweep_start.
    """
    static = sweep_start == SWEEP_START
    ref, fb = [], []
    if static:
        (up_on, up_off), (dn_on, dn_off) = STATIC_EDGES
        ref += [(up_on, 2e-9), (dn_off, 2e-9)]
        fb += [(up_off, 2e-9), (dn_on, 2e-9)]
    for index, offset in enumerate(offsets):
        start = sweep_start + index * CYCLE
        ref.append((start, CYCLE / 2))
        fb.append((start + offset, CYCLE / 2))
    # the pump current follows its range share, so it runs at the lock's
    range_nets = " ".join("tie_high" if (pump_range >> bit) & 1 else "tie_low" for bit in range(2))
    lines = opening("fit, detector and pump", header, netlist, vdd)
    lines += driven("ref", pwl(ref, stop, vdd), "sky130_fd_sc_hd__clkbuf_2", vdd)
    lines += driven("fb", pwl(fb, stop, vdd), "sky130_fd_sc_hd__clkbuf_2", vdd)
    lines += driven("rst", f"pwl(0 {vdd:g} 3n {vdd:g} {3e-9 + EDGE:.6g} 0)", "sky130_fd_sc_hd__buf_1", vdd)
    lines += driven("park", "0", "sky130_fd_sc_hd__buf_1", vdd)
    lines += driven("pd_n", f"{vdd:g}", "sky130_fd_sc_hd__buf_1", vdd)
    lines += driven("fast", "0", "sky130_fd_sc_hd__buf_1", vdd)
    lines += [
        "",
        "xgate       vdd 0 ref tie_high fb rst ref_pfd fb_pfd pfd_rst ref_gated ref_gate",
        "xpfd        vdd 0 ref_pfd fb_pfd pfd_rst up upb dn dnb          pfd",
        "xsense      vdd 0 up dn early                                   sense",
        f"xcp         vdd 0 up upb dn dnb park {range_nets} icp vref vctrl cp",
        "xbias       vdd 0 pd_n fast vref icp iring idac                 bias",
        "vamm        vctrl vref dc 0 ac 1",
        "xtie        0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
        "",
        "* ring transconductor gates, logic flops, bias consumers, wires as in pll_top",
        "xload_ctrl  0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4",
        "xload_ref   0 vref  0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4",
        "xcap_clk    ref_in 0 0 vdd vdd capture_clk sky130_fd_sc_hd__inv_1",
        "xcap_flop   capture_clk early 0 0 vdd vdd captured sky130_fd_sc_hd__dfxtp_1",
        "xgated_flop ref_gated tie_low 0 0 vdd vdd gated_q sky130_fd_sc_hd__dfxtp_1",
        "xring_load  iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16",
        "xdac_load   idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=638",
        "cw_ref      ref   0 3f",
        "cw_fb       fb    0 3f",
        "cw_gated    ref_gated 0 10f",
        "cw_pfd_rst  pfd_rst 0 5f",
        "cw_up       up    0 8f",
        "cw_upb      upb   0 8f",
        "cw_dn       dn    0 8f",
        "cw_dnb      dnb   0 8f",
        "cw_early    early 0 10f",
        "cw_vctrl    vctrl 0 20f",
        "cw_vref     vref  0 30f",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ]
    if static:
        lines += [
            "dc vamm -0.05 0.05 0.05",
            "let rp_low = i(vamm)[0]",
            "let rp_high = i(vamm)[2]",
            "print rp_low rp_high",
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            "let ac_real = real(i(vamm))",
            "let ac_imag = imag(i(vamm))",
            "let ac_vctrl = real(v(vctrl))",
            "let ac_vref = real(v(vref))",
            "print ac_real ac_imag ac_vctrl ac_vref",
        ]
    lines += [f"tran 2p {stop:.6g} 0 {DETECTOR_STEP:.4g}",
              f"write {name}.raw v(ref) v(fb) v(up) v(dn) v(early) i(vamm)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dividers_deck(header, netlist, vdd, divide, releases, stop):
    """Prescaler, counters and retime on ring phases at the lock frequency, reset released several times."""
    period = 1 / (divide * F_REF)
    lines = opening("fit, dividers", header, netlist, vdd)
    # p1 follows p0 by two thirds of a period, as in the ring; each phase is a
    # pulse source through its impedance and a kit inverter
    for phase, lag in ((0, 0.0), (1, 2 / 3)):
        delay = period / 4 + lag * period
        lines += [f"vphase{phase}     src{phase} 0 pulse(0 {vdd:g} {delay:.6g} 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})",
                  f"rphase{phase}     src{phase} drive{phase} {SOURCE_OHM}",
                  f"xphase{phase}     drive{phase} 0 0 vdd vdd p{phase} sky130_fd_sc_hd__inv_2"]
    program, swallow = divide // 4, divide % 4
    for name, value in (("pbit", program), ("sbit", swallow)):
        for bit in range(3):
            level = vdd if (value >> bit) & 1 else 0.0
            lines += [f"v{name}{bit}      {name}{bit}v 0 {level:g}", f"r{name}{bit}      {name}{bit}v {name}{bit} {SOURCE_OHM}"]
    steps = [(0.0, vdd)]
    for release, length in releases:
        steps += [(release, 0.0), (release + length, vdd)]
    lines += [f"vreset      resetv 0 {level_pwl(steps, stop)}",
              f"rreset      resetv reseti {SOURCE_OHM}",
              "xreset      reseti 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2",
              "",
              "xpre        vdd 0 p0 rst mod pre prescaler",
              "xcount      vdd 0 pre pbit0 pbit1 pbit2 sbit0 sbit1 sbit2 rst mod fbraw counters",
              "xret        vdd 0 pre p1 fbraw fb retime",
              "",
              "* PFD input and search counter on fb, output buffer on p0",
              "xpfd_in     fb 0 0 vdd vdd pfd_in sky130_fd_sc_hd__inv_2",
              "xsearch     fb search_d 0 0 vdd vdd search_q sky130_fd_sc_hd__dfxtp_1",
              "xsearch_inv search_q 0 0 vdd vdd search_d sky130_fd_sc_hd__inv_2",
              f"ven         env 0 {vdd:g}",
              f"ren         env en {SOURCE_OHM}",
              "xout        vdd 0 p0 en clk_out outbuf",
              "cw_clk_out  clk_out 0 50f",
              "cw_p0       p0    0 20f",
              "cw_p1       p1    0 15f",
              "cw_pre      pre   0 10f",
              "cw_mod      mod   0 5f",
              "cw_fbraw    fbraw 0 5f",
              "cw_fb       fb    0 10f",
              "",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              f"tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}",
              "write fit_dividers.raw v(p0) v(rst) v(fb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_deck(header, netlist, vdd):
    """Bias from a supply ramp with its consumers; the operating point at full supply first."""
    lines = opening("fit, bias start-up", header, netlist, vdd)
    lines[lines.index("vsup        vdd      0 {vdd}")] = f"vramp       vsrc     0 dc {vdd:g} pwl(0 0 {RAMP:.6g} {vdd:g})"
    lines += [
        "rsrc        vsrc     vdd 2",
        "vmsup       vdd      vddb 0",
        "rpd         vdd      pd_n 10k",
        "cpd         pd_n     0 10p",
        "rfast       vdd      fast 1k",
        "cfast       fast     0 50f",
        "xbias       vddb 0 pd_n fast vref icp iring idac bias",
        "",
        "* pump, ring and DAC bias diodes through ammeters; pump Rp and Cr on vref",
        "xlcp        icpd   icpd   vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 m=4",
        "xlring      iringd iringd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=160",
        "xldac       idacd  idacd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=638",
        "vmcp        icpd   icp   0",
        "vmring      iringd iring 0",
        "vmdac       idacd  idac  0",
        "xrp         vctrl  vref 0 sky130_fd_pr__res_high_po_0p69 l=11.6",
        "xcr         vctrl  0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2",
        "cw_vref     vref   0 30f",
        "cw_vctrl    vctrl  0 20f",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "op",
        "let iring_op = i(vmring)",
        "print iring_op",
        f"tran 2n {BIAS_STOP:.6g} 0 2n uic",
        "write fit_bias.raw i(vmring)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def _figure(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise FitError(f"{where}: figure {name} missing")
    return values[name]


def measure_ring(folder, header, netlist, vdd, divide):
    """Range step, the law's bands and codes at the selected range, then DAC slope and gain at the lock code."""
    try:
        ranges, allowance = ring_bench.range_step(folder, header, netlist, vdd, "fit_")
        selected = range_plan.likely_range(ranges[range_plan.DEFAULT_RANGE]["f"], divide)
        pump_selected = range_plan.likely_pump_range(ranges[range_plan.DEFAULT_RANGE]["f"], divide)
        f8 = ranges[selected]["f"]

        def point(band, code):
            return (selected, band, code, 0.0, ring_bench.sweep_guess(f8, band, code, 0.0))

        # code 255 down the bands, then code 0 back up, so each run changes code once
        fast = [point(band, 255) for band in LAW_BANDS[:2]] + [point(band, 0) for band in LAW_BANDS[1::-1]]
        slow = [point(band, 255) for band in LAW_BANDS[2:]] + [point(band, 0) for band in LAW_BANDS[:1:-1]]
        rows = ranges + [row for group in ring_bench.batch(folder, header, netlist, vdd, "fit_bands", [fast, slow], allowance)
                         for row in group]
        table = [(row["range"], row["band"], row["code"], row["offset"], row["f"]) for row in rows]
        shape = fit_law(table)

        target = divide * F_REF
        band, code = lock_point(shape, selected, target)
        low, high = max(0, code - LOCK_STEP), min(255, code + LOCK_STEP)
        # each vctrl offset from its own operating point: a vctrl step settles over some 20 ns
        runs = [[(selected, band, low, 0.0, target), (selected, band, high, 0.0, target)],
                [(selected, band, code, -KV_STEP_V, target)], [(selected, band, code, KV_STEP_V, target)]]
        lock = [row for group in ring_bench.batch(folder, header, netlist, vdd, "fit_lock", runs, allowance) for row in group]
    except (ring_bench.BenchError, range_plan.PlanError) as error:
        raise FitError(f"ring: {error}") from None
    table += [(row["range"], row["band"], row["code"], row["offset"], row["f"]) for row in lock]
    params = fit_law(table)
    lower, upper, slower, faster = (row["f"] for row in lock)
    errors = law_errors(params, table)
    worst = max(errors, key=lambda row: abs(row["error_steps"]))
    return {
        **params,
        "ring_range_selected": selected,
        "pump_range_selected": pump_selected,
        "lock_band":           band,
        "lock_code":           code,
        "dac_lsb_frac":        (upper - lower) / (high - low) / (0.5 * (upper + lower)),
        "kv_lock_per_v":       (faster - slower) / (2 * KV_STEP_V) / (0.5 * (upper + lower)),
        "law_error_steps":     worst["error_steps"],
        "law_error_pct":       100 * max(abs(row["error_hz"]) / row["f_hz"] for row in errors),
        "ring_points":         [list(point) for point in table],
    }, errors


def brackets(data, offsets, vdd):
    """Whether a coarse sweep's first and last cycles hold both flips: the sense decision
    turns from 0 to 1, and the pump's charge from one sign to the other, inside it."""
    time_axis = data["time"]
    first, last = SWEEP_START, SWEEP_START + (len(offsets) - 1) * CYCLE
    early = [np.interp(start + CYCLE / 2 - 0.1e-9, time_axis, data["v(early)"]) for start in (first, last)]
    charges = [wave.average(time_axis, data["i(vamm)"], start - 1e-9, start + CYCLE - 1e-9) for start in (first, last)]
    idle = wave.average(time_axis, data["i(vamm)"], *IDLE_WINDOW)
    return bool(early[0] < vdd / 2 < early[1] and (charges[0] - idle) * (charges[1] - idle) < 0)


def measure_pump_and_detector(folder, header, netlist, vdd, groups, pump_range):
    """Pump currents, Rp and Cr, then the sense balance, pump zero and reset pulse from offset sweeps."""
    results = {}
    # the pump alone needs only the static windows and one cycle of sweep
    sweeps = ((COARSE_PS, "fit_detector"), (WIDE_PS, "fit_detector_wide"))
    if "detector" not in groups:
        sweeps = (((0,), "fit_detector"),)
    for sweep_ps, name in sweeps:
        coarse = [value * 1e-12 for value in sweep_ps]
        stop = SWEEP_START + len(coarse) * CYCLE
        values = ngspice.run(folder, name, detector_deck(header, netlist, vdd, coarse, SWEEP_START, stop, name, pump_range),
                            minutes=10)
        data = rawfile.read_raw(folder / f"{name}.raw")
        if "detector" not in groups or brackets(data, coarse, vdd):
            break
    time_axis, current = data["time"], data["i(vamm)"]

    idle = wave.average(time_axis, current, *IDLE_WINDOW)
    up = wave.average(time_axis, current, *UP_WINDOW) - idle
    dn = idle - wave.average(time_axis, current, *DN_WINDOW)
    if up <= 0 or dn <= 0:
        raise FitError(f"pump: UP {up * 1e6:.2f} uA and DN {dn * 1e6:.2f} uA into vctrl must both be positive")
    rp_low, rp_high = _figure(values, "rp_low", "pump"), _figure(values, "rp_high", "pump")
    if rp_low <= rp_high:
        raise FitError("pump: current through Rp does not follow vctrl - vref")
    rp = 0.1 / (rp_low - rp_high)
    ac_real, ac_imag = _figure(values, "ac_real", "pump"), _figure(values, "ac_imag", "pump")
    ac_vctrl, ac_vref = _figure(values, "ac_vctrl", "pump"), _figure(values, "ac_vref", "pump")
    # vamm's current leaves vctrl into vref: -i = (vctrl - vref)/Rp + j w C vctrl
    capacitance = (-ac_imag) / (2 * math.pi * AC_HZ * ac_vctrl)
    if not (capacitance > 0 and abs(-ac_real - (ac_vctrl - ac_vref) / rp) < 0.2 / rp):
        raise FitError(f"pump: vctrl admittance {-ac_real:.4g} {-ac_imag:+.4g}j S does not match Rp and a capacitor")
    if "pump" in groups:
        results.update({"icp_up_a": up, "icp_dn_a": dn, "rp_ohm": rp, "cr_f": capacitance})
    if "detector" not in groups:
        return results

    def sweep(data, offsets, sweep_start):
        time_axis = data["time"]
        half = vdd / 2
        decisions, charges = [], []
        for index in range(len(offsets)):
            start = sweep_start + index * CYCLE
            level = np.interp(start + CYCLE / 2 - 0.1e-9, time_axis, data["v(early)"])
            if abs(level - half) < 0.3 * vdd:
                raise FitError(f"detector: early at {level:.3f} V is no decision before REF falls")
            decisions.append(int(level > half))
            window = (start - 1e-9, start + CYCLE - 1e-9)
            charges.append((wave.average(time_axis, data["i(vamm)"], *window) - idle) * CYCLE)
        return decisions, charges

    decisions, charges = sweep(data, coarse, SWEEP_START)
    middle = SWEEP_START + list(sweep_ps).index(0) * CYCLE - 1e-9
    reset = 0.5 * (pulse_width(time_axis, data["v(up)"], vdd / 2, middle)
                   + pulse_width(time_axis, data["v(dn)"], vdd / 2, middle))
    pump_zero = crossing(coarse, charges)

    # fine sweep inside the coarse bracket; its ends are the coarse decisions
    low = balance(coarse, decisions) - (COARSE_PS[1] - COARSE_PS[0]) / 2 * 1e-12
    count = (COARSE_PS[1] - COARSE_PS[0]) // FINE_STEP_PS
    fine = [low + FINE_STEP_PS * 1e-12 * step for step in range(1, count)]
    stop = FINE_START + len(fine) * CYCLE
    ngspice.run(folder, "fit_detector_fine",
                detector_deck(header, netlist, vdd, fine, FINE_START, stop, "fit_detector_fine", pump_range),
                minutes=10)
    fine_decisions, _ = sweep(rawfile.read_raw(folder / "fit_detector_fine.raw"), fine, FINE_START)
    fine = [low] + fine + [low + (COARSE_PS[1] - COARSE_PS[0]) * 1e-12]
    fine_decisions = [0] + fine_decisions + [1]
    results.update({
        "detector_offset_s": balance(fine, fine_decisions),
        "pump_offset_s":     pump_zero,
        "reset_delay_s":     reset,
    })
    return results


def measure_dividers(folder, header, netlist, vdd, divide):
    """Divider latency and realignment error over releases a quarter ring period apart."""
    period = 1 / (divide * F_REF)
    # the first release runs two feedback periods, to check the count, the others one
    releases, start = [], 4e-9
    for index in range(RELEASES):
        length = ((2 if index == 0 else 1) * divide + RELEASE_CYCLES) * period
        releases.append((start, length))
        start += length + (HOLD_CYCLES + 0.25) * period
    stop = releases[-1][0] + releases[-1][1]
    ngspice.run(folder, "fit_dividers", dividers_deck(header, netlist, vdd, divide, releases, stop), minutes=10)
    data = rawfile.read_raw(folder / "fit_dividers.raw")
    half = vdd / 2
    resets = wave.edges(data["time"], data["v(rst)"], half, "fall")
    if resets.size != RELEASES:
        raise FitError(f"dividers: {resets.size} reset releases seen, {RELEASES} driven")
    ring_edges = wave.edges(data["time"], data["v(p0)"], half)
    feedback = wave.edges(data["time"], data["v(fb)"], half)
    latency, error, latencies = realignment(resets, ring_edges, feedback, divide, period)
    return {"divider_latency_s": latency, "realign_error_s": error, "realign_latencies_s": latencies}


def measure_bias(folder, header, netlist, vdd):
    values = ngspice.run(folder, "fit_bias", bias_deck(header, netlist, vdd), minutes=10)
    operating = _figure(values, "iring_op", "bias")
    data = rawfile.read_raw(folder / "fit_bias.raw")
    return {"bias_start_s": start_time(data["time"], data["i(vmring)"], operating), "bias_iring_a": operating}


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def fit(folder, header, netlist, vdd, n, measure=("all",)):
    """Section 2 and 4 parameters of the loop at this corner, measured on transistors."""
    groups = set(GROUPS) if "all" in measure else set(measure)
    unknown = groups - set(GROUPS)
    if unknown or not groups:
        raise FitError(f"measure takes 'all' or some of {', '.join(GROUPS)}; got {sorted(measure)}")
    if not (isinstance(n, (int, np.integer)) and 16 <= n <= 24):
        raise FitError(f"n must be an integer from 16 to 24, got {n!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, ngspice.kit_file(ngspice.KIT_CELLS)):
        if not Path(path).is_file():
            raise FitError(f"missing file {path}")

    started = _cpu()
    result = {"f_ref_hz": F_REF, "n": int(n), "f_out_hz": n * F_REF, "step_lsb": STEP_LSB}
    try:
        if "ring" in groups:
            ring, errors = measure_ring(folder, header, netlist, vdd, n)
            result.update(ring)
            worst = max(errors, key=lambda row: abs(row["error_steps"]))
            print(f"fit: law's worst error {worst['error_steps']:+.3f} band steps ({100 * worst['error_hz'] / worst['f_hz']:+.2f}%) "
                  f"at range {worst['range']} band {worst['band']} code {worst['code']} offset {worst['offset']:g} V")
            if abs(worst["error_steps"]) > LAW_LIMIT:
                print(f"fit: the law misses by more than {LAW_LIMIT} of a band step")
        if groups & {"pump", "detector"}:
            if "pump_range_selected" not in result:
                raise FitError("the pump and detector run at the lock's pump range, so they need the ring group")
            result.update(measure_pump_and_detector(folder, header, netlist, vdd, groups, result["pump_range_selected"]))
        if "dividers" in groups:
            result.update(measure_dividers(folder, header, netlist, vdd, n))
        if "bias" in groups:
            result.update(measure_bias(folder, header, netlist, vdd))
    except (ngspice.SimulationError, wave.MeasureError) as error:
        raise FitError(str(error)) from None
    result["fit_cpu_s"] = _cpu() - started

    expected = {"ring": LAW_KEYS + ("dac_lsb_frac",), "pump": ("icp_up_a", "icp_dn_a", "rp_ohm", "cr_f"),
                "detector": ("detector_offset_s", "reset_delay_s"), "dividers": ("divider_latency_s", "realign_error_s"),
                "bias": ("bias_start_s",)}
    for group in groups:
        for key in expected[group]:
            if key not in result or not math.isfinite(result[key]):
                raise FitError(f"figure {key} missing")
    (folder / "fit.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="loop parameters from short block runs")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--measure", nargs="+", default=["all"])
    options = parser.parse_args()
    folder, header, netlist, vdd = ngspice.environment()
    result = fit(folder, header, netlist, vdd, options.n, tuple(options.measure))
    for key, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, ngspice.SimulationError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
