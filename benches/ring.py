#!/usr/bin/env python3
# =============================================================================
# ring.py              ring tuning curves with bias and DAC
# =============================================================================
"""Ring range step and tuning curves, with the bias and DAC in place.

RING_CURVES=1 adds code 128 and the upper vctrl limit on every band to
tuning.csv, and RING_EVERY_RANGE=1 the slowest and fastest settings of
every range.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll import range_plan  # noqa: E402

# The range step is the logic's (pll/range_plan.py), from band 8 at mid code
# at the default range. The tuning sweep runs at N = 20's range, and the ends
# of -40 and 125 C other than the run's own give the ranges chosen there.
SWEEP_RATIO = 20
TEMPERATURE_ENDS = (-40.0, 125.0)
OTHER_END_FACTOR = 1.3
LIMIT_V = 0.5
KV_STEP_V = 0.05
PARK_OHM = 6e3
DATA_OHM = 1e3
EDGE = 100e-12

# The ring starts 1.1 to 4.2 ns after its kick (ff 1.89 V -40 C to ss 1.71 V
# -40 C), a code step settles to 0.05% in 12 cycles and a band step in one;
# two windows of two cycles each give the frequency and its drift.
START_ALLOWANCE = 3e-9
RANGE0_ALLOWANCE = 6e-9
START_FACTOR = 1.5
KICK_AT = 0.2e-9
START_SETTLE_CYCLES = 6
CODE_SETTLE_CYCLES = 12
SETTLE_CYCLES = 1
SWING = 0.8
CYCLES = 4
MARGIN = 1.1
DRIFT_LIMIT = 0.01
STEPS_PER_PERIOD = 50

# range 0 at band 8, mid code: 0.465 GHz at ss, 1.71 V, -40 C to 0.983 at ff, 1.89 V, 125 C
# on the schematic; the drawn ring runs 0.418 to 0.832 GHz there, and the
# segments' 10% margin covers its slowest
RANGE0_FASTEST = 1.0e9
RANGE0_SLOWEST = 0.44e9

# sweep guesses: band 8 at mid code scaled by the band, DAC and vctrl terms
PLAN_BAND_C = 0.06
PLAN_DAC_SPAN = 0.18
PLAN_KV_LIMIT = 0.05
PLAN_KV_KNEE = 0.1


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def pwl(steps, stop):
    """Piecewise-linear source from (time, value) steps, each edge EDGE long."""
    text = [f"0 {steps[0][1]:g}"]
    for (time, value), (_, before) in zip(steps[1:], steps[:-1]):
        if value != before:
            text.append(f"{time:.6g} {before:g} {time + EDGE:.6g} {value:g}")
    text.append(f"{stop:.6g} {steps[-1][1]:g}")
    return "pwl(" + " ".join(text) + ")"


def drives(vdd, segments, stop):
    """Each source's PWL for the segments' range, band and code bits and vctrl offset."""
    texts = {}
    for name, count in (("range", 2), ("band", 4), ("code", 8)):
        for bit in range(count):
            steps = [(seg["start"], vdd if (seg[name] >> bit) & 1 else 0.0) for seg in segments]
            texts[f"v{name}{bit}"] = pwl(steps, stop)
    texts["voffset"] = pwl([(seg["start"], seg["offset"]) for seg in segments], stop)
    return texts


def kick_and_loads(vdd):
    """The ring's start kick on p0, and its outputs' loads, on the node vdd."""
    # start kick: the operating point is the ring's metastable point, and left to
    # numerical noise alone the first swing came after 4 to over 40 ns
    return [f"vkick  kick_drive 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + EDGE:g} {vdd:g} "
            f"{KICK_AT + 3 * EDGE:g} {vdd:g} {KICK_AT + 4 * EDGE:g} 0)",
            f"rkick  kick_drive kick {DATA_OHM:g}",
            "xkick  p0 kick 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "cw_kick kick 0 1f", "", *output_loads()]


def output_loads():
    """Each ring phase into a next-stage inverter, plus its output wire."""
    lines = []
    for k in range(3):
        lines += [f"xloadp{k} load{k} p{k} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"xloadn{k} load{k} p{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"cw_load{k} load{k} 0 2f",
                  f"cw_p{k} p{k} 0 20f"]
    return lines


def deck(header, netlist, vdd, runs, title):
    """Transients of (segments, stop, step), each from its own operating point, in one ngspice run.

    Each segment holds range, band, code and vctrl offset. The sources take the
    first run's steps and are altered for the later ones, so the kit's models
    are read once. The bias runs with fast = 0. Every run starts from the
    operating point, where its 200 kHz gate filter is already settled.
    """
    first = drives(vdd, runs[0][0], runs[0][1])
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "",
             "vsup   vdd      0 {vdd}",
             "vring  vdd_ring 0 {vdd}",
             "rpd    vdd      pd_n 1k",
             "rfast  fast     0    1k",
             "xbias  vdd 0 pd_n fast vref icp iring idac bias",
             "xicp   icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 m=4",
             "xdac   vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idac iout dac",
             "xring  vdd_ring 0 vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2 ring",
             ""]

    for name, count in (("range", 2), ("band", 4), ("code", 8)):
        for bit in range(count):
            lines.append(f"v{name}{bit} {name}{bit}_drive 0 {first[f'v{name}{bit}']}")
            lines.append(f"r{name}{bit} {name}{bit}_drive {name}{bit} {DATA_OHM:g}")

    # vctrl sits on vref plus a stepped offset through the pump's Rp, and the
    # vref buffer carries the offset's current as it does for the pump.
    lines += ["", f"voffset vctrl_drive vref {first['voffset']}",
              f"rpark   vctrl_drive vctrl {PARK_OHM:g}", ""]

    lines += kick_and_loads(vdd)

    half = vdd / 2
    control = []
    for number, (segments, stop, step) in enumerate(runs):
        tag = f"r{number}"
        if number:
            control += [f"alter @{source}[pwl] = [ {text[4:-1]} ]" for source, text in drives(vdd, segments, stop).items()]
        control += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"meas tran {tag}start when v(p0)={SWING * vdd:g} rise=1"]
        for index, seg in enumerate(segments):
            begin = f"{tag}begin{index}"
            if index == 0:
                control.append(f"let {begin} = {tag}start + {seg['settle'] / seg['guess']:.4g}")
            else:
                control.append(f"let {begin} = {seg['start'] + seg['settle'] / seg['guess']:.6g}")
            # crossings of either direction, an even count apart, so the window opens half a cycle sooner
            for name, count in (("a", 1), ("b", 1 + CYCLES), ("c", 1 + 2 * CYCLES)):
                control.append(f"meas tran {tag}{name}{index} when v(p0)={half:g} cross={count} td=$&{begin}")
            control.append(f"meas tran {tag}hi{index} max v(p0) from=$&{begin} to=$&{tag}c{index}")
            control.append(f"meas tran {tag}lo{index} min v(p0) from=$&{begin} to=$&{tag}c{index}")
            control.append(f"meas tran {tag}ir{index} avg i(vring) from=$&{tag}a{index} to=$&{tag}c{index}")
        control.append("destroy all")
    lines += ["", ".option method=trap klu bypass=1", ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # a measure that finds no crossing reports an error; attempt() turns that into a longer run
    problems = [line for line in log.splitlines() if re.search(r"error|fatal|aborted|timestep too small", line, re.I)
                and not re.search(r"measure|no such variable|RHS|cannot evaluate|^\s*$", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed on {path}; see {name}.log")
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(folder, header, netlist, vdd, name, points, allowance=START_ALLOWANCE):
    """Points (range, band, code, offset, guessed Hz[, lowest Hz]) in one transient; returns them measured."""
    return batch(folder, header, netlist, vdd, name, [points], allowance)[0]


def batch(folder, header, netlist, vdd, name, runs, allowance=START_ALLOWANCE):
    """Lists of points, each list one transient from its own operating point, in one ngspice run.

    The allowance is the time given to the ring to start. A guess that proves
    too fast leaves a segment too short, so the runs are repeated with every
    segment twice as long.
    """
    for stretch in (1, 2, 4):
        try:
            return attempt(folder, header, netlist, vdd, name, runs, stretch, allowance)
        except ShortSegment as error:
            if stretch == 4:
                raise BenchError(str(error))


class ShortSegment(BenchError):
    pass


def attempt(folder, header, netlist, vdd, name, runs, stretch, allowance):
    plans = []
    for points in runs:
        segments, time = [], 0.0
        for index, (ring_range, band, code, offset, guess, *lowest) in enumerate(points):
            # the DAC's steering nodes and the transconductor's fold mirror settle over several ns
            if index == 0:
                settle = START_SETTLE_CYCLES
            elif code != points[index - 1][2] or offset != points[index - 1][3]:
                settle = CODE_SETTLE_CYCLES
            else:
                settle = SETTLE_CYCLES
            # the guess sets the time step; a lower bound, where given, the segment's length
            slowest = min([guess, *lowest])
            length = stretch * ((allowance if index == 0 else 0) + (settle + CYCLES + 0.5) * MARGIN / slowest)
            segments.append({"start": time, "end": time + length, "range": ring_range, "band": band,
                             "code": code, "offset": offset, "guess": slowest, "settle": settle})
            time += length
        plans.append((segments, time, 1 / (STEPS_PER_PERIOD * max(point[4] for point in points))))
    values = simulate(folder, name, deck(header, netlist, vdd, plans, f"ring bench, {name}"))

    measured = []
    for number, (segments, _, _) in enumerate(plans):
        start = values.get(f"r{number}start")
        if start is None or start > stretch * allowance:
            raise ShortSegment(f"{name}: the ring did not start within {stretch * allowance * 1e9:g} ns")
        rows = []
        for index, seg in enumerate(segments):
            label = f"{name}: range {seg['range']} band {seg['band']} code {seg['code']} offset {seg['offset']:g} V"
            keys = [f"r{number}{key}{index}" for key in ("a", "b", "c", "hi", "lo", "ir")]
            if any(key not in values for key in keys):
                raise ShortSegment(f"{label} was not measured")
            first, middle, last, high, low, current = (values[key] for key in keys)
            if last > seg["end"]:
                raise ShortSegment(f"{label} ran past its segment")
            if high < SWING * vdd or low > (1 - SWING) * vdd:
                raise BenchError(f"{label} is not full swing ({low:.3f} to {high:.3f} V)")
            drift = abs((last - middle) / (middle - first) - 1)
            if drift > DRIFT_LIMIT:
                raise BenchError(f"{label} had not settled: its two windows differ by {100 * drift:.2f}%")
            rows.append({**seg, "f": CYCLES / (last - first), "start_up": start, "drift": drift,
                         "power": -current * vdd, "swing": (high - low) / vdd})
        measured.append(rows)
    return measured


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def band_guess(f8, band, code, offset):
    """Band plan estimate: 13 bank units fixed, DAC span and vctrl limit near 10% and 5%."""
    return f8 * 21.3 / (13.3 + band) * (1 + 0.1 * (code - 128) / 255) * (1 + 0.1 * offset)


def sweep_guess(f8, band, code, offset):
    """Closer estimate from the measured tuning at tt, ss and ff, for the sweep's segment lengths."""
    return (f8 * (1 + PLAN_BAND_C * 8) / (1 + PLAN_BAND_C * band)
            * (1 + PLAN_DAC_SPAN * code / 255) / (1 + PLAN_DAC_SPAN * 128 / 255)
            * (1 + PLAN_KV_LIMIT * math.tanh(offset / PLAN_KV_KNEE)))


