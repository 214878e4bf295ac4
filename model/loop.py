# =============================================================================
# loop.py              behavioural loop runs in ngspice
# =============================================================================
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from pll import measure, ngspice, rawfile

ROOT  = Path(__file__).resolve().parent.parent
MODEL = Path(__file__).resolve().parent

F_REF          = 50e6
PERIOD         = 1 / F_REF
RESET_LOW      = 1e-9
RESET_END      = 5e-9
FIRST_EDGE     = 10e-9
LOCK_WINDOW    = 100e-12
LOCK_CYCLES    = 16
DROPOUT        = 10e-6
PRESCALE       = 4
MONITOR        = 32
N_MIN          = 16
N_MAX          = 24
VDD_MODEL      = 1.8

# delays of the model's digital parts, every one set
GATE           = 1e-12
COSIM_DELAY    = 300e-12   # clock to output of the logic and its buffers, after the REF edge has left the PFD
HOLD_EDGE      = 1e-12
MOD_EDGE       = 1e-12
LANDING        = 0.2e-12   # ring's time step past each output edge
LEVEL_EDGE     = 100e-12
HOLD_MARGIN    = 0.05      # prescaler cycles between the held phase and an output edge
PUMP_EDGE      = 5e-12
# Lock runs at PERIOD / 20 and coarser moved cold lock by up to 0.06 us from
# PERIOD / 40, which PERIOD / 80 and / 160 repeat.
TIME_STEP      = PERIOD / 40
PARK_OHM       = 750       # the pump's two park switches of about 1.5 kohm in parallel
VREF           = 0.9
RING_INPUT_F   = 0.1e-12   # gate of the ring's transconductor pair on vctrl, 16 um2 of lvt oxide

KEYS = ("f_ref_hz", "n", "icp_up_a", "icp_dn_a", "rp_ohm", "cr_f", "kv_per_v", "step_lsb", "detector_offset_s",
        "reset_delay_s", "divider_latency_s", "realign_error_s", "bias_start_s", "ring_f0_hz", "ring_range_ratio",
        "ring_band_c", "ring_dac_span", "ring_dac_band_slope", "ring_delay_s")
# supply response, each optional: ring pushing per volt, fast and through a lag, and the pump's
SUPPLY_KEYS = {"push_fast_per_v": 0.0, "push_slow_per_v": 0.0, "push_tau_s": 1e-6, "icp_push_per_v": 0.0}

CORE_OUTPUTS  = ([f"code{bit}" for bit in range(7, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)]
                 + ["range1", "range0", "park", "fb_rst", "p2", "p1", "p0", "s2", "s1", "s0", "fast"])
LOGIC_OUTPUTS = ([f"code{bit}" for bit in range(7, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)]
                 + ["range1", "range0", "park", "fb_rst", "p2", "p1", "p0", "s2", "s1", "s0", "fast", "pd_n", "lock",
                    "ref_lost", "fail", "state3", "state2", "state1", "state0"])
RTL_SOURCES   = ("loop_core.sv", "integral_path.sv", "sign_capture.sv", "divider_ratio.sv")


class ModelError(RuntimeError):
    """A model run that failed, or whose waveforms cannot give the asked figure."""


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
def checked(params):
    """The fitted parameters as floats; a missing, non-numeric or unphysical one raises."""
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be a dict, got {type(params).__name__}")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError("parameters missing: " + " ".join(missing))
    values = {}
    for key in KEYS:
        try:
            values[key] = float(params[key])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {key} is not a number: {params[key]!r}") from None
        if not math.isfinite(values[key]):
            raise ModelError(f"parameter {key} is not finite: {params[key]!r}")
    for key, default in SUPPLY_KEYS.items():
        try:
            values[key] = float(params.get(key, default))
        except (TypeError, ValueError):
            raise ModelError(f"parameter {key} is not a number: {params[key]!r}") from None
        if not math.isfinite(values[key]):
            raise ModelError(f"parameter {key} is not finite: {params[key]!r}")
    if values["push_tau_s"] <= 0:
        raise ModelError(f"parameter push_tau_s must be positive, got {values['push_tau_s']!r}")
    for key in ("f_ref_hz", "icp_up_a", "icp_dn_a", "rp_ohm", "cr_f", "ring_f0_hz", "ring_range_ratio",
                "reset_delay_s", "divider_latency_s"):
        if values[key] <= 0:
            raise ModelError(f"parameter {key} must be positive, got {values[key]!r}")
    if abs(values["f_ref_hz"] - F_REF) > 1:
        raise ModelError(f"the model runs at a 50 MHz reference, not {values['f_ref_hz']:g} Hz")
    if (values["bias_start_s"] < 0 or values["ring_band_c"] <= -1 / 15 or values["ring_dac_span"] <= -1
            or values["ring_delay_s"] < 0):
        raise ModelError("bias_start_s, ring_band_c, ring_dac_span or ring_delay_s is out of its physical range")
    return values


def ring_frequency(values, ring_range, band, code, offset_v=0.0):
    """The ring law, Hz: the agreed law with the fit's band slope of the DAC span and fixed delay."""
    span = values["ring_dac_span"] * (1 + values["ring_dac_band_slope"] * band)
    base = (values["ring_f0_hz"] * values["ring_range_ratio"] ** (ring_range - 1)
            * (1 + span * code / 255) / (1 + values["ring_band_c"] * band))
    return base / (1 + values["ring_delay_s"] * base) * (1 + values["kv_per_v"] * offset_v)


