#!/usr/bin/env python3
# =============================================================================
# crossings.py         block benches at the corner crossings
# =============================================================================
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/pll.toml"
FOLDER = ROOT / "build/crossings"

CROSSINGS = {
    "ss_cold":     {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_low":  {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low",  "cap": "low"},
    "ss_res_low":  {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low",  "cap": "low"},
    "ff_res_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}

# shortest bench of each block, and its extra options
BENCHES = {
    "bias":     ("bias",     []),
    "detector": ("pfd, sense, cp", ["--samples", "0"]),
    "dac":      ("dac",      ["--samples", "0"]),
    "ring":     ("ring",     []),
    "dividers": ("prescaler, counters, retime, div32", []),
    "outbuf":   ("outbuf",   []),
}

ROW = re.compile(r"^row ([\w.+-]+), (met|missed|not measured|measured)(?: on the schematic)?: (.*)$", re.M)


def configuration():
    text = CONFIG.read_text()
    for name, corner in CROSSINGS.items():
        text += f'\n[[corner]]\nname    = "{name}"\nprocess = "{corner["process"]}"\n'
        text += f'vdd     = {corner["vdd"]}\ntemp    = {corner["temp"]}\n'
        text += f'res     = "{corner["res"]}"\ncap     = "{corner["cap"]}"\n'
    path = FOLDER / "pll.toml"
    path.write_text(text)
    return path


def benches_in_config():
    return set(re.findall(r'^name\s*=\s*"(\w+)"', CONFIG.read_text(), re.M))


def run(config, bench, corner, options):
    out = FOLDER / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--out",
               str(out.relative_to(ROOT)), *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    rows = ROW.findall(done.stdout)
    if not rows:
        return [(bench, corner, "-", "failed", f"no row printed, exit {done.returncode}")]
    return [(bench, corner, row, verdict, detail.strip()) for row, verdict, detail in rows]


def main():
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    options = parser.parse_args()
    unknown = [bench for bench in options.benches if bench not in BENCHES]
    if unknown:
        print("crossings: unknown bench " + " ".join(unknown), file=sys.stderr)
        return 2
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = configuration()
    present = benches_in_config()
    jobs = [(bench, corner) for bench in options.benches for corner in CROSSINGS]
    results = []
    missing = [bench for bench in options.benches if bench not in present]
    for bench in missing:
        results += [(bench, corner, "-", "failed", "bench not in signoff/pll.toml") for corner in CROSSINGS]
    jobs = [job for job in jobs if job[0] in present]
    with ThreadPoolExecutor(options.jobs) as pool:
        for rows in pool.map(lambda job: run(config, job[0], job[1], BENCHES[job[0]][1]), jobs):
            results += rows

    lines = ["| Bench | Blocks | Crossing | Row | Verdict | Figure |", "|---|---|---|---|---|---|"]
    for bench, corner, row, verdict, detail in results:
        lines.append(f"| {bench} | {BENCHES[bench][0]} | {corner} | {row} | {verdict} | {detail} |")
    (FOLDER / "results.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(result[3] == "met" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
