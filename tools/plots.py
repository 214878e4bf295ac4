#!/usr/bin/env python3
# =============================================================================
# plots.py             tuning curves and lock transient for the datasheet
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, rawfile  # noqa: E402

RING_RUNS = ROOT / "build/signoff/pll.sim.ring/spec/ring"
LOOP_RUNS = ROOT / "build/signoff/pll.sim.loop/spec/loop"
F_REF = 50e6


def newest(folder, name):
    found = sorted(folder.glob(f"*/{name}"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {name} under {folder}: run the bench first (make ring, make loop)")
    return found[-1]


def tuning(path, out):
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise SystemExit(f"{path} holds no tuning points")
    chosen = max(set(int(row["range"]) for row in rows if int(row["band"]) != 8) or {0})
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(16):
        points = sorted((int(row["code"]), float(row["f_ghz"])) for row in rows
                        if int(row["band"]) == band and int(row["range"]) == chosen and float(row["vctrl_offset_v"]) == 0)
        if points:
            axis.plot(*zip(*points), marker=".", linewidth=0.8, label=f"{band}" if band % 3 == 0 else None)
    axis.axhspan(0.8, 1.2, color="0.9", zorder=0)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("frequency, GHz")
    axis.set_title(f"Ring tuning, range {chosen}, vctrl parked (ring bench, {path.parent.name}, extracted ring)", fontsize=9)
    axis.legend(title="band", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def lock(path, out, vdd=1.8):
    data = rawfile.read_raw(path)
    time = data["time"]
    ref_edges = measure.edges(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.edges(time, data["v(fb)"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > fb_edges[0] - 5e-9) & (ref_edges < time[-1] - 10e-9)]
    pairs = []
    for edge in ref_edges:
        try:
            pairs.append((edge, measure.edge_errors([edge, edge + 1 / F_REF], fb_edges)[0]))
        except measure.MeasureError:
            continue
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot([1e6 * edge for edge, _ in pairs], [1e12 * error for _, error in pairs], marker=".")
    upper.axhspan(-100, 100, color="0.9", zorder=0)
    upper.set_ylabel("FB - REF edge, ps")
    upper.set_title(f"Transistor loop, N = 20, REF 1 ns late (loop bench lock run, {path.parent.name}, extracted ring)", fontsize=8)
    shown = time > ref_edges[0] - 20e-9
    lower.plot(1e6 * time[shown], 1e3 * (data["v(vctrl)"] - data["v(xpll.vref)"])[shown], linewidth=0.6)
    lower.set_ylabel("vctrl - vref, mV")
    lower.set_xlabel("time, us")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="tuning curves and lock transient for the datasheet")
    parser.add_argument("--tuning", type=Path)
    parser.add_argument("--loop", type=Path)
    options = parser.parse_args()
    tuning(options.tuning or newest(RING_RUNS, "tuning.csv"), ROOT / "doc/tuning_curves.png")
    lock(options.loop or newest(LOOP_RUNS, "loop.raw"), ROOT / "doc/lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