def preset_for(values, n, ring_range=None):
    """Code, band and range whose law frequency is n * f_ref with the code nearest mid-scale."""
    target = n * F_REF
    best = None
    for trial_range in ([ring_range] if ring_range is not None else range(4)):
        for band in range(16):
            codes = np.arange(256)
            law = ring_frequency(values, trial_range, band, codes)
            if not law.min() <= target <= law.max():
                continue
            code = int(codes[np.argmin(np.abs(law - target))])
            score = abs(code - 128)
            if best is None or score < best[0]:
                best = (score, trial_range, band, min(255, max(0, code)))
    if best is None:
        raise ModelError(f"no range and band of the law reaches {target / 1e9:g} GHz")
    return best[3], best[2], best[1]


def bandwidth(values):
    """Bandwidth and phase margin of the proportional path with its ripple pole and half a cycle of delay."""
    gain = 0.5 * (values["icp_up_a"] + values["icp_dn_a"]) * values["rp_ohm"] * values["kv_per_v"]
    crossing = gain * F_REF / (2 * math.pi)
    pole = 1 / (2 * math.pi * values["rp_ohm"] * values["cr_f"])
    for _ in range(50):
        crossing = gain * F_REF / (2 * math.pi) / math.sqrt(1 + (crossing / pole) ** 2)
    margin = 180 - 90 - math.degrees(math.atan(crossing / pole)) - math.degrees(math.pi * crossing / F_REF)
    return crossing, margin


