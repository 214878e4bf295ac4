#!/usr/bin/env python3
# =============================================================================
# rail_study.py        ring on a held rail with its feed apart
# =============================================================================
"""Extracted ring as variant B of the regulated-rail plan, its feed on a source of its own.

The three starving PMOS become one feed device from the supply into the node
feed, held at the rail's voltage, so the feed's current and the ring's draw
are read apart (their difference is the shunt's current). The pbias diode stays
on the supply, the inverters' PMOS sources go to the rail, and the inverters'
NMOS become lvt at 0.18 um.

    tools/rail_study.py ring  CONDITION RAIL FEED_UNITS RANGE [RANGE ...]
    tools/rail_study.py feed  CONDITION RAIL FEED_UNITS RANGE
    tools/rail_study.py span  CONDITION RAIL RANGE
    tools/rail_study.py reference CONDITION [CONDITION ...]

CONDITION is PROCESS_VDD_TEMP (ss_1.71_-40) or a crossing's name.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import ring as ring_bench  # noqa: E402
import ring_headroom  # noqa: E402

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined"
FOLDED = ROOT / "build/extracted/ring_folded.spice"
OUT = ROOT / "build/rail_study"
CROSSINGS = {
    "ss_cold":     ("ss", 1.71, -40, "high"),
    "ff_hot_low":  ("ff", 1.71, 125, "low"),
    "ss_res_low":  ("ss", 1.71, 125, "low"),
    "ff_res_high": ("ff", 1.89, -40, "high"),
}
# pbias diode in 5/0.3 units: 2 as drawn (gm/ID 8); 21 with 798 feed units gives gm/ID 18 at ss, -40 C
DIODE_UNITS = int(os.environ.get("DIODE_UNITS", "2"))
# variant A of the plan: inverters left regular-threshold
PLAIN_INVERTERS = os.environ.get("VARIANT") == "A"
# start allowance and settling cycles before the four measured
START_NS = float(os.environ.get("START_NS", "40"))
SETTLE = int(os.environ.get("SETTLE", "6"))
# the feed's drain held apart from the rail (0.9 V reads its saturated current)
FEED_V = float(os.environ.get("FEED_V", "0"))
RESCAP = {"tt": "nom", "ss": "high", "ff": "low"}
SPICEINIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class StudyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Header and netlists
# -----------------------------------------------------------------------------
def condition(name):
    if name in CROSSINGS:
        return CROSSINGS[name]
    process, vdd, temp = name.split("_")
    return process, float(vdd), float(temp), RESCAP[process]


def header(folder, name):
    process, vdd, temp, rescap = condition(name)
    pair = "typical__cap_typical" if rescap == "nom" else f"{rescap}__cap_{rescap}"
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{rescap}.spice",
             f".include {KIT}/continuous/parameters_cap_{rescap}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{pair}.spice", f".include {KIT}/rescap/res_{pair}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return str(path), vdd


def variant(folder, feed_units):
    """Variant B of the plan with the feed brought out on its own port."""
    out = []
    for line in FOLDED.read_text().splitlines():
        if line.startswith(".subckt ring"):
            out.append(line + " vsup feed")
            continue
        words = line.split()
        if words and words[0] in ("XM97", "XM98", "XM99"):
            continue
        if words and words[0] == "XM87":
            line = ("XM87 pbias pbias vsup vsup" + line.split("vdd vdd", 1)[1]).replace(" m=2", f" m={DIODE_UNITS}")
        elif words and words[0] in ("XM0", "XM1", "XM2") and not PLAIN_INVERTERS:
            line = line.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ")
        line = re.sub(r"\btop[012]\b", "vdd", line)
        if words and words[0].startswith("C") and {"pbias", "vdd"} <= set(words[1:3]):
            line = line.replace(" vdd ", " vsup ")
        if words and words[0].startswith("C") and words[1] == words[2]:
            continue
        if line.startswith(".ends"):
            out.append(f"XFEED feed pbias vsup vsup sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.735 ps=5.544 "
                       f"w=5 l=0.3 m={feed_units} $ the three starving PMOS as one feed")
        out.append(line)
    text = "\n".join(out) + "\n"
    found = {line.split()[0] for line in FOLDED.read_text().splitlines() if line.split()}
    missing = {"XM0", "XM1", "XM2", "XM87", "XM97", "XM98", "XM99"} - found
    if missing or "XFEED" not in text:
        raise StudyError(f"the folded ring has no {' '.join(sorted(missing)) or '.ends'}; the variant needs them")
    for block in ("bias", "dac"):
        text += (ROOT / f"spice/{block}.spice").read_text()
    path = folder / f"ring_{'a' if PLAIN_INVERTERS else 'b'}_{DIODE_UNITS}_{feed_units}.spice"
    path.write_text(text)
    return str(path)


def railed_deck(header_path, netlist, vdd, rail, runs, title):
    text = ring_headroom.on_rail(ring_bench.deck(header_path, netlist, vdd, runs, title), vdd, rail)
    for part in (" p0 p1 p2 ring\n", "avg i(vring)"):
        if part not in text:
            raise StudyError(f"the ring bench's deck has no '{part.strip()}'")
    supply = f"vring  vdd_ring 0 {rail:g}"
    text = text.replace(supply, f"{supply}\nvfeed  feed 0 {FEED_V or rail:g}")
    text = text.replace(" p0 p1 p2 ring\n", " p0 p1 p2 vdd feed ring\n")
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if "avg i(vring)" in line:
            lines.append(re.sub(r"(\w+)ir(\d+) avg i\(vring\)", r"\1if\2 avg i(vfeed)", line))
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def ring(name, rail, feed_units, points, tag):
    """Points (range, band, code, guessed Hz), each its own transient from the operating point."""
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    header_path, vdd = header(folder, name)
    netlist = variant(folder, feed_units)
    runs = []
    for ring_range, band, code, guess in points:
        length = START_NS * 1e-9 + (SETTLE + 6) * 1.1 / guess
        runs.append(([{"start": 0.0, "end": length, "range": ring_range, "band": band, "code": code,
                       "offset": 0.0, "guess": guess, "settle": SETTLE}], length, 1 / (50 * guess)))
    values = ring_bench.simulate(folder, tag, railed_deck(header_path, netlist, vdd, rail, runs, tag))
    rows = []
    for number, (ring_range, band, code, _) in enumerate(points):
        keys = [f"r{number}{key}0" for key in ("a", "c", "ir", "if", "hi", "lo")]
        if any(key not in values for key in keys):
            raise StudyError(f"{name} range {ring_range} band {band} code {code}: not measured")
        first, last, draw, feed, high, low = (values[key] for key in keys)
        rows.append({"range": ring_range, "band": band, "code": code, "f_ghz": ring_bench.CYCLES / (last - first) / 1e9,
                     "draw_ma": -draw * 1e3, "feed_ma": feed * 1e3, "swing": (high - low) / rail})
    return rows


def feed(name, rail, feed_units, ring_range):
    """The feed's current against its drain voltage, ring held at its operating point."""
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    header_path, vdd = header(folder, name)
    netlist = variant(folder, feed_units)
    runs = [([{"start": 0.0, "end": 1e-9, "range": ring_range, "band": 8, "code": 128, "offset": 0.0,
               "guess": 1e9, "settle": 6}], 1e-9, 1e-11)]
    text = railed_deck(header_path, netlist, vdd, rail, runs, "feed")
    device = "@m.xring.xfeed.msky130_fd_pr__pfet_01v8"
    control = [".control", "set num_threads=1", f"save i(vfeed) {device}[gm] {device}[id] {device}[gds]",
               f"dc vfeed {vdd - 0.40:.3f} {vdd - 0.05:.3f} 0.01",
               f"wrdata feed.txt i(vfeed) {device}[gm] {device}[gds]",
               f"alter vfeed {rail:g}", f"dc vsup {vdd:g} {vdd + 0.02:g} 0.02", "print i(vfeed)",
               "save all", "op", "print v(iring) v(xbias.sri) v(iout)", ".endc", ".end"]
    text = text.split(".control")[0] + "\n".join(control) + "\n"
    (folder / "feed.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "feed.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "feed.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(f"{name}: feed run failed, see {folder}/feed.log")
    rows = []
    for line in (folder / "feed.txt").read_text().splitlines():
        words = [float(word) for word in line.split()]
        rows.append({"vsd": vdd - words[0], "i_ma": words[1] * 1e3, "gm_id": words[3] / words[1],
                     "gds_ms": words[5] * 1e3})
    printed = dict(re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    steps = re.findall(r"^\d+\s+[-+0-9.eE]+\s+([-+0-9.eE]+)\s*$", done.stdout, re.M)
    if len(steps) != 2 or not {"v(iring)", "v(xbias.sri)", "v(iout)"} <= set(printed):
        raise StudyError(f"{name}: feed run printed no supply step or operating point, see {folder}/feed.log")
    point = {"supply_ua_per_20mv": (float(steps[1]) - float(steps[0])) * 1e6,
             **{key: float(printed[key]) for key in ("v(iring)", "v(xbias.sri)", "v(iout)")}}
    return vdd, rows, point


def span(name, rail, ring_range):
    """DAC span and band step at band 8 of one range."""
    points = [(ring_range, 8, 0, 0.8e9), (ring_range, 8, 255, 1.0e9), (ring_range, 7, 0, 0.8e9),
              (ring_range, 9, 255, 1.0e9)]
    f = {(row["band"], row["code"]): row["f_ghz"] for row in ring(name, rail, 120, points, f"span_{rail:g}_{ring_range}")}
    dac = f[(8, 255)] / f[(8, 0)] - 1
    step = 0.5 * (f[(7, 0)] / f[(8, 0)] - 1 + f[(8, 255)] / f[(9, 255)] - 1)
    return f[(8, 0)], f[(8, 255)], dac, step


# reference mix: two PTAT copies as xp3 and eleven CTAT copies as xpe into 33 um of
# res_high_po_0p35, 0.304 V at tt, 1.80 V, 27 C; the rail is 4.983 times it
MIX = """xmixp mixp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmixc mixc ctop vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmp mixp vmix 0
vmc mixc vmix 0
xrmix vmix vss vss sky130_fd_pr__res_high_po_0p35 l=33
.ends bias"""
RAIL_GAIN = 4.983
CORE = ["v(xbias.vmix)"] + [f"@m.xbias.{device}.msky130_fd_pr__{kind}_01v8[id]"
                            for device, kind in (("xpa", "pfet"), ("xpc", "pfet"), ("xmri", "nfet"))]


def reference(name):
    """The mix's voltage and the supply sensitivity of mix, PTAT core, CTAT core and iring sink."""
    folder = OUT / "reference" / name
    folder.mkdir(parents=True, exist_ok=True)
    header_path, vdd = header(folder, name)
    bias = (ROOT / "spice/bias.spice").read_text().replace(".ends bias", MIX)
    deck = [f"* reference mix, {name}", f".include {header_path}", bias, "vsup vdd 0 {vdd}", "rpd vdd pd_n 1k",
            "rfast fast 0 1k", "xbias vdd 0 pd_n fast vref icp iring idac bias",
            "xli iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=160",
            "xld idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=40",
            "xlc icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 m=4",
            ".control", "set num_threads=1", "op", "print " + " ".join(CORE), f"alter vsup {vdd + 0.02:g}", "op",
            "print " + " ".join(CORE), ".endc", ".end"]
    (folder / "reference.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"^\S+\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)]
    if done.returncode or len(values) != 2 * len(CORE):
        raise StudyError(f"{name}: reference run failed, see {folder}")
    share = 100 * 0.02 / vdd
    pushing = [100 * (after / before - 1) / share for before, after in zip(values[:len(CORE)], values[len(CORE):])]
    return values[0], pushing


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    mode, name = sys.argv[1], sys.argv[2]
    if mode == "ring":
        rail, units = float(sys.argv[3]), int(sys.argv[4])
        ranges = [int(value) for value in sys.argv[5:]]
        points = []
        for value in ranges:
            points += [(value, 0, 255, 1.3e9), (value, 15, 0, 0.5e9), (value, 8, 128, 0.9e9)]
        print("condition,rail_v,range,band,code,f_ghz,draw_ma,feed_ma,shunt_ma,swing")
        for row in ring(name, rail, units, points, f"ring_{rail:g}_{units}_{'_'.join(map(str, ranges))}"):
            print(f"{name},{rail:g},{row['range']},{row['band']},{row['code']},{row['f_ghz']:.4f},"
                  f"{row['draw_ma']:.3f},{row['feed_ma']:.3f},{row['feed_ma'] - row['draw_ma']:.3f},{row['swing']:.3f}")
    elif mode == "feed":
        rail, units, ring_range = float(sys.argv[3]), int(sys.argv[4]), int(sys.argv[5])
        vdd, rows, point = feed(name, rail, units, ring_range)
        print("condition,vsd_v,feed_ma,gm_id,gds_ms")
        for row in rows:
            print(f"{name},{row['vsd']:.3f},{row['i_ma']:.4f},{row['gm_id']:.2f},{row['gds_ms']:.3f}")
        print(", ".join(f"{key} = {value:.4g}" for key, value in point.items()))
    elif mode == "span":
        low, high, dac, step = span(name, float(sys.argv[3]), int(sys.argv[4]))
        print("condition,rail_v,f_code0_ghz,f_code255_ghz,dac_span_pct,band_step_pct")
        print(f"{name},{sys.argv[3]},{low:.4f},{high:.4f},{100 * dac:.1f},{100 * step:.1f}")
    elif mode == "reference":
        print("condition,vref_v,rail_v,mix_pct_per_pct,ptat_core,ctat_core,iring_sink")
        for each in sys.argv[2:]:
            value, pushing = reference(each)
            print(f"{each},{value:.4f},{RAIL_GAIN * value:.4f}," + ",".join(f"{number:.3f}" for number in pushing))
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, ring_bench.BenchError) as error:
        sys.exit(f"rail_study: {error}")
