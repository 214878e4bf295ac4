#!/usr/bin/env python3
# =============================================================================
# gmid_sweep.py        gm/ID and inverter delay tables for sizing
# =============================================================================
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import ngspice  # noqa: E402

DEVICES = {
    "nfet_01v8":     ("sky130_fd_pr__nfet_01v8",     +1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", +1),
    "pfet_01v8":     ("sky130_fd_pr__pfet_01v8",     -1),
}
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0, 4.0]
WIDTH = 2.0
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]


def junctions(width):
    """Drain and source areas and perimeters for one finger, 0.29 um of diffusion."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")


def read_columns(path, count):
    """wrdata writes x y pairs for each vector; keep x once and every y."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise RuntimeError(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data[:, 0], data[:, 1::2]


# -----------------------------------------------------------------------------
# Device sweep
# -----------------------------------------------------------------------------
def sweep_device(name, library, corner, temp, vds, folder):
    model, sign = DEVICES[name]
    lines = [f"* gm/ID sweep of {name}", f".lib {library} {corner}", f".temp {temp}",
             f"vg g 0 0", f"vd d 0 {sign * vds}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH)}")
        device = f"@m.x{index}.m{model}"
        saves += [f"{device}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    run("\n".join(lines) + "\n", folder)
    vgs, values = read_columns(Path(folder) / "sweep.txt", len(saves))
    tables = {}
    for index, length in enumerate(LENGTHS):
        block = values[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
        current, gm, gds, cgg, vth = (np.abs(block[:, k]) for k in range(len(QUANTITIES)))
        tables[length] = {"vgs": np.abs(vgs), "gm_id": gm / np.maximum(current, 1e-15),
                          "id_w": current / WIDTH, "gm_gds": gm / np.maximum(gds, 1e-15),
                          "ft_ghz": gm / (2 * np.pi * np.maximum(cgg, 1e-18)) / 1e9, "vth": vth,
                          "cgg_ff_um": cgg / WIDTH * 1e15}
    return tables


# -----------------------------------------------------------------------------
# Inverter delay
# -----------------------------------------------------------------------------
def sweep_inverter(library, corner, temp, vdd, folder, loads=(5, 10, 20, 50, 100, 200), widths=(0.42, 1, 2, 4, 8)):
    """Mean of rise and fall delay of an inverter, PMOS 2x NMOS, into a load capacitor."""
    lines = ["* inverter delay table", f".lib {library} {corner}", f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin a 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)",
             "rin a in 200"]
    measures = []
    for i, width in enumerate(widths):
        for j, load in enumerate(loads):
            out = f"o{i}_{j}"
            lines.append(f"xp{i}_{j} {out} in vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junctions(2 * width)}")
            lines.append(f"xn{i}_{j} {out} in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}")
            lines.append(f"c{i}_{j} {out} 0 {load}f")
            for edge, (a, b) in (("f", ("rise", "fall")), ("r", ("fall", "rise"))):
                name = f"t{edge}{i}_{j}"
                lines.append(f".meas tran {name} trig v(in) val={vdd / 2} {a}=1 targ v({out}) val={vdd / 2} {b}=1")
                measures.append((name, width, load, edge))
    lines += [".control", "set num_threads=1", "tran 2p 4n", ".endc", ".end"]
    path = Path(folder) / "deck.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith("t"):
            found[words[0]] = float(words[2])
    table = {}
    for name, width, load, edge in measures:
        if name not in found:
            raise RuntimeError(f"inverter delay {name} was not measured; see {path}")
        table.setdefault((width, load), []).append(found[name])
    return {key: 0.5 * sum(pair) * 1e12 for key, pair in table.items()}


def main():
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables for sizing")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    options = parser.parse_args()
    try:
        library = ngspice.kit_file(ngspice.KIT_MODELS)
    except ngspice.SimulationError as error:
        sys.exit(f"gmid_sweep.py: {error}")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    tag = f"{options.corner}_{options.temp:g}C"

    for name in DEVICES:
        with tempfile.TemporaryDirectory() as folder:
            tables = sweep_device(name, library, options.corner, options.temp, options.vdd / 2, folder)
        rows = ["length_um,vgs_v,gm_id_per_v,id_ua_per_um,gm_gds,ft_ghz,vth_v,cgg_ff_per_um"]
        for length, table in tables.items():
            for k in range(len(table["vgs"])):
                rows.append(f"{length},{table['vgs'][k]:.3f},{table['gm_id'][k]:.3f},{table['id_w'][k] * 1e6:.5g},"
                            f"{table['gm_gds'][k]:.4g},{table['ft_ghz'][k]:.4g},{table['vth'][k]:.3f},{table['cgg_ff_um'][k]:.4g}")
        (out / f"gmid_{name}_{tag}.csv").write_text("\n".join(rows) + "\n")
        print(f"{name} at {tag}: ID/W in uA/um at gm/ID = 5, 10, 15 per V")
        for length, table in tables.items():
            picks = []
            gm_id, id_w = table["gm_id"][10:], table["id_w"][10:]
            for target in (5, 10, 15):
                above = np.where(gm_id >= target)[0]
                picks.append(f"{id_w[above[-1]] * 1e6:8.3g}" if above.size else "       -")
            print(f"  L = {length:4.2f} um: " + " ".join(picks))

    with tempfile.TemporaryDirectory() as folder:
        delays = sweep_inverter(library, options.corner, options.temp, options.vdd, folder)
    rows = ["nmos_w_um,load_ff,delay_ps"] + [f"{w},{c},{d:.2f}" for (w, c), d in sorted(delays.items())]
    (out / f"inverter_delay_{tag}.csv").write_text("\n".join(rows) + "\n")
    print(f"inverter delay at {tag}, ps (NMOS W down, load fF across)")
    loads = sorted({c for _, c in delays})
    for width in sorted({w for w, _ in delays}):
        print(f"  W = {width:4.2f}: " + " ".join(f"{delays[(width, c)]:7.1f}" for c in loads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