# -----------------------------------------------------------------------------
# Builds into the run folder
# -----------------------------------------------------------------------------
def build_ring(folder):
    """The Verilog-A ring through OpenVAF, as ring.osdi in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ring.osdi"
    done = subprocess.run(["openvaf", str(MODEL / "ring.va"), "-o", str(target)], capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise ModelError("openvaf failed on ring.va: " + (done.stderr or done.stdout)[-1000:])
    return target


def build_logic(folder, driver):
    """A driver and its RTL through vlnggen and Verilator, as DRIVER.so in the folder."""
    folder = Path(folder)
    if driver == "core_driver":
        sources = [MODEL / "core_driver.sv"] + [ROOT / "rtl" / name for name in RTL_SOURCES]
    elif driver == "logic_driver":
        sources = [MODEL / "logic_driver.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    else:
        raise ModelError(f"unknown driver {driver}")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / f"{driver}_build"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    script = Path(os.environ.get("VLNGGEN", "/usr/local/share/ngspice/scripts/vlnggen"))
    # unoptimised C++ builds in 3 s less; the logic's share of a run is under 1%
    quick = [flag for name in ("OPT_FAST", "OPT_SLOW", "OPT_GLOBAL") for flag in ("-MAKEFLAGS", f"{name}=-O0")]
    command = ["ngspice", str(script), "--", "-Wno-fatal", "-Wno-lint", "-Wno-style", *quick, "--top-module", driver,
               *map(str, sources)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    objects = work / "_obj_dir"
    parts = [objects / "verilator_shim.o", objects / "verilated.o", objects / "verilated_threads.o",
             objects / "Vlng__ALL.a"]
    if any(not part.exists() for part in parts):
        raise ModelError(f"vlnggen failed on {driver}: " + (done.stdout + done.stderr)[-1500:])

    # vlnggen stops before its link step when run in batch, so the library is linked here
    target = folder / f"{driver}.so"
    linked = subprocess.run(["g++", "--shared", *map(str, parts), "-pthread", "-lpthread", "-o", str(target)],
                            capture_output=True, text=True)
    if linked.returncode or not target.exists():
        raise ModelError(f"linking {driver}.so failed: " + linked.stderr[-1000:])
    return target


# -----------------------------------------------------------------------------
# Reference and reset
# -----------------------------------------------------------------------------
def reference_edges(stop, shift_from=None, shift=0.0, drop_from=None, drop_until=None):
    """Rising REF edges every 20 ns from FIRST_EDGE; later ones shifted, or absent in a dropout."""
    times = FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)
    if shift_from is not None:
        times = np.where(np.arange(times.size) >= shift_from, times + shift, times)
    if drop_from is not None:
        times = times[(times < drop_from) | (times >= drop_until)]
    return times[times < stop - PERIOD / 2]


def source_file(path, rises):
    """d_source table of REF and rst_n; REF high for half a period after each rise."""
    events = [(0.0, 0, 1), (RESET_LOW, 0, 0), (RESET_END, 0, 1)]
    for rise in rises:
        events += [(rise, 1, 1), (rise + PERIOD / 2, 0, 1)]
    events.sort()
    lines = ["* time ref rst_n"]
    lines += [f"{time:.15e} {ref}s {rst}s" for time, ref, rst in events]
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Realignment
# -----------------------------------------------------------------------------
def program_swallow(n):
    """P and S of a ratio: N = 4 P + S ring cycles, P prescaler cycles of which the first S are of 5."""
    if not (isinstance(n, (int, np.integer)) and N_MIN <= n <= N_MAX):
        raise ModelError(f"the dividers take N from {N_MIN} to {N_MAX}, not {n!r}")
    return int(n) // PRESCALE, int(n) % PRESCALE


def cycle_lengths(n):
    """Ring cycles in each prescaler cycle of a feedback period, first to last."""
    program, swallow = program_swallow(n)
    return [PRESCALE + 1 if cycle < swallow else PRESCALE for cycle in range(program)]


def realignment(values, n):
    """Divider restart (hot flop, prescaler phase, release delay) for the first error realign_error_s.

    The REF edge that releases fb_rst reaches the ring's hold COSIM_DELAY + GATE + HOLD_EDGE / 2
    later. The first feedback edge should then come N ring cycles less that advance, plus the
    divider latency. The advance is taken out of the period's first prescaler cycles, 5 ring
    cycles each while the swallow count runs and 4 after, as the held hot flop and the held
    phase of its cycle; any surplus is a release delay. The held phase keeps HOLD_MARGIN from
    the output's edges, so the held output is clearly high or low.
    """
    ring = 1 / (n * F_REF)
    lengths = cycle_lengths(n)
    advance = (COSIM_DELAY + GATE + HOLD_EDGE / 2 + values["divider_latency_s"] - values["realign_error_s"]) / ring
    starts = np.concatenate([[0], np.cumsum(lengths)])

    # the advance in prescaler cycles
    inside = min(max(int(np.searchsorted(starts, advance, side="right")) - 1, 0), len(lengths) - 1)
    cycles = inside + (advance - starts[inside]) / lengths[inside]
    hot = max(0, int(math.floor(cycles + HOLD_MARGIN)))
    if hot >= len(lengths) - 1:
        raise ModelError(f"realignment error {values['realign_error_s']:g} s is beyond the divider's reach")
    phase = float(max(cycles - hot, HOLD_MARGIN))
    if abs(phase - 0.5) < HOLD_MARGIN:
        phase = 0.5 + HOLD_MARGIN
    release = max(0.0, float(starts[hot] + phase * lengths[hot] - advance) * ring)
    return hot, phase, release


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def digital_model(name, kind, **settings):
    text = " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                    for key, value in settings.items())
    return f".model {name} {kind}({text})"


def ring_lines(values, phase, release, bias_source, supply="0", shift="0"):
    """The Verilog-A ring with its level bridges, hold and bias; bias_source is a digital node or None.

    supply is the value of the supply deviation's source, volts from the nominal supply; shift is
    that of a source whose voltage is a fractional frequency change of the ring.
    """
    ring = (f"f0={values['ring_f0_hz']:.9g} range_ratio={values['ring_range_ratio']:.9g} "
            f"band_c={values['ring_band_c']:.9g} dac_span={values['ring_dac_span']:.9g} "
            f"dac_slope={values['ring_dac_band_slope']:.9g} delay={values['ring_delay_s']:.9g} kv={values['kv_per_v']:.9g} "
            f"prescale={PRESCALE} monitor={MONITOR} hold_phase={phase:.9g} high={VDD_MODEL} landing={LANDING:g} "
            f"push_fast={values['push_fast_per_v']:.9g} push_slow={values['push_slow_per_v']:.9g} "
            f"push_tau={values['push_tau_s']:.9g}")
    lines = [
        "* -----------------------------------------------------------------------------",
        "* Ring",
        "* -----------------------------------------------------------------------------",
        f"alevels [{' '.join(f'code{bit}_d' for bit in range(7, -1, -1))} band3_d band2_d band1_d band0_d "
        "range1_d range0_d park_d] "
        f"[{' '.join(f'c{bit}' for bit in range(7, -1, -1))} b3 b2 b1 b0 r1 r0 park_a] levels",
        digital_model("levels", "dac_bridge", out_low=0.0, out_high=1.0, out_undef=0.0, input_load=1e-15,
                      t_rise=LEVEL_EDGE, t_fall=LEVEL_EDGE),
        "arelease fb_rst_d hold_d release",
        digital_model("release", "d_buffer", rise_delay=GATE, fall_delay=GATE + release, input_load=1e-15),
        "ahold [hold_d] [hold] hold",
        digital_model("hold", "dac_bridge", out_low=0.0, out_high=1.0, out_undef=0.0, input_load=1e-15,
                      t_rise=HOLD_EDGE, t_fall=HOLD_EDGE),
        "amodulus [mod_d] [mod] modulus",
        digital_model("modulus", "dac_bridge", out_low=0.0, out_high=1.0, out_undef=0.0, input_load=1e-15,
                      t_rise=MOD_EDGE, t_fall=MOD_EDGE),
    ]
    if bias_source:
        lines += [f"abias [{bias_source}] [bias] bias",
                  digital_model("bias", "dac_bridge", out_low=0.0, out_high=1.0, out_undef=0.0, input_load=1e-15,
                                t_rise=max(values["bias_start_s"], GATE), t_fall=LEVEL_EDGE)]
    else:
        lines += ["vbias bias 0 1"]
    lines += [
        f".model ring ring_model {ring}",
        f"vsupply supply 0 {supply}",
        f"vshift shift 0 {shift}",
        "nring pre mon vctrl vref hold bias mod c7 c6 c5 c4 c3 c2 c1 c0 b3 b2 b1 b0 r1 r0 supply shift ring",
        f"cring_input vctrl 0 {RING_INPUT_F:g}",
        "apre [pre mon] [pre_d mon_d] edge",
        digital_model("edge", "adc_bridge", in_low=VDD_MODEL / 2, in_high=VDD_MODEL / 2, rise_delay=GATE,
                      fall_delay=GATE),
        "",
    ]
    return lines


# mod switches SWITCH_UP after the ring's phase crosses a prescaler edge (edge
# bridge, hot flop, swallow gate, mod gate). The cycle that mod enters runs
# SWITCH_UP / 4 short, so mod falls SWITCH_UP / 4 later, and the cycle it leaves
# runs SWITCH_DOWN / 5 long by as much: each feedback period keeps N ring cycles.
# The rate steps on the first time step after mod's breakpoint, which ngspice
# takes in backward Euler; within MOD_EDGE / 2 if not. So a period errs by the
# landing time plus MOD_EDGE / 2 over 20, 0.035 ps at most.
SWITCH_UP   = 5 * GATE
SWITCH_DOWN = SWITCH_UP * (PRESCALE + 1) / PRESCALE


def divider_lines(values, hot):
    """Pulse-swallow divider: one hot flop a prescaler cycle, wrapping after P of them, mod high in the first S.

    P comes from p2..p0 and S from s2..s0; fb_rst sets the hot flop that gives the first error
    and clears the others, so both counts restart together.
    """
    latency_buffer = values["divider_latency_s"] - 3 * GATE
    if latency_buffer < GATE:
        raise ModelError(f"divider latency {values['divider_latency_s']:g} s is below the model's own gate delays")
    lines = [
        "* -----------------------------------------------------------------------------",
        "* Feedback divider",
        "* -----------------------------------------------------------------------------",
        "* Program count: one hot flop a prescaler edge, wrapping after P of them; fb",
        "* rises as the hot flop wraps. The realignment sets the hot flop that gives",
        "* the first error.",
        "aselect4 [p2_d ~p1_d ~p0_d] select4 select",
        "aselect5 [p2_d ~p1_d p0_d] select5 select",
        "aselect6 [p2_d p1_d ~p0_d] select6 select",
        digital_model("select", "d_and", rise_delay=GATE, fall_delay=GATE, input_load=1e-15),
        "awrap4 [select4 hot3] wrap4 wrap",
        "awrap5 [select5 hot4] wrap5 wrap",
        "awrap6 [select6 hot5] wrap6 wrap",
        digital_model("wrap", "d_and", rise_delay=GATE / 10, fall_delay=GATE / 10, input_load=1e-15),
        "awrap [wrap4 wrap5 wrap6] wrap anyof",
        digital_model("anyof", "d_or", rise_delay=GATE / 10, fall_delay=GATE / 10, input_load=1e-15),
        "",
        "* Swallow count: mod is high in the first S prescaler cycles of each period,",
        "* those of hot0 to hot(S-1), so the prescaler divides by 5 in them.",
        "aswallow1 [s2_d s1_d s0_d] swallow1 anyof",
        "aswallow2 [s2_d s1_d] swallow2 anyof",
        "aswallow3_odd [s1_d s0_d] swallow3_odd swallow",
        "aswallow3 [s2_d swallow3_odd] swallow3 anyof",
        "aswallow4 s2_d swallow4 swallow_copy",
        digital_model("swallow_copy", "d_buffer", rise_delay=GATE, fall_delay=GATE, input_load=1e-15),
    ]
    for flop in range(4):
        lines.append(f"amod{flop} [hot{flop} swallow{flop + 1}] mod{flop} swallow")
    lines += [
        digital_model("swallow", "d_and", rise_delay=GATE, fall_delay=GATE, input_load=1e-15),
        "amod_any [mod0 mod1 mod2 mod3] mod_d modulus_gate",
        digital_model("modulus_gate", "d_or", rise_delay=SWITCH_UP - 4 * GATE, fall_delay=SWITCH_DOWN - 4 * GATE,
                      input_load=1e-15),
        "",
    ]
    for flop in range(6):
        data = "wrap" if flop == 0 else f"hot{flop - 1}"
        set_node, reset_node = ("fb_rst_d", "NULL") if flop == hot else ("NULL", "fb_rst_d")
        lines.append(f"ahot{flop} {data} pre_d {set_node} {reset_node} hot{flop} NULL flop")
    lines += [
        "afeedback wrap pre_d NULL fb_rst_d fb_raw NULL flop",
        digital_model("flop", "d_dff", clk_delay=GATE, set_delay=GATE, reset_delay=GATE, ic=0, rise_delay=GATE,
                      fall_delay=GATE, data_load=1e-15, clk_load=1e-15, set_load=1e-15, reset_load=1e-15),
        "alatency fb_raw fb_d latency",
        digital_model("latency", "d_buffer", rise_delay=latency_buffer, fall_delay=latency_buffer, input_load=1e-15),
        "",
    ]
    return lines


def detector_lines(values):
    """Behavioural PFD, sense flop and pump into Rp and Cr."""
    offset = values["detector_offset_s"]
    if abs(offset) + 2 * GATE >= COSIM_DELAY:
        raise ModelError(f"detector offset {offset:g} s would let the PFD see the REF edge that releases it")
    and_delay = values["reset_delay_s"] - 3 * GATE
    if and_delay < GATE:
        raise ModelError(f"reset delay {values['reset_delay_s']:g} s is below the model's own gate delays")
    return [
        "* -----------------------------------------------------------------------------",
        "* Detector, sense flop and pump",
        "* -----------------------------------------------------------------------------",
        "* The offset delays the path that must lag, so FB - REF at balance is the fitted offset.",
        "aref_path ref_d ref_pfd ref_path",
        digital_model("ref_path", "d_buffer", rise_delay=GATE + max(offset, 0.0),
                      fall_delay=GATE + max(offset, 0.0), input_load=1e-15),
        "afb_path fb_d fb_pfd fb_path",
        digital_model("fb_path", "d_buffer", rise_delay=GATE + max(-offset, 0.0),
                      fall_delay=GATE + max(-offset, 0.0), input_load=1e-15),
        "aup high_d ref_pfd NULL clear up_d NULL flop",
        "adn high_d fb_pfd NULL clear dn_d NULL flop",
        "* Equal delays both ways: a fall that came before a pending rise would",
        "* otherwise be overtaken by it and hold the PFD in reset for good.",
        "aboth [up_d dn_d] both both",
        digital_model("both", "d_and", rise_delay=and_delay, fall_delay=and_delay, input_load=1e-15),
        "aclear [both fb_rst_d] clear clear",
        digital_model("clear", "d_or", rise_delay=GATE, fall_delay=GATE, input_load=1e-15),
        "* early is 1 when UP was already high at the DN edge, so REF came first",
        "asense up_d dn_d NULL NULL early_d NULL flop",
    ] + pump_lines(values)


def pump_lines(values):
    """Pump currents from up_d and dn_d into vctrl, park switch, Rp and Cr; with a supply
    sensitivity, the currents follow the ring's supply node."""
    supply = f" * (1 + {values['icp_push_per_v']:.9g} * v(supply))" if values["icp_push_per_v"] else ""
    return [
        "apump [up_d dn_d] [up_a dn_a] pump",
        digital_model("pump", "dac_bridge", out_low=0.0, out_high=1.0, out_undef=0.0, input_load=1e-15,
                      t_rise=PUMP_EDGE, t_fall=PUMP_EDGE),
        f"bpump 0 vctrl i=(1 - v(park_a)) * ({values['icp_up_a']:.9g} * v(up_a) - {values['icp_dn_a']:.9g} * v(dn_a))"
        + supply,
        f"bpark vctrl vref i=v(park_a) * (v(vctrl) - v(vref)) / {PARK_OHM}",
        f"rp vctrl vref {values['rp_ohm']:.9g}",
        f"cr vctrl 0 {values['cr_f']:.9g}",
        f"vvref vref 0 {VREF}",
        "",
    ]