def range_step(folder, header, netlist, vdd, prefix):
    """Band 8 at mid code, parked, at each range from its own operating point.

    Range 0 runs first, so that the others' time steps and start allowance
    follow from it. Returns the rows and the allowance for later runs.
    """
    ranges = run(folder, header, netlist, vdd, f"{prefix}range0", [(0, 8, 128, 0.0, RANGE0_FASTEST, RANGE0_SLOWEST)],
                 RANGE0_ALLOWANCE)
    allowance = max(START_ALLOWANCE, START_FACTOR * ranges[0]["start_up"])
    runs = [[(value, 8, 128, 0.0, ranges[0]["f"] * 1.2 ** value)] for value in (1, 2, 3)]
    ranges += [rows[0] for rows in batch(folder, header, netlist, vdd, f"{prefix}ranges", runs, allowance)]
    return ranges, allowance


def other_ends(folder, header):
    """Headers for the temperature ends other than the run's own, each with its .temp line replaced."""
    text = Path(header).read_text()
    lines = [line for line in text.splitlines() if re.match(r"^\s*\.temp\s", line, re.I)]
    if len(lines) != 1:
        raise BenchError(f"{header}: expected one .temp line, found {len(lines)}")
    try:
        own = float(lines[0].split()[1])
    except (IndexError, ValueError):
        raise BenchError(f"{header}: garbled .temp line {lines[0]!r}") from None
    headers = {}
    for temp in TEMPERATURE_ENDS:
        if temp != own:
            path = folder / f"header_{temp:g}C.spice"
            path.write_text(text.replace(lines[0], f".temp {temp:g}"))
            headers[temp] = str(path)
    return own, headers


