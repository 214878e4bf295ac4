#!/usr/bin/env python3
# =============================================================================
# ring_law.py          ring laws at the temperature ends for the logic bench
# =============================================================================
"""Fit each range of the ring bench's runs and write the logic bench's table of them.

Reads every ring bench run under a folder (spec/ring/CONDITION/tuning.csv, made
with RING_EVERY_RANGE=1) and the folder's sources.txt, and refuses runs made on
other circuits than the checkout's.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sources  # noqa: E402

sys.path.insert(0, str(ROOT))
from pll import fit  # noqa: E402

OUTPUT = ROOT / "benches/logic_ring_laws.svh"
ENDS = (-40.0, 125.0)

# what the ring bench's frequencies rest on
CIRCUITS = ("spice/bias.spice", "spice/dac.spice", "spice/ring.spice", "layout/ring.py", "tools/parallel.py",
            "signoff/ring.toml", "benches/ring.py")

CONDITION = re.compile(r"^(tt|ss|ff)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$")


class LawError(Exception):
    pass


# -----------------------------------------------------------------------------
# Law of one condition
# -----------------------------------------------------------------------------
def fit_condition(table, where):
    """The loop model's ring law on the points at vref, with each range scaled onto its band 8 at mid code.

    Returns ({band_c, span, slope, delay_s, f0 per range}, worst error as a fraction).
    """
    points = [(ring_range, band, code, offset, value) for (ring_range, band, code, offset), value in table.items()
              if offset == 0.0]
    try:
        params = fit.fit_law(points)
    except fit.FitError as error:
        raise LawError(f"{where}: {error}") from None
    law = {"band_c": params["ring_band_c"], "span": params["ring_dac_span"], "slope": params["ring_dac_band_slope"],
           "delay_s": params["ring_delay_s"], "f0": []}
    shape = (1 + law["span"] * (1 + 8 * law["slope"]) * 128 / 255) / (1 + 8 * law["band_c"])
    for ring_range in range(4):
        if (ring_range, 8, 128, 0.0) not in table:
            raise LawError(f"{where}: range {ring_range} lacks band 8 at code 128")
        middle = table[(ring_range, 8, 128, 0.0)]
        if law["delay_s"] * middle >= 1:
            raise LawError(f"{where}: the fitted delay leaves no base for {middle:g} Hz")
        law["f0"].append(middle / (1 - law["delay_s"] * middle) / shape)
    error = max(abs(frequency(law, ring_range, band, code) / value - 1) for ring_range, band, code, _, value in points)
    return law, error


def frequency(law, ring_range, band, code):
    """The law at one setting, as the logic bench's model computes it."""
    base = law["f0"][ring_range] * (1 + law["span"] * (1 + law["slope"] * band) * code / 255) / (1 + law["band_c"] * band)
    return base / (1 + law["delay_s"] * base)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def read_tuning(path):
    """{(range, band, code, vctrl offset): Hz} of one tuning.csv; a garbled file raises."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["range", "band", "code", "vctrl_offset_v", "f_ghz"]:
                raise LawError(f"{path}: unexpected columns {reader.fieldnames}")
            for row in reader:
                try:
                    key = (int(row["range"]), int(row["band"]), int(row["code"]), float(row["vctrl_offset_v"]))
                    value = float(row["f_ghz"]) * 1e9
                except (TypeError, ValueError):
                    raise LawError(f"{path}: garbled row {row}") from None
                if not math.isfinite(value) or value <= 0:
                    raise LawError(f"{path}: frequency {row['f_ghz']} is not positive")
                table[key] = value
    except OSError as error:
        raise LawError(f"{path}: {error.strerror}") from None
    return table


def checked(folder, root):
    """The run's commit, after checking that the ring bench's circuits are the checkout's."""
    head, _, recorded = sources.read(Path(folder) / "sources.txt")
    current = sources.digests(root)
    changed = [name for name in CIRCUITS if recorded.get(name) != current.get(name)]
    if changed:
        raise LawError(f"{folder} was run on other circuits than the checkout's: {', '.join(changed)}")
    return head