def constant_lines():
    return [
        "ahigh high_d high",
        ".model high d_pullup(load=1e-15)",
        "alow low_d low",
        ".model low d_pulldown(load=1e-15)",
        "",
    ]


def loop_deck(values, n, driver, settings, analog=None, supply="0", shift="0"):
    """The loop model deck. `settings` are the driver's constant inputs, MSB first, as 0 or 1.

    `analog` replaces the behavioural detector and pump with lines that connect ref_d, fb_d,
    fb_rst_d and park_d to transistor blocks and return early_d. `supply` is the value of the
    supply deviation's source, volts from the nominal supply; `shift` that of the ring's
    fractional frequency change.
    """
    program_swallow(n)
    outputs = CORE_OUTPUTS if driver == "core_driver" else LOGIC_OUTPUTS
    hot, phase, release = realignment(values, n)
    inputs = ["ref_d", "rst_d", "early_d"] + (["fb_d", "mon_d"] if driver == "logic_driver" else [])
    inputs += ["high_d" if bit else "low_d" for bit in settings]
    lines = [
        "* loop model",
        "",
        "* -----------------------------------------------------------------------------",
        "* Reference, reset and constants",
        "* -----------------------------------------------------------------------------",
        "areference [ref_d rst_d] reference",
        '.model reference d_source(input_file="reference.txt")',
        *constant_lines(),
        "* -----------------------------------------------------------------------------",
        "* Logic",
        "* -----------------------------------------------------------------------------",
        f"alogic [{' '.join(inputs)}] [{' '.join(name + '_d' for name in outputs)}] logic",
        f'.model logic d_cosim(simulation="./{driver}.so" delay={COSIM_DELAY:g})',
        "",
        *ring_lines(values, phase, release, "pd_n_d" if driver == "logic_driver" else None, supply, shift),
        *divider_lines(values, hot),
        *(detector_lines(values) if analog is None else analog),
    ]
    return lines, hot, phase, release


