#!/usr/bin/env python3
# =============================================================================
# detector_sweep.py    arbiter resolution around the balance point
# =============================================================================
import argparse
import csv
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, ngspice  # noqa: E402

BENCH = ROOT / "benches" / "detector.sp"
VDD = 1.8
REF_EDGE = 25e-9
CAPTURE = 35e-9
EDGE = 80e-12
HIGH = 9.92e-9
OFFSETS_PS = [step / 2 for step in range(-20, 21)]
PRESET_PS = 1000.0


def chain():
    """The bench's circuit, less its title, clocks of FB and control block."""
    text = BENCH.read_text().replace("$ROOT", str(ROOT))
    body = text.split("\n", 1)[1].split("\n.control", 1)[0]
    body = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={VDD}", body)
    fb = re.compile(r"(?m)^vfb_clk\s.*$")
    if not fb.search(body) or ".lib" not in body:
        raise RuntimeError(f"{BENCH}: no FB clock or no model library found")
    return fb.sub(f"vfb_clk     fb_src  0       pwl({fb_points(5e-9, 25e-9)})", body)


def fb_points(first, second):
    """Two FB pulses as a PWL list, rising at first and at second."""
    points = [(0, 0)]
    for edge in (first, second):
        points += [(edge, 0), (edge + EDGE, VDD), (edge + EDGE + HIGH, VDD), (edge + 2 * EDGE + HIGH, 0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def run(deck, folder, name):
    ngspice.run(folder, name, deck)
    return (folder / f"{name}.log").read_text()


# -----------------------------------------------------------------------------
# Balance point
# -----------------------------------------------------------------------------
def balance(folder):
    """Bisect the offset at which early flips, one REF edge at 25 ns per trial."""
    control = f"""
.control
set num_threads=1
set low = -400e-12
set high = 400e-12
set count = 0
while $count < 18
  if $count = 0
    set trial = $low
  else
    if $count = 1
      set trial = $high
    else
      let middle = ($low + $high)/2
      set trial = $&middle
    end
  end
  let edge = {REF_EDGE} + $trial
  set td = $&edge
  alter @vfb_clk[pulse] = [ 0 {VDD} $td {EDGE} {EDGE} {HIGH} 40n ]
  tran 2p {CAPTURE - 0.1e-9} 20n 10p
  meas tran trial_level find v(early) at={CAPTURE - 0.1e-9}
  let decided = trial_level gt {VDD / 2}
  set decision = $&decided
  echo trial $trial early $decision
  if $count > 1
    if $decision = 1
      set high = $trial
    else
      set low = $trial
    end
  end
  destroy all
  let count = $count + 1
  set count = $&count
end
.endc
.end
"""
    body = re.sub(r"(?m)^vfb_clk\s.*$", f"vfb_clk     fb_src  0       pulse(0 {VDD} {REF_EDGE} {EDGE} {EDGE} {HIGH} 40n)", chain())
    body = re.sub(r"(?m)^vref_clk\s.*$", f"vref_clk    ref_src 0       pulse(0 {VDD} {REF_EDGE} {EDGE} {EDGE} {HIGH} 40n)", body)
    log = run("* detector balance\n" + body + control, folder, "balance")
    trials = [(float(time), int(early)) for time, early in re.findall(r"(?m)^trial (\S+) early (\d)", log)]
    if len(trials) != 18 or trials[0][1] != 0 or trials[1][1] != 1:
        raise RuntimeError(f"balance search did not bracket the flip: {trials[:2]}")
    low = max([time for time, early in trials if early == 0])
    high = min([time for time, early in trials if early == 1])
    return (low + high) / 2 * 1e12


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------
def sweep(folder, centre_ps):
    """One transient per offset: a preset cycle that sets early to the other side, then the trial."""
    lines = ["", ".control", "set num_threads=1"]
    for index, offset in enumerate(OFFSETS_PS):
        preset = -PRESET_PS if offset >= 0 else PRESET_PS
        first = 5e-9 + preset * 1e-12
        second = REF_EDGE + (centre_ps + offset) * 1e-12
        lines += [f"alter @vfb_clk[pwl] = [ {fb_points(first, second)} ]",
                  f"tran 2p {CAPTURE + 1.5e-9} 0 10p",
                  f"wrdata trial{index}.txt v(up) v(dn) v(early) v(captured)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    run("* detector sweep\n" + chain() + "\n".join(lines), folder, "sweep")
    return [trial_figures(folder / f"trial{index}.txt", offset, centre_ps) for index, offset in enumerate(OFFSETS_PS)]


def trial_figures(path, offset, centre_ps):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise RuntimeError(f"{path}: expected 8 columns, found {data.shape}")
    time, up, dn, early, captured = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    start = REF_EDGE - 2e-9
    rises = [measure.edges(time, wave, VDD / 2) for wave in (up, dn)]
    rises = [edges[edges > start] for edges in rises]
    if any(edges.size == 0 for edges in rises):
        raise RuntimeError(f"{path}: UP or DN did not rise in the trial cycle")
    later = max(edges[0] for edges in rises)
    read = np.interp(CAPTURE - 0.1e-9, time, early)
    value = int(read > VDD / 2)
    if abs(read - VDD * value) > 0.1 * VDD:
        raise RuntimeError(f"{path}: early is {read:.3f} V before the capture edge")
    settled = measure.settle_time(time, early, VDD * value, 0.1 * VDD, start, CAPTURE - 0.1e-9)
    settle = None if settled is None else (settled - later) * 1e12
    bit = np.interp(CAPTURE + 1.4e-9, time, captured)
    return {"offset_ps": offset, "fb_offset_ps": round(centre_ps + offset, 4),
            "resolve_ps": None if settle is None else round(settle, 1), "early": value,
            "captured": int(bit > VDD / 2), "later_edge_ns": round(later * 1e9, 4)}


def main():
    parser = argparse.ArgumentParser(description="arbiter resolution around the balance point")
    parser.add_argument("csv", type=Path, help="table to write")
    parser.add_argument("--balance-ps", type=float, help="FB offset of the balance point; searched when absent")
    parser.add_argument("--folder", type=Path, help="folder for decks and waveforms (default: a temporary one)")
    args = parser.parse_args()
    folder = args.folder or Path(tempfile.mkdtemp(prefix="detector_sweep_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        centre = args.balance_ps if args.balance_ps is not None else balance(folder)
        rows = sweep(folder, centre)
    except (RuntimeError, OSError, ValueError, ngspice.SimulationError) as error:
        print(f"detector_sweep: {error}", file=sys.stderr)
        return 1

    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with args.csv.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print(f"balance point: FB {centre:+.3f} ps from REF, tt {VDD} V 27 C")
    print(f"{'offset ps':>10} {'FB ps':>9} {'resolve ps':>11} {'early':>6} {'captured':>9}")
    for row in rows:
        resolve = "held" if row["resolve_ps"] is None else f"{row['resolve_ps']:.1f}"
        print(f"{row['offset_ps']:>10.1f} {row['fb_offset_ps']:>9.3f} {resolve:>11} {row['early']:>6} {row['captured']:>9}")
    resolved = [row["resolve_ps"] for row in rows if row["resolve_ps"] is not None]
    mismatched = sum(row["early"] != row["captured"] for row in rows)
    print(f"slowest resolution {max(resolved):.1f} ps of {(CAPTURE - REF_EDGE) * 1e9:.1f} ns to the capture edge, "
          f"{len(rows) - len(resolved)} held, {mismatched} captured bits unlike early")
    return 0 if mismatched == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
