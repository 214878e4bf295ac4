#!/usr/bin/env python3
# =============================================================================
# model.py             fitted loop model: cold lock, relock, jitter
# =============================================================================
"""Fits the loop at this corner from short block runs, then runs the model at every N from 16 to 24."""

import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from pll import fit as fitting, jitter, measure, ngspice  # noqa: E402

FIT_N   = 20
N_RANGE = tuple(range(loop.N_MIN, loop.N_MAX + 1))


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def show(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""))


def main():
    folder, header, netlist, vdd = ngspice.environment()
    failures = []

    # -------------------------------------------------------------------------
    # Fit at this corner
    # -------------------------------------------------------------------------
    started = time.time()
    params = fitting.fit(folder / "fit", header, netlist, vdd, FIT_N)
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")
    for key in sorted(params):
        if isinstance(params[key], (int, float)) and not isinstance(params[key], bool):
            show(f"fit_{key}", params[key])
    values = loop.checked(params)
    crossing, margin = loop.bandwidth(values)
    show("bandwidth_mhz", crossing / 1e6, f"N = {FIT_N}")
    show("bandwidth_phase_margin_deg", margin)

    # -------------------------------------------------------------------------
    # Cold lock and relock at each N, one run each
    # -------------------------------------------------------------------------
    started = time.time()
    loop.build_ring(folder / "lock")
    loop.build_logic(folder / "lock", "logic_driver")
    cold, again = {}, {}
    for n in N_RANGE:
        at_n = dict(params, n=n, f_out_hz=n * loop.F_REF)
        try:
            cold[n], again[n], data = loop.lock_figures(folder / "lock", at_n, n, built=True)
        except (loop.ModelError, measure.MeasureError) as error:
            failures.append(f"lock run at N = {n}: {error}")
            continue
        for at, state, ring_range, band, code, flag in loop.sequence(data):
            print(f"# N {n}: {at * 1e6:8.3f} us {state:8s} range {ring_range} band {band:2d} code {code:3d} lock {flag}")
        for at, error in loop.realignment_errors(data):
            print(f"# N {n}: fb_rst released at {at * 1e6:8.3f} us, first FB - REF {error * 1e12:7.1f} ps")
        if cold[n] is None:
            failures.append(f"no cold lock at N = {n} before the reference was dropped")
        else:
            show(f"cold_lock_us_n{n}", cold[n])
        if again[n] is None:
            failures.append(f"no relock at N = {n}")
        else:
            show(f"relock_us_n{n}", again[n])
    for name, figures in (("cold_lock", cold), ("relock", again)):
        found = loop.worst(figures, N_RANGE)
        if found is not None:
            show(f"{name}_worst_n", found[0])
            show(f"{name}_us", found[1], f"worst N, {found[0]}")
    print(f"lock_minutes = {(time.time() - started) / 60:.2f}")

    # -------------------------------------------------------------------------
    # Jitter estimate
    # -------------------------------------------------------------------------
    started = time.time()
    try:
        estimate = jitter.estimate(folder / "jitter", header, netlist, vdd, params, plot=folder / "phase_noise.png")
        for name, value in sorted(estimate["sources"].items()):
            show(f"jitter_{name}_ps", value)
        show("jitter_bandwidth_mhz", estimate["bandwidth_hz"] / 1e6)
        show("jitter_phase_margin_deg", estimate["phase_margin_deg"])
        show("jitter_ps", estimate["total_ps"], "estimate")
    except (jitter.JitterError, ngspice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        failures.append(f"jitter estimate: {type(error).__name__}: {error}")
    print(f"jitter_minutes = {(time.time() - started) / 60:.2f}")

    print(f"cpu_minutes = {cpu_minutes():.2f}")
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.ModelError, ngspice.SimulationError, measure.MeasureError, fitting.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