def control(osdi, stop, saves, probes, step):
    return [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        f"save {' '.join(saves)}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "write model.raw",
        f"eprvcd {' '.join(name + '_d' for name in probes)} > model.vcd",
        "rusage totiter traniter tranpoints trantime",
        ".endc",
        ".end",
    ]


def simulate(folder, name, lines, stop, probes, saves=("v(vctrl)",)):
    """Run a model deck with ring.osdi from the folder; the raw data plus each probe from the VCD."""
    folder = Path(folder)
    step = TIME_STEP
    text = "\n".join(lines + control(folder / "ring.osdi", stop, ["time", *saves], probes, step)) + "\n"
    for stale in ("model.raw", "model.vcd"):
        (folder / stale).unlink(missing_ok=True)
    try:
        ngspice.run(folder, name, text, minutes=20)
        data = rawfile.read_raw(folder / "model.raw")
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise ModelError(str(error)) from None
    data.update(read_vcd(folder / "model.vcd", probes, data["time"][-1]))
    (folder / "model.raw").replace(folder / f"{name}.raw")
    (folder / "model.vcd").replace(folder / f"{name}.vcd")
    return data


def run_model(folder, name, values, n, driver, settings, rises, stop, extra_probes=(), supply="0", saves=("v(vctrl)",),
              shift="0"):
    """Write the reference and the loop deck, run it, and return its data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source_file(folder / "reference.txt", rises)
    probes = ["ref", "fb", "fb_rst", "park", "early", "up", "dn"] + [f"code{bit}" for bit in range(7, -1, -1)] \
        + [f"band{bit}" for bit in range(3, -1, -1)] + ["range1", "range0"]
    if driver == "logic_driver":
        probes += ["lock", "ref_lost", "fail", "state3", "state2", "state1", "state0", "p2", "p1", "p0", "s2", "s1", "s0"]
    lines, _, _, _ = loop_deck(values, n, driver, settings, supply=supply, shift=shift)
    return simulate(folder, name, lines, stop, probes + list(extra_probes), saves)


# -----------------------------------------------------------------------------
# Reading the waveforms
# -----------------------------------------------------------------------------
def read_vcd(path, probes, stop):
    """Each probe's events from ngspice's VCD as a waveform of vertical steps, 0 or 1, to `stop`.

    An unknown state, a probe missing from the file or a garbled line raises.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    codes, scale, events, now, body = {}, None, {}, 0.0, False
    for line in text.split("\n"):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$timescale":
            units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
            if len(fields) < 3 or fields[2] not in units:
                raise ModelError(f"{path}: timescale not understood: {line}")
            scale = float(fields[1]) * units[fields[2]]
        elif fields[0] == "$var":
            if len(fields) < 6:
                raise ModelError(f"{path}: variable line not understood: {line}")
            codes[fields[3]] = fields[4]
        elif fields[0] == "$enddefinitions":
            body = True
        elif not body or fields[0] in ("$dumpvars", "$end"):
            continue
        elif line.startswith("#"):
            if scale is None:
                raise ModelError(f"{path}: events before a timescale")
            now = int(line[1:]) * scale
        elif len(line) >= 2 and line[0] in "01" and line[1:] in codes:
            events.setdefault(codes[line[1:]], []).append((now, int(line[0])))
        else:
            raise ModelError(f"{path}: event not understood: {line}")
    waves = {}
    for probe in probes:
        name = probe + "_d"
        if name not in events:
            raise ModelError(f"{path}: no events for {name}")
        times, levels = [0.0], [events[name][0][1]]
        for time, level in events[name][1:]:
            times += [time, time]
            levels += [levels[-1], level]
        times.append(max(stop, times[-1]))
        levels.append(levels[-1])
        waves[probe] = (np.array(times), np.array(levels, dtype=float))
    return waves