def select(f_band8_hz):
    """Ranges that each N can get from the range step, as [(N, [ranges])]."""
    try:
        return [(ratio, range_plan.candidates(f_band8_hz, ratio)) for ratio in range_plan.RATIOS]
    except range_plan.PlanError as error:
        raise BenchError(f"range step: {error}") from None


def cover(selections, ends):
    try:
        return range_plan.worst_cover(selections, ends)
    except range_plan.PlanError as error:
        raise BenchError(f"coverage: {error}") from None


def range_figures(selections, own_temp, ends):
    """The range rows' figures from each temperature's [(N, [ranges])] and each range's (slowest, fastest) Hz.

    The slowest setting of any range that N = 16 can get and the fastest of any that
    N = 24 can get, here and at the other temperature ends, and every N's least margin.
    """
    here = dict(selections.get(own_temp, ()))
    there = [dict(table) for temp, table in selections.items() if temp != own_temp]
    if 16 not in here or 24 not in here or not there or any(16 not in table or 24 not in table for table in there):
        raise BenchError("the range rows need N = 16 and 24 here and at another temperature end")
    missing = sorted({value for table in [here, *there] for values in table.values() for value in values} - set(ends))
    if missing:
        raise BenchError(f"range {missing[0]} has no measured ends")

    def slowest(ranges):
        return max(ranges, key=lambda value: ends[value][0])

    def fastest(ranges):
        return min(ranges, key=lambda value: ends[value][1])

    low, high = slowest(here[16]), fastest(here[24])
    low_drift = slowest([value for table in there for value in table[16]])
    high_drift = fastest([value for table in there for value in table[24]])
    margin, ratio, ring_range = cover([item for table in selections.values() for item in table], ends)
    return {"range_n16": low, "range_n24": high, "range_n16_drift": low_drift, "range_n24_drift": high_drift,
            "f_low_ghz": ends[low][0] / 1e9, "f_high_ghz": ends[high][1] / 1e9,
            "f_low_drift_ghz": ends[low_drift][0] / 1e9, "f_high_drift_ghz": ends[high_drift][1] / 1e9,
            "cover_margin_pct": margin, "cover_margin_n": ratio, "cover_margin_range": ring_range}