def collect(folder):
    """{(process, vdd): {temp: (laws, error)}} of every run under folder, both ends of each pair."""
    pairs = {}
    for path in sorted(Path(folder).glob("**/spec/ring/*/tuning.csv")):
        match = CONDITION.match(path.parent.name)
        if not match:
            raise LawError(f"{path}: the run's folder does not name a condition")
        process, temp, vdd = match.group(1), float(match.group(2)), float(match.group(3))
        ends = pairs.setdefault((process, vdd), {})
        if temp in ends:
            raise LawError(f"{path}: {process} at {vdd:g} V and {temp:g} C was read twice")
        ends[temp] = fit_condition(read_tuning(path), path)
    if not pairs:
        raise LawError(f"{folder} holds no ring bench run")
    for (process, vdd), ends in pairs.items():
        if sorted(ends) != sorted(ENDS):
            raise LawError(f"{process} at {vdd:g} V has the temperatures {sorted(ends)}, not -40 and 125 C")
    return pairs


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def render(pairs, head, command):
    names = [f"{process}_{vdd:.2f}".replace(".", "v") for process, vdd in sorted(pairs)]
    worst = max(error for ends in pairs.values() for _, error in ends.values())
    lines = ["// =============================================================================",
             "// logic_ring_laws.svh  ring laws at both temperature ends, generated",
             "// =============================================================================",
             f"// Generated by '{command}' from the ring bench's runs",
             f"// on the circuits of commit {head} (RING_EVERY_RANGE=1). Edits by hand are lost.",
             "// The loop model's law, base = f0 (1 + d (1 + s band) code / 255) / (1 + c band) and",
             "// f = base / (1 + t base), with f0 of each range set by its band 8 at mid code;",
             f"// worst error on the runs' points at vref {100 * worst:.2f}%. Index: condition, end",
             "// (0 at -40 C, 1 at 125 C), range.",
             "",
             f"localparam int LAW_CONDITIONS = {len(names)};",
             "",
             "function automatic string law_name(input int condition);",
             "    case (condition)"]
    lines += [f'        {index}: return "{name}";' for index, name in enumerate(names)]
    lines += ['        default: return "none";', "    endcase", "endfunction", "",
              "function automatic real law_f0(input int condition, input int hot, input int at_range);",
              "    case (condition * 8 + hot * 4 + at_range)"]
    for index, key in enumerate(sorted(pairs)):
        for hot, temp in enumerate(ENDS):
            for ring_range, value in enumerate(pairs[key][temp][0]["f0"]):
                lines.append(f"        {index * 8 + hot * 4 + ring_range:3d}: return {value / 1e9:.6f}e9;")
    lines += ["        default: return 0.0;", "    endcase", "endfunction"]
    for name, unit, text in (("band_c", 1.0, "{:.6f}"), ("span", 1.0, "{:.6f}"), ("slope", 1.0, "{:.6f}"),
                             ("delay_s", 1e-12, "{:.4f}e-12")):
        lines += ["", f"function automatic real law_{name}(input int condition, input int hot);",
                  "    case (condition * 2 + hot)"]
        for index, key in enumerate(sorted(pairs)):
            for hot, temp in enumerate(ENDS):
                value = pairs[key][temp][0][name] / unit
                lines.append(f"        {index * 2 + hot:3d}: return {text.format(value)};")
        lines += ["        default: return 0.0;", "    endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of ring bench runs with its sources.txt, such as build/ringdata")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    try:
        head = checked(arguments.folder, ROOT)
        pairs = collect(arguments.folder)
        folder = Path(arguments.folder).resolve()
        shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        Path(arguments.output).write_text(render(pairs, head, f"python3 tools/ring_law.py {shown}"))
    except (LawError, sources.SourcesError) as error:
        print(f"ring_law: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
