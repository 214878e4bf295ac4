#!/usr/bin/env python3
# =============================================================================
# parallel.py          fold parallel fingers of an extracted netlist
# =============================================================================
import re
import sys
from collections import defaultdict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
OTHER = re.compile(r"^X\S+\s+.*sky130_fd_pr__cap_mim_m3_1\s")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    pairs = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"unreadable parameter '{item}'")
        key, raw = item.split("=", 1)
        pairs[key.lower()] = value(raw)
    return pairs


# Magic writes one instance a finger, some 800 for the ring against 100 in the
# schematic, and the ring simulates ten times slower for it. Fingers that share
# gate, bulk, both diffusions, width and length are folded into one instance
# with their mean junction areas and perimeters, so the totals are unchanged.
def fold(lines):
    """Returns the folded netlist's lines."""
    header, footer, kept = [], [], []
    groups = defaultdict(list)
    caps = defaultdict(float)
    inside = False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            (kept if inside else header).append(line.rstrip("\n"))
            continue
        if text.lower().startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = True
            header.append(text)
            continue
        if text.lower().startswith(".ends"):
            inside = False
            footer.append(text)
            continue
        if not inside:
            raise NetlistError(f"line {number}: '{text}' outside the subcircuit")
        mos = MOS.match(text)
        if mos:
            _, drain, gate, source, bulk, model, rest = mos.groups()
            sizes = parameters(rest)
            if set(sizes) - {"ad", "as", "pd", "ps", "w", "l"} or not {"w", "l"} <= set(sizes):
                raise NetlistError(f"line {number}: unexpected parameters in '{text}'")
            if drain > source:
                drain, source = source, drain
                sizes["ad"], sizes["as"] = sizes.get("as", 0.0), sizes.get("ad", 0.0)
                sizes["pd"], sizes["ps"] = sizes.get("ps", 0.0), sizes.get("pd", 0.0)
            groups[(model, drain, gate, source, bulk, sizes["w"], sizes["l"])].append(sizes)
            continue
        cap = CAP.match(text)
        if cap:
            _, a, b, farad = cap.groups()
            if a != b:
                caps[tuple(sorted((a, b)))] += value(farad)
            continue
        if OTHER.match(text):
            kept.append(text)
            continue
        raise NetlistError(f"line {number}: unreadable '{text}'")
    if inside or not footer:
        raise NetlistError("no .ends")

    out = list(header)
    for index, ((model, drain, gate, source, bulk, width, length), fingers) in enumerate(sorted(groups.items())):
        mean = {key: sum(f.get(key, 0.0) for f in fingers) / len(fingers) for key in ("ad", "as", "pd", "ps")}
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                   f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} "
                   f"ps={mean['ps']:.6g} w={width:.6g} l={length:.6g} m={len(fingers)}")
    out += kept
    for index, ((a, b), farad) in enumerate(sorted(caps.items())):
        out.append(f"CP{index} {a} {b} {farad:.6g}")
    out += footer
    return out


def main():
    if len(sys.argv) != 3:
        print("usage: parallel.py EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        sys.exit(2)
    try:
        with open(sys.argv[1]) as source:
            lines = fold(source.readlines())
    except (OSError, NetlistError) as error:
        print(f"parallel.py: {error}", file=sys.stderr)
        sys.exit(1)
    with open(sys.argv[2], "w") as out:
        out.write("* folded from " + sys.argv[1] + " by tools/parallel.py\n")
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