def clock_edges(data, name):
    """Rising edges of a probe, exact to the VCD's femtosecond."""
    time, level = data[name]
    return measure.edges(time, level, 0.5, "rise", hysteresis=0.5)


def word(data, names, at):
    """A bus read from its probes at the times `at`."""
    value = np.zeros(np.size(at), dtype=int)
    for name in names:
        time, level = data[name]
        index = np.searchsorted(time, at, side="right") - 1
        value = 2 * value + (level[np.clip(index, 0, None)] > 0.5)
    return value


def lock_time(ref_edges, fb_edges, start, window=LOCK_WINDOW, cycles=LOCK_CYCLES):
    """The REF edge that ends the first `cycles` edges within +-window from which the error stays inside.

    Only REF edges after `start` count, and the error must hold to the last REF edge given, so
    a pass through alignment that the loop leaves again is no lock. None if there is no such edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = ref_edges[ref_edges > start]
    inside = np.zeros(max(ref_edges.size - cycles + 1, 0), dtype=bool)
    for first in range(inside.size):
        group = ref_edges[first:first + cycles]
        near = fb_edges[(fb_edges > group[0] - PERIOD) & (fb_edges < group[-1] + PERIOD)]
        if near.size == 0:
            continue
        try:
            inside[first] = np.all(np.abs(measure.edge_errors(group, near)) <= window)
        except measure.MeasureError:
            continue
    if inside.size == 0 or not inside[-1]:
        return None
    first = inside.size - int(np.argmin(inside[::-1])) if not np.all(inside) else 0
    return float(ref_edges[first + cycles - 1])


# -----------------------------------------------------------------------------
# Loop runs from preset codes
# -----------------------------------------------------------------------------
def core_settings(preset, n, step_select, parked=False):
    """core_driver's constant inputs, MSB first: code, band, range, N, step select, parked."""
    code, band, ring_range = preset
    fields = [(code, 8), (band, 4), (ring_range, 2), (n, 5), (step_select, 4), (int(parked), 1)]
    return [(value >> bit) & 1 for value, width in fields for bit in range(width - 1, -1, -1)]


def preset_run(folder, params, n, stop, shift_from=None, shift=0.0, step_select=7, name="preset"):
    """The loop from the law's preset codes at N; returns the data and the REF rises."""
    values = checked(params)
    build_ring(folder)
    build_logic(folder, "core_driver")
    preset = preset_for(values, n)
    code, band, ring_range = preset
    rises = reference_edges(stop, shift_from, shift)
    data = run_model(folder, name, values, n, "core_driver", core_settings((code, band, ring_range), n, step_select),
                     rises, stop)
    return data, rises


# -----------------------------------------------------------------------------
# Cold lock and relock from reset
# -----------------------------------------------------------------------------
COLD_LIMIT    = 20e-6
DROP_AT       = RESET_END + COLD_LIMIT + 2e-6
RELOCK_SPAN   = 4e-6


def n_settings(n):
    return [(n >> bit) & 1 for bit in range(4, -1, -1)]


def lock_figures(folder, params, n, built=False):
    """One run from reset: cold lock, then a 10 us loss of reference and the relock.

    Returns cold lock from reset release and relock from the reference's return, both in us
    (None where the loop never held lock), and the run's data.
    """
    values = checked(params)
    if not built:
        build_ring(folder)
        build_logic(folder, "logic_driver")
    back = DROP_AT + DROPOUT
    stop = back + RELOCK_SPAN
    rises = reference_edges(stop, drop_from=DROP_AT, drop_until=back)
    data = run_model(folder, f"lock_n{n}", values, n, "logic_driver", n_settings(n), rises, stop)
    ratio = (int(word(data, ["p2", "p1", "p0"], [stop - PERIOD])[0]), int(word(data, ["s2", "s1", "s0"], [stop - PERIOD])[0]))
    if ratio != program_swallow(n):
        raise ModelError(f"the logic set P = {ratio[0]} and S = {ratio[1]} for N = {n}")

    ref_edges = clock_edges(data, "ref")
    fb_edges = clock_edges(data, "fb")
    cold = lock_time(ref_edges[ref_edges < DROP_AT], fb_edges[fb_edges < DROP_AT + PERIOD], RESET_END)
    returned = ref_edges[ref_edges >= back]
    if returned.size == 0:
        raise ModelError("the reference never returned in the run")
    relocked = lock_time(ref_edges, fb_edges, returned[0] - PERIOD / 2)
    cold_us = None if cold is None else (cold - RESET_END) * 1e6
    relock_us = None if relocked is None else (relocked - returned[0]) * 1e6
    return cold_us, relock_us, data