def main():
    folder, header, netlist, vdd = environment()
    curves = os.environ.get("RING_CURVES") == "1"
    every_range = os.environ.get("RING_EVERY_RANGE") == "1"

    ranges, allowance = range_step(folder, header, netlist, vdd, "")
    eights = {row["range"]: row for row in ranges}

    # Band 8 at mid code at the default range at the other temperature ends,
    # where the logic may have chosen the range before the die moved here.
    own_temp, headers = other_ends(folder, header)
    default = eights[range_plan.DEFAULT_RANGE]["f"]
    selections = {own_temp: select(default)}
    for temp, path in headers.items():
        point = (range_plan.DEFAULT_RANGE, 8, 128, 0.0, default * OTHER_END_FACTOR, default / OTHER_END_FACTOR)
        other = run(folder, path, netlist, vdd, f"end{temp:g}C", [point], RANGE0_ALLOWANCE)[0]
        selections[temp] = select(other["f"])

    selected = range_plan.likely_range(default, SWEEP_RATIO)
    f8 = eights[selected]["f"]
    used = sorted({value for table in selections.values() for _, values in table for value in values})
    measured_ranges = range(4) if every_range else used

    # codes 0 and 255 on every band, grouped by speed so each run has its own step;
    # each run takes code 255 first, then code 0, so its code changes once
    points = sorted(((band, code, 0.0) for band in range(16) for code in (0, 255)),
                    key=lambda point: -sweep_guess(f8, *point))
    runs = []
    for group in range(3):
        share = points[group * len(points) // 3:(group + 1) * len(points) // 3]
        share.sort(key=lambda point: (-point[1], -sweep_guess(f8, *point)))
        runs.append([(selected, *point, sweep_guess(f8, *point)) for point in share])

    # the slowest and fastest settings of every other range that an N can get
    for value in measured_ranges:
        if value != selected:
            runs.append([(value, band, code, 0.0, sweep_guess(eights[value]["f"], band, code, 0.0))
                         for band, code in ((0, 255), (15, 0))])

    # Each vctrl offset runs from its own operating point. A step of vctrl
    # through the park resistor settles over some 20 ns (0.3% short of the
    # ceiling after 12 cycles at ss), longer than a run from the start. The
    # ceiling is read at the fastest range that any N can get at either end.
    top = used[-1]
    extra = [(selected, 8, 128, -KV_STEP_V), (selected, 8, 128, KV_STEP_V), (top, 0, 255, LIMIT_V)]
    if curves:
        extra_runs = [[(selected, band, 128, 0.0) for band in range(16) if band != 8],
                      [(selected, band, 255, LIMIT_V) for band in range(1, 16)]]
    else:
        extra_runs = []
    runs += [[(value, band, code, offset, sweep_guess(eights[value]["f"], band, code, offset))]
             for value, band, code, offset in extra]
    runs += [[(value, band, code, offset, sweep_guess(eights[value]["f"], band, code, offset))
              for value, band, code, offset in share] for share in extra_runs]
    measured = batch(folder, header, netlist, vdd, "sweep", runs, allowance)
    rows = [row for group in measured for row in group]
    table = {(row["range"], row["band"], row["code"], row["offset"]): row["f"] for row in rows + ranges}

    def f(band, code, offset=0.0, at=selected):
        return table[(at, band, code, offset)]

    # band step as the mean of the code-0 and code-255 steps
    overlaps = []
    for band in range(15):
        step = 0.5 * (f(band, 0) - f(band + 1, 0) + f(band, 255) - f(band + 1, 255))
        if step <= 0:
            raise BenchError(f"band {band + 1} is not slower than band {band}")
        overlaps.append(100 * (f(band + 1, 255) - f(band, 0)) / step)

    ends = {value: (f(15, 0, at=value), f(0, 255, at=value)) for value in used}

    nearest = min((row for row in rows if row["offset"] == 0.0), key=lambda row: abs(row["f"] - 1.2e9))
    figures = {
        "range_selected": selected,
        **range_figures(selections, own_temp, ends),
        "f_band8_mid_ghz": f8 / 1e9,
        "overlap_pct": min(overlaps),
        "overlap_band": overlaps.index(min(overlaps)),
        "f_ceiling_ghz": f(0, 255, LIMIT_V, at=top) / 1e9,
        "kv_per_v": (f(8, 128, KV_STEP_V) - f(8, 128, -KV_STEP_V)) / (2 * KV_STEP_V) / f(8, 128),
        "dac_span_pct": 100 * (f(8, 255) / f(8, 0) - 1),
        "band_step_first_pct": 100 * (f(0, 0) / f(1, 0) - 1),
        "band_step_last_pct": 100 * (f(14, 0) / f(15, 0) - 1),
        "range_step_ratio": (eights[3]["f"] / eights[0]["f"]) ** (1 / 3),
        "start_max_ns": 1e9 * max(row["start_up"] for row in ranges + rows),
        "drift_max_pct": 100 * max(row["drift"] for row in ranges + rows),
        "swing_min_pct": 100 * min(row["swing"] for row in ranges + rows),
        "ring_power_mw": 1e3 * nearest["power"],
        "ring_power_at_ghz": nearest["f"] / 1e9,
    }
    for temp, table in selections.items():
        print(f"ranges at {temp:g} C: " + ", ".join(f"N {ratio} {'/'.join(map(str, values))}" for ratio, values in table))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    with open(folder / "tuning.csv", "w") as out:
        out.write("range,band,code,vctrl_offset_v,f_ghz\n")
        for row in sorted(ranges + rows, key=lambda row: (row["range"], row["band"], row["code"], row["offset"])):
            out.write(f"{row['range']},{row['band']},{row['code']},{row['offset']:g},{row['f'] / 1e9:.6f}\n")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
