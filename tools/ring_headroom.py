#!/usr/bin/env python3
# =============================================================================
# ring_headroom.py     ring speed against its own rail
# =============================================================================
"""Fastest and slowest point of the selected range against the ring's rail.

The bias and DAC stay on the corner's supply and only the ring's supply pin
moves, as it would on a regulated rail. Reads the header of a ring bench run
(signoff sim ... ring --out FOLDER) and a ring netlist.

    tools/ring_headroom.py HEADER NETLIST VDD RANGE RAIL [RAIL ...]

With RING_VARIANT=A the extracted ring's three starving PMOS are taken out and
the inverters' PMOS sources tied to the rail; B is A with the inverters' NMOS
lvt. The netlist must then be the folded extraction followed by the bias and
DAC subcircuits, as the ring bench's cells file is.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402


RING_SUPPLY = "vring  vdd_ring 0 {vdd}"


def on_rail(text, vdd, rail):
    """The ring bench's deck with only the ring's supply pin at the rail, and its swing read against the rail."""
    swing, half = f"v(p0)={ring_bench.SWING * vdd:g}", f"v(p0)={vdd / 2:g}"
    for part in (RING_SUPPLY, swing, half):
        if part not in text:
            raise ring_bench.BenchError(f"the ring bench's deck has no '{part}'")
    text = text.replace(swing, f"v(p0)={ring_bench.SWING * rail:g}").replace(half, f"v(p0)={rail / 2:g}")
    return text.replace(RING_SUPPLY, f"vring  vdd_ring 0 {rail:g}")


def variant(text, name):
    """The extracted ring's netlist edited into variant A or B; every edit must find its devices."""
    starving = re.compile(r"^(X\S+ top[012] pbias vdd vdd sky130_fd_pr__pfet_01v8 .*)$", re.M)
    inverter_p = re.compile(r"^(X\S+ n[012] n[012] )top[012] (vdd sky130_fd_pr__pfet_01v8 )", re.M)
    inverter_n = re.compile(r"^(X\S+ bot[012] n[012] n[012] vss )sky130_fd_pr__nfet_01v8 ", re.M)
    edits = [(starving, r"* taken out: \1"), (inverter_p, r"\1vdd \2")]
    if name == "B":
        edits.append((inverter_n, r"\1sky130_fd_pr__nfet_01v8_lvt "))
    elif name != "A":
        raise ring_bench.BenchError(f"no ring variant '{name}'")
    for pattern, replacement in edits:
        text, count = pattern.subn(replacement, text)
        if count != 3:
            raise ring_bench.BenchError(f"variant {name}: {count} devices matched '{pattern.pattern}', not 3")
    return text


def main():
    if len(sys.argv) < 6:
        sys.exit(__doc__)
    header, netlist = str(Path(sys.argv[1]).resolve()), str(Path(sys.argv[2]).resolve())
    vdd, selected = float(sys.argv[3]), int(sys.argv[4])
    rails = [float(value) for value in sys.argv[5:]]
    folder = Path("build/headroom") / Path(netlist).stem
    folder.mkdir(parents=True, exist_ok=True)
    name = os.environ.get("RING_VARIANT")
    if name:
        edited = folder / f"variant_{name}.spice"
        edited.write_text(variant(Path(netlist).read_text(), name))
        netlist = str(edited.resolve())
    plain = ring_bench.deck
    print("rail_v,f_high_ghz,f_low_ghz,i_high_ma")
    for rail in rails:
        def railed(header, netlist, _vdd, runs, title, rail=rail):
            return on_rail(plain(header, netlist, vdd, runs, title), vdd, rail)
        ring_bench.deck = railed
        high, low = ring_bench.batch(folder, header, netlist, rail, f"rail{rail:g}",
                                     [[(selected, 0, 255, 0.0, 1.3e9)], [(selected, 15, 0, 0.0, 0.5e9)]], 6e-9)
        print(f"{rail:g},{high[0]['f'] / 1e9:.4f},{low[0]['f'] / 1e9:.4f},{high[0]['power'] / rail * 1e3:.3f}",
              flush=True)


if __name__ == "__main__":
    main()