def worst(figures, wanted):
    """(N, figure) of the largest figure over every N wanted; None when any of them has none."""
    if any(figures.get(n) is None for n in wanted):
        return None
    n = max(wanted, key=lambda key: figures[key])
    return n, figures[n]


def cold_lock(folder, params, n):
    """Cold lock from reset release at N, us; raises where the loop never holds lock."""
    cold_us, _, _ = lock_figures(folder, params, n)
    if cold_us is None:
        raise ModelError(f"no lock at N = {n} before the reference was dropped")
    return cold_us


def relock(folder, params, n):
    """Relock after a 10 us loss of reference at N, us from the reference's return."""
    _, relock_us, _ = lock_figures(folder, params, n)
    if relock_us is None:
        raise ModelError(f"no relock at N = {n} within {RELOCK_SPAN * 1e6:g} us of the reference's return")
    return relock_us


# -----------------------------------------------------------------------------
# Sequence read from the waveforms
# -----------------------------------------------------------------------------
STATES = ("BIAS", "RANGE", "SEARCH", "ACQUIRE", "TRACK", "FREEZE", "REALIGN", "FAIL")


def sequence(data):
    """Each state change of the logic: (time, state, range, band, code, lock flag)."""
    time, _ = data["state0"]
    changes = np.unique(np.concatenate([data[f"state{bit}"][0] for bit in range(4)]))
    changes = changes[changes > 0]
    rows, last = [], None
    for at in changes:
        probe = [at + 1e-12]
        state = int(word(data, ["state3", "state2", "state1", "state0"], probe)[0])
        if state == last:
            continue
        last = state
        rows.append((float(at), STATES[state] if state < len(STATES) else str(state),
                     int(word(data, ["range1", "range0"], probe)[0]),
                     int(word(data, ["band3", "band2", "band1", "band0"], probe)[0]),
                     int(word(data, [f"code{bit}" for bit in range(7, -1, -1)], probe)[0]),
                     int(word(data, ["lock"], probe)[0])))
    return rows


# -----------------------------------------------------------------------------
# Phase step from lock
# -----------------------------------------------------------------------------
STEP_SETTLE  = 40          # reference cycles after release before the step
STEP_CYCLES  = 40          # reference cycles recorded after it
RELEASE      = 3           # reference edges held in realignment, as core_driver does


def step_response(folder, params, n, step_s):
    """FB - REF edge errors, s, from the REF edge that is `step_s` late onwards, the loop in lock before it."""
    step_s = float(step_s)
    if not math.isfinite(step_s) or abs(step_s) >= PERIOD / 4:
        raise ModelError(f"a phase step of {step_s!r} s is not a step the detector can follow")
    first = RELEASE + 1 + STEP_SETTLE
    stop = FIRST_EDGE + (first + STEP_CYCLES + 1) * PERIOD
    data, rises = preset_run(folder, params, n, stop, shift_from=first, shift=step_s, name="step")
    ref_edges = clock_edges(data, "ref")
    fb_edges = clock_edges(data, "fb")
    before = ref_edges[first - LOCK_CYCLES:first]
    if np.max(np.abs(measure.edge_errors(before, fb_edges))) > LOCK_WINDOW:
        raise ModelError("the loop was not in lock when the reference stepped")
    return measure.edge_errors(ref_edges[first:first + STEP_CYCLES], fb_edges)


# -----------------------------------------------------------------------------
# Settling run: transistor detector and pump, behavioural ring and dividers
# -----------------------------------------------------------------------------
SOURCE_OHM  = 50
CLOCK_EDGE  = 80e-12
# At ss the proportional path's 1.5 MHz took the 1 ns error down by only 12% a
# cycle near the end of a 0.8 us run; 1.6 us lets every corner settle.
SETTLE_STOP = 1.6e-6


def transistor_detector(vdd, pump_range):
    """Bias, reference gate, PFD, sense flop and pump on transistors, driven and read through kit cells.

    The pump runs at the preset's pump range, whose current it follows.

    The gate, its twin and reset latch are the top's ref_gate with the top's loads, so the
    settling run's REF to FB error at the gate's inputs holds any skew between the PFD's inputs.
    """
    range_nets = " ".join("tie_high" if (pump_range >> bit) & 1 else "tie_low" for bit in range(2))
    lines = [
        "* -----------------------------------------------------------------------------",
        "* Bias, detector, sense flop and pump on transistors",
        "* -----------------------------------------------------------------------------",
        f"vsup vdd 0 {vdd:g}",
        "xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
        "",
        "* reference through its source impedance and a clock buffer",
        "areference_drive [ref_d] [ref_source] clock_drive",
        digital_model("clock_drive", "dac_bridge", out_low=0.0, out_high=float(vdd), out_undef=0.0, input_load=1e-15,
                      t_rise=CLOCK_EDGE, t_fall=CLOCK_EDGE),
        f"rref_source ref_source ref_pin {SOURCE_OHM}",
        "xref_buffer ref_pin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "cw_ref_pin ref_pin 0 5f",
        "cw_ref     ref     0 15f",
        "",
        "* divider output, fb_rst, park and fast through kit buffers",
        "alogic_drive [fb_d fb_rst_d park_d fast_d] [fb_drive fb_rst_drive park_drive fast_drive] logic_drive",
        digital_model("logic_drive", "dac_bridge", out_low=0.0, out_high=float(vdd), out_undef=0.0, input_load=1e-15,
                      t_rise=LEVEL_EDGE, t_fall=LEVEL_EDGE),
    ]
    for name in ("fb", "fb_rst", "park", "fast"):
        lines += [f"x{name}_buffer {name}_drive 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2", f"cw_{name} {name} 0 5f"]
    lines += [
        "",
        "xbias  vdd 0 tie_high fast vref icp iring idac bias",
        "xgate  vdd 0 ref tie_high fb fb_rst ref_pfd fb_pfd pfd_rst ref_gated ref_gate",
        "xpfd   vdd 0 ref_pfd fb_pfd pfd_rst up upb dn dnb pfd",
        "xsense vdd 0 up dn early sense",
        f"xcp    vdd 0 up upb dn dnb park {range_nets} icp vref vctrl cp",
        "",
        "* ring and DAC input mirrors as the bias's loads",
        "xiring_load iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20",
        "xidac_load  idac  idac  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=130 mult=130",
        "",
        "* the logic's flop on the gate's tap; gate and twin open, as in the loop bench",
        "xgated_load ref_gated tie_low 0 0 vdd vdd gated_q sky130_fd_sc_hd__dfxtp_1",
        f".ic v(xgate.xlatch.a_642_307#)={vdd:g} v(xgate.xtwin.a_642_307#)={vdd:g}",
        "",
        "* wire loads as in pll_top",
        "cw_gated ref_gated 0 10f",
        "cw_pfd_rst pfd_rst 0 5f",
        "cw_vref  vref  0 30f",
        "cw_icp   icp   0 20f",
        "cw_iring iring 0 20f",
        "cw_idac  idac  0 20f",
        "cw_vctrl vctrl 0 20f",
        "cw_up    up    0 8f",
        "cw_upb   upb   0 8f",
        "cw_dn    dn    0 8f",
        "cw_dnb   dnb   0 8f",
        "cw_early early 0 10f",
        "",
        "* sense flop decision back to the logic",
        "xearly_buffer early 0 0 vdd vdd early_buffered sky130_fd_sc_hd__buf_1",
        "aearly [early_buffered] [early_d] early_read",
        digital_model("early_read", "adc_bridge", in_low=vdd / 2, in_high=vdd / 2, rise_delay=GATE, fall_delay=GATE),
        "",
    ]
    return lines


def settling_run(folder, header, netlist, vdd, params, preset, phase_error_s):
    """FB - REF edge errors, s, of the two-run form's settling run, from the first edge after release.

    The reference comes phase_error_s after the first feedback edge that the law's frequency
    at the preset (code, band, range, pump range) would give, as the transistor loop bench
    places it.
    """
    values = checked(params)
    n = int(round(values["n"]))
    try:
        code, band, ring_range, pump_range = (int(value) for value in preset)
    except (TypeError, ValueError):
        raise ModelError(f"preset {preset!r} is not a code, band, range and pump range") from None
    if not (0 <= code <= 255 and 0 <= band <= 15 and 0 <= ring_range <= 3 and 0 <= pump_range <= 3):
        raise ModelError(f"preset {preset!r} is not a code, band, range and pump range")
    build_ring(folder)
    build_logic(folder, "core_driver")

    first = RELEASE + 1
    shift = values["realign_error_s"] + float(phase_error_s)
    rises = reference_edges(SETTLE_STOP, shift_from=first, shift=shift)
    lines, _, _, _ = loop_deck(values, n, "core_driver", core_settings((code, band, ring_range), n, 7),
                               analog=transistor_detector(vdd, pump_range))
    lines.insert(1, f'.include "{header}"')
    lines.insert(2, f'.include "{netlist}"')
    lines.insert(3, f'.include "{ngspice.kit_file(ngspice.KIT_CELLS)}"')
    folder = Path(folder)
    source_file(folder / "reference.txt", rises)
    step = 1 / (50 * n * F_REF)
    text = "\n".join(lines + [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"pre_osdi {folder / 'ring.osdi'}",
        "save time v(ref) v(fb) v(vctrl)",
        f"tran {step:.4g} {SETTLE_STOP:.6g} 0 {step:.4g}",
        "write settling.raw",
        "rusage totiter traniter tranpoints trantime",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "settling.raw").unlink(missing_ok=True)
    try:
        ngspice.run(folder, "settling", text, minutes=30)
        data = rawfile.read_raw(folder / "settling.raw")
        ref_edges = measure.edges(data["time"], data["v(ref)"], vdd / 2)
        fb_edges = measure.edges(data["time"], data["v(fb)"], vdd / 2)
        start = FIRST_EDGE + first * PERIOD
        ref_edges = ref_edges[(ref_edges > start) & (ref_edges < data["time"][-1] - PERIOD / 2)]
        return measure.edge_errors(ref_edges, fb_edges)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise ModelError(str(error)) from None


def realignment_errors(data):
    """The first FB - REF edge error after each release of fb_rst: (release time, error)."""
    time, level = data["fb_rst"]
    releases = time[1:][(level[:-1] > 0.5) & (level[1:] < 0.5)]
    ref_edges = clock_edges(data, "ref")
    fb_edges = clock_edges(data, "fb")
    rows = []
    for release in releases:
        after = fb_edges[fb_edges > release]
        if after.size == 0:
            continue
        nearest = ref_edges[np.argmin(np.abs(ref_edges - after[0]))]
        rows.append((float(release), float(after[0] - nearest)))
    return rows
