#!/usr/bin/env python3
# =============================================================================
# datasheet.py         datasheet tables from a whole sign-off run
# =============================================================================
"""Write doc/electrical.rst from a sign-off run's folders."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sources  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CONFIGURATIONS = ("pll", "ring")
FIRST_SECTION = 6

# the plan's power budget at 1.2 GHz, tt (architecture, section 4), mW
POWER_BUDGET = {
    "bias":      0.7,
    "pfd":       0.2,
    "sense":     0.1,
    "cp":        0.4,
    "dac":       0.3,
    "ring":      2.0,
    "prescaler": 1.0,
    "counters":  0.5,
    "retime":    0.2,
    "div32":     0.4,
    "outbuf":    2.0,
    "logic":     1.0,
}

# blocks that the plan's budget has no line for, with what they are
UNBUDGETED = {
    "ref_gate": "reference gate, its twin on fb and the PFD's reset latch, added with the self-test",
}

# the plan's jitter budget at 1.0 GHz, 10 kHz to 25 MHz (architecture, section 5), ps rms
JITTER_BUDGET = {
    "bias":     ("Ring current from the bias chain, filtered", 4.0),
    "ring":     ("Ring, thermal and flicker, after the loop", 5.0),
    "pump":     ("Pump, Rp and vref, in band", 4.0),
    "shaping":  ("Noise-shaped DAC truncation and the sign loop", 4.0),
    "dac":      ("DAC current noise", 2.5),
    "dividers": ("Dividers and retiming", 1.0),
}

# printed source, its label and its budget line
JITTER_SOURCES = {
    "jitter_bias_ps":           ("Ring current from the bias chain", "bias"),
    "jitter_ring_mirrors_ps":   ("Ring mirrors (sum node, input diode, legs, transconductor)", "ring"),
    "jitter_ring_stages_ps":    ("Ring stages, through the impulse sensitivity", "ring"),
    "jitter_pump_ps":           ("Pump, Rp and vref", "pump"),
    "jitter_dac_truncation_ps": ("Noise-shaped DAC truncation", "shaping"),
    "jitter_sign_loop_ps":      ("Sign loop (sense flop quantisation)", "shaping"),
    "jitter_dac_ps":            ("DAC current noise", "dac"),
    "jitter_dividers_ps":       ("Retiming and the PFD's input paths, edge noise", "dividers"),
}

# units whose figures are counts
COUNT_UNITS = {"periods", "checks", "outputs", "releases", "violations"}

RING_MARKER = "* ring, extracted by"

# a finger's gate with its contacted diffusion and poly ends, um
FINGER_WIDTH  = 0.4
FINGER_LENGTH = 0.6


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading the run
# -----------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    configuration: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    reason: str
    stretch: bool
    project: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        if self.minimum is not None and self.minimum == self.maximum:
            text = f"exactly {number(self.minimum)}"
        elif self.minimum is not None and self.maximum is not None:
            text = f"{number(self.minimum)} to {number(self.maximum)}"
        elif self.minimum is not None:
            text = f"at least {number(self.minimum)}"
        else:
            text = f"at most {number(self.maximum)}"
        return text + (", stretch" if self.stretch else "")


@dataclass
class Value:
    row: str
    corner: str
    where: str
    value: float
    unit: str
    netlist: str
    vdd: float | None = None
    temp: float | None = None
    sample: int | None = None
    statistic: str | None = None


@dataclass
class Configuration:
    name: str
    rows: dict
    corners: dict
    values: list
    report: dict
    folder: Path
    pending: dict = field(default_factory=dict)
    unbuilt: set = field(default_factory=set)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_limits(root, name):
    """Rows and corners of signoff/NAME.toml with the file it includes."""
    configuration = read_toml(root / "signoff" / f"{name}.toml")
    included = configuration.get("include")
    limits = read_toml(root / included) if included else {}
    rows = {}
    for table, project in ((limits, False), (configuration, True)):
        for spec in table.get("spec", []):
            try:
                row = Row(name=spec["name"], configuration=name, figure=spec["figure"], about=spec["about"],
                          unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                          corners=spec.get("corners", list(CORNERS)), reason=spec.get("reason", ""),
                          stretch=bool(spec.get("stretch", False)), project=project)
            except KeyError as error:
                raise DatasheetError(f"signoff/{name}.toml: a [[spec]] row has no {error.args[0]}") from None
            if row.minimum is None and row.maximum is None:
                raise DatasheetError(f"signoff/{name}.toml: row {row.name} has no limit")
            rows[row.name] = row
    corners = {}
    for corner in limits.get("corner", []) + configuration.get("corner", []):
        corners[corner["name"]] = corner
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise DatasheetError(f"signoff/{name}.toml: no corner {', '.join(missing)}")
    return rows, corners


# a row's statistic over mismatch samples, as values.csv names its condition
STATISTIC_WHERE = re.compile(r"^(\w+), (mean|sigma|sigma/mean|3sigma) of (\d+) samples$")


def parse_where(where, corners):
    """Corner, supply, temperature, mismatch sample and statistic of a values.csv 'where'."""
    statistic = STATISTIC_WHERE.match(where)
    if statistic:
        if statistic.group(1) not in corners:
            raise DatasheetError(f"condition '{where}' does not start with a corner")
        corner = corners[statistic.group(1)]
        return statistic.group(1), float(corner["vdd"]), float(corner["temp"]), None, where.split(", ", 1)[1]
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"condition '{where}' does not start with a corner")
    corner = corners[words[0]]
    vdd, temp, sample = float(corner["vdd"]), float(corner["temp"]), None
    rest = words[1:]
    if len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit():
        sample = int(rest[1])
    else:
        for word in rest:
            key, equals, text = word.partition("=")
            if not equals or key not in ("vdd", "temp"):
                raise DatasheetError(f"condition '{where}' has '{word}', which is not vdd= or temp=")
            try:
                number_value = float(text)
            except ValueError:
                raise DatasheetError(f"condition '{where}' has '{word}', which is not a number") from None
            if key == "vdd":
                vdd = number_value
            else:
                temp = number_value
    return words[0], vdd, temp, sample, None


def read_values(path, rows, corners):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the first line is not row,where,value,unit,netlist")
    values = []
    for number_line, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}, line {number_line}: {len(fields)} fields where 5 were expected")
        name, where, text_value, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{path}, line {number_line}: row {name} is not in the configuration")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}, line {number_line}: unit '{unit}' where row {name} has "
                                 f"'{rows[name].unit}'")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number_line}: value '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number_line}: value '{text_value}' is not finite")
        try:
            corner, vdd, temp, sample, statistic = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {number_line}: {error}") from None
        values.append(Value(name, corner, where, value, unit, netlist, vdd, temp, sample, statistic))
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def read_configuration(run, root, name):
    rows, corners = read_limits(root, name)
    folder = run / name
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv", rows, corners)
    configuration = Configuration(name, rows, corners, values, report, folder)

    # every row has values or a written reason
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    notes = stretch_notes(report["checks"]["spec"].get("notes", []))
    measured = {value.row for value in values}
    for row in rows.values():
        if row.name in measured:
            continue
        item = items.get(row.name)
        reason = (item.get("pending") or item.get("text")) if item else notes.get(row.name) if row.stretch else None
        if not reason:
            raise DatasheetError(f"{folder}: row {row.name} has no value and the report gives no reason")
        configuration.pending[row.name] = reason
        said = item.get("text", "") if item else notes.get(row.name, "")
        if said == f"there is no [[bench]] named {row.bench} yet":
            configuration.unbuilt.add(row.name)
    return configuration


STRETCH_NOTE = re.compile(r"^stretch row ([a-z][a-z0-9_]*), not measured: (.+)$")


def stretch_notes(notes):
    """{row: reason} of the report's notes on stretch rows that have no value; a stretch row gates nothing,
    so the report gives it a note rather than an item."""
    found = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            found[match.group(1)] = match.group(2)
    return found


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(.*)$")


def read_figures(path):
    """Every 'name = value' line of a bench log, a trailing comment allowed."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for number_line, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        value_text = match.group(2).split("#")[0].strip()
        try:
            figures[match.group(1)] = float(value_text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number_line}: '{line.strip()}' has no number") from None
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no line {', '.join(name + ' = number' for name in missing)}")
    return [figures[name] for name in names]


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
def ring_view(configuration, bench):
    """'extracted ring' or 'schematic ring' as the bench's cell files hold it, None without a ring."""
    folders = sorted((configuration.folder / "spec" / bench).glob("*/cells.spice"))
    views = set()
    for path in folders:
        lines = path.read_text().splitlines()
        if any(line.startswith(RING_MARKER) for line in lines[:3]):
            views.add("extracted ring")
        elif any(line.startswith(".subckt ring ") for line in lines):
            views.add("schematic ring")
    if len(views) > 1:
        raise DatasheetError(f"{configuration.folder}/spec/{bench}: some runs have the extracted ring and "
                             "some the schematic")
    if not views:
        return None
    view = views.pop()
    extracted = any("extracted" in path for path in configuration.report["inputs"])
    if (view == "extracted ring") != extracted:
        raise DatasheetError(f"{configuration.folder}: the {bench} bench's cells and the report's inputs "
                             "disagree on the extracted ring")
    return view


def loop_form(configuration, corner):
    path = configuration.folder / "spec" / "loop" / corner / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if "settling run edge errors" in text:
        return "settling"
    if "whole run edge errors" in text:
        return "whole"
    raise DatasheetError(f"{path}: neither a settling run nor a whole run is printed")


def inner_ends(configuration, bench, corner):
    """Supplies and temperatures that a deck sweeps inside one corner's run, None where it sweeps none."""
    path = configuration.folder / "spec" / bench / corner / "run.sp"
    if not path.exists():
        return None
    text = path.read_text()
    supplies = re.search(r"^set supplies\s*=\s*\((.*)\)", text, re.MULTILINE)
    temperatures = re.search(r"^set temperatures\s*=\s*\((.*)\)", text, re.MULTILINE)
    if not supplies and not temperatures:
        return None
    if not (supplies and temperatures):
        raise DatasheetError(f"{path}: sets supplies or temperatures but not both")
    try:
        # the first entry is a placeholder for the corner as given
        ends = ([float(word) for word in supplies.group(1).split()[1:]],
                [float(word) for word in temperatures.group(1).split()[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: supplies or temperatures are not numbers") from None
    if len(ends[0]) != len(ends[1]) or not ends[0]:
        raise DatasheetError(f"{path}: {len(ends[0])} supplies and {len(ends[1])} temperatures")
    return ends


def ends_text(ends):
    supplies, temperatures = ends
    return (f"the corner and {' and '.join(f'{vdd:.2f}' for vdd in sorted(set(supplies)))} V at "
            f"{' and '.join(f'{temp:g}' for temp in sorted(set(temperatures)))} C")


def source_and_run(configuration, row, measured_corners):
    bench = row.bench
    if bench == "logic":
        return "logic bench (RTL)", "logic bench"
    if bench == "flow":
        return "flow", "flow"
    ring = ring_view(configuration, bench)
    if bench in ("detector", "dividers", "bias", "outbuf", "outbuf_fast"):
        return "schematic", f"{bench} bench"
    if bench == "detector_cycles":
        return "schematic, kit cells extracted from their layouts", "detector_cycles bench, successive cycles"
    if ring is None:
        raise DatasheetError(f"{configuration.folder}: no cell file of the {bench} bench names the ring")
    own = ", ring configuration" if configuration.name == "ring" else ""
    if bench == "ring":
        return f"{ring}, schematic bias and DAC", f"ring bench{own}"
    if bench == "dac":
        return f"schematic DAC into the {ring}", "dac bench"
    if bench == "power":
        return f"{ring}, schematic others", "power bench"
    if bench == "model":
        if row.figure == "model.jitter_ps":
            return f"model estimate, fitted to the {ring} and schematic others", "model bench, jitter estimate"
        return f"model, fitted to the {ring} and schematic others", "model bench, lock runs at N = 16 to 24"
    if bench == "loop":
        forms = {loop_form(configuration, corner) for corner in measured_corners}
        if row.figure == "loop.step_error_pct":
            return f"{ring} and schematic others, against the model", "loop bench, lock run against the model"
        if forms == {"settling"}:
            if row.figure == "loop.spur_dbc":
                return f"{ring}, schematic others", "loop bench, lock run"
            return (f"model ring and dividers fitted to the {ring}, schematic bias, reference gate, PFD, sense flop "
                    "and pump",
                    "loop bench, settling run")
        if forms == {"whole"}:
            return f"{ring}, schematic others", "loop bench, whole transistor run"
        raise DatasheetError(f"{configuration.folder}: the loop bench ran settling and whole runs at different corners")
    if bench == "supply":
        if row.figure == "supply.pushing_magnitude":
            return f"{ring}, schematic bias and DAC", "supply bench, static points"
        return (f"model with the supply response fitted on the {ring} and schematic bias, DAC and pump",
                "supply bench, model through the pulse")
    raise DatasheetError(f"row {row.name}: no source is known for the {bench} bench")


# -----------------------------------------------------------------------------
# Figures of a row
# -----------------------------------------------------------------------------
def fraction(value):
    if 0 < value < 1 and (1 / value).is_integer():
        return f"1/{int(1 / value)}"
    return number(value)


def number(value, unit=""):
    if unit in COUNT_UNITS and float(value).is_integer():
        return str(int(value))
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return "0" if text in ("-0", "0") else text


def nominal(configuration, value):
    corner = configuration.corners[value.corner]
    return (value.sample is None and value.statistic is None and value.vdd == float(corner["vdd"]) and value.temp == float(corner["temp"]))


def condition_text(configuration, value):
    if value.statistic is not None:
        return value.statistic
    if value.sample is not None:
        return f"sample {value.sample}"
    if nominal(configuration, value):
        return ""
    return f"{value.vdd:.2f} V, {value.temp:g} C"


def worst(row, values):
    """The value of least margin to the row's limits, the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value to pick a worst from")
    chosen = values[0]
    for value in values[1:]:
        if row.margin(value.value) < row.margin(chosen.value):
            chosen = value
    return chosen


def conditions_summary(configuration, values):
    corners = [corner for corner in CORNERS if any(value.corner == corner for value in values)]
    statistics = sorted({value.statistic for value in values if value.statistic is not None})
    if statistics:
        return f"{', '.join(corners)}, {', '.join(statistics)}"
    samples = [value for value in values if value.sample is not None]
    if samples:
        return f"{', '.join(corners)}, {len(samples)} mismatch samples"
    supplies = sorted({value.vdd for value in values if not nominal(configuration, value)})
    temperatures = sorted({value.temp for value in values if not nominal(configuration, value)})
    text = ", ".join(corners)
    if supplies:
        text += (f" at {' and '.join(f'{vdd:.2f}' for vdd in supplies)} V, "
                 f"{' and '.join(f'{temp:g}' for temp in temperatures)} C")
    return text


@dataclass
class Summary:
    row: Row
    values: list
    pending: str
    source: str
    run: str
    minimum: float | None = None
    typical: float | None = None
    maximum: float | None = None
    worst: Value | None = None
    corner_worst: dict = field(default_factory=dict)
    condition: str = ""
    ends: tuple | None = None


def summarise(configuration, row):
    values = [value for value in configuration.values if value.row == row.name]
    pending = configuration.pending.get(row.name, "")
    corners = sorted({value.corner for value in values}, key=CORNERS.index)
    if row.name in configuration.unbuilt:
        return Summary(row, values, pending, "not built", f"no {row.bench} bench yet")
    source, run = source_and_run(configuration, row, corners)
    summary = Summary(row, values, pending, source, run)
    if not values:
        return summary
    numbers = [value.value for value in values]
    summary.minimum, summary.maximum = min(numbers), max(numbers)
    # a deck that sweeps the supply and temperature ends inside a corner prints the worst of them
    plain = {value.corner for value in values if value.sample is None and value.where == value.corner}
    sweeps = {corner: inner_ends(configuration, row.bench, corner) for corner in plain}
    if len({str(ends) for ends in sweeps.values()}) > 1:
        raise DatasheetError(f"row {row.name}: the {row.bench} bench sweeps different ends at different corners")
    summary.ends = next(iter(sweeps.values()), None)
    typical = [value.value for value in values if value.corner == "tt" and nominal(configuration, value)]
    summary.typical = typical[0] if len(typical) == 1 and summary.ends is None else None
    summary.worst = worst(row, values)
    for corner in CORNERS:
        at_corner = [value for value in values if value.corner == corner]
        if at_corner:
            summary.corner_worst[corner] = worst(row, at_corner)
    summary.condition = conditions_summary(configuration, values)
    if summary.ends:
        summary.condition += f", each the worst of {ends_text(summary.ends)}"

    # the report's own worst figure must be the one picked here
    reported = configuration.report["figures"].get(f"spec.{row.name}")
    if reported is None:
        raise DatasheetError(f"{configuration.folder}/report.json: no figure spec.{row.name}")
    if not math.isclose(reported, summary.worst.value, rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"row {row.name}: worst {summary.worst.value} here, {reported} in the report")
    return summary


# -----------------------------------------------------------------------------
# Other sections' figures
# -----------------------------------------------------------------------------
def power_figures(configuration):
    path = configuration.folder / "spec" / "power" / "tt" / "command.log"
    figures = read_figures(path)
    blocks = {name[:-3]: value for name, value in figures.items() if name.endswith("_mw")}
    total = blocks.pop("analog", None)
    if total is None:
        raise DatasheetError(f"{path}: no line analog_mw = number")
    unknown = sorted(set(blocks) - set(POWER_BUDGET) - set(UNBUDGETED))
    if unknown:
        raise DatasheetError(f"{path}: block {', '.join(unknown)} has no budget line")
    missing = sorted(set(POWER_BUDGET) - set(blocks) - {"logic"})
    if missing:
        raise DatasheetError(f"{path}: no figure for {', '.join(missing)}")
    if abs(sum(blocks.values()) - total) > 0.001 * len(blocks):
        raise DatasheetError(f"{path}: the blocks add to {sum(blocks.values()):.3f} mW, analog_mw is {total}")
    output = require(figures, ["output_ghz"], path)[0]
    return blocks, total, output


def model_figures(configuration):
    figures = {}
    for corner in CORNERS:
        path = configuration.folder / "spec" / "model" / corner / "command.log"
        figures[corner] = read_figures(path)
        require(figures[corner], ["fit_icp_up_a", "fit_icp_dn_a", "fit_rp_ohm", "fit_cr_f", "fit_kv_per_v",
                                  "fit_step_lsb", "bandwidth_mhz", "bandwidth_phase_margin_deg",
                                  "jitter_bandwidth_mhz", "jitter_phase_margin_deg", "jitter_ps"], path)
        sources = {name for name in figures[corner] if name.startswith("jitter_") and name.endswith("_ps")}
        sources.discard("jitter_ps")
        unknown = sorted(sources - set(JITTER_SOURCES))
        if unknown:
            raise DatasheetError(f"{path}: jitter source {', '.join(unknown)} has no label")
        missing = sorted(set(JITTER_SOURCES) - sources)
        if missing:
            raise DatasheetError(f"{path}: no line {', '.join(missing)}")
        total = math.sqrt(sum(figures[corner][name] ** 2 for name in JITTER_SOURCES))
        if not math.isclose(total, figures[corner]["jitter_ps"], rel_tol=0.005):
            raise DatasheetError(f"{path}: the sources add to {total:.3f} ps, jitter_ps is {figures[corner]['jitter_ps']}")
    return figures


SUPPLY_FIGURES = ["rail_step_mv", "pushing_signed", "fast_shift_pct", "slow_shift_pct", "icp_shift_pct",
                  "step_error_signed_ps", "step_error_ps", "lock_losses", "settle_first_us", "settle_second_us",
                  "sine_jitter_ps", "sine_error_peak_ps", "sine_frequency_mhz"]


def supply_figures(configuration):
    figures = {}
    for corner in CORNERS:
        path = configuration.folder / "spec" / "supply" / corner / "command.log"
        figures[corner] = read_figures(path)
        require(figures[corner], SUPPLY_FIGURES, path)
    return figures


def loop_run_figures(configuration):
    figures = {}
    for corner in CORNERS:
        path = configuration.folder / "spec" / "loop" / corner / "command.log"
        figures[corner] = read_figures(path)
        require(figures[corner], ["count_errors", "correction_sign_ok"], path)
    return figures


SI_PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
               (1e-15, "f"))
SUFFIX_UNITS = (("_hz", "Hz"), ("_ohm", "ohm"), ("_a", "A"), ("_s", "s"), ("_f", "F"), ("_per_v", "per volt"),
                ("_pct", "%"), ("_lsb", "LSB"), ("_frac", ""), ("_steps", "band steps"), ("_mhz", "MHz"),
                ("_deg", "degrees"))


def si(value, unit):
    if unit in ("A", "s", "Hz", "F", "ohm") and value != 0:
        for scale, prefix in SI_PREFIXES:
            if abs(value) >= scale * 0.9995:
                return f"{number(value / scale)} {prefix}{unit}"
        return f"{number(value / 1e-15)} f{unit}"
    return f"{number(value)} {unit}".strip()


def fit_unit(name):
    for suffix, unit in SUFFIX_UNITS:
        if name.endswith(suffix):
            return unit
    return ""


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def device_areas(path, blocks):
    """Transistor finger area and passive (MIM and resistor) area of each block in a cell file, um2."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)

    def area(name, seen=()):
        if name in seen:
            raise DatasheetError(f"{path}: subcircuit {name} contains itself")
        gate, passive = 0.0, 0.0
        for words in bodies[name]:
            if words[0][0].lower() not in "xm":
                continue
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            try:
                count = spice_number(parameters.get("m", parameters.get("mult", "1")))
                if model in bodies:
                    inner_gate, inner_passive = area(model, seen + (name,))
                    gate += count * inner_gate
                    passive += count * inner_passive
                elif "fet_" in model:
                    width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
                    gate += count * (width + FINGER_WIDTH) * (length + FINGER_LENGTH)
                elif "cap_mim" in model:
                    passive += count * spice_number(parameters["w"]) * spice_number(parameters["l"])
                elif "res_high_po" in model or "res_xhigh_po" in model:
                    width = re.search(r"_(\d+)p(\d+)$", model)
                    if not width:
                        raise DatasheetError(f"{path}: resistor {model} has no width in its name")
                    passive += count * float(f"{width.group(1)}.{width.group(2)}") * spice_number(parameters["l"])
                else:
                    raise DatasheetError(f"{path}: {words[0]} in {name} is a {model}, of no known area")
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: {words[0]} in {name} has no usable w, l or m") from None
        return gate, passive

    missing = [block for block in blocks if block not in bodies]
    if missing:
        raise DatasheetError(f"{path}: no subcircuit {', '.join(missing)}")
    return {block: area(block) for block in blocks}


def drawn_ring(configuration, root):
    report = configuration.report
    checks = report["checks"]
    for check in ("drc", "lvs", "pex"):
        if check not in checks or not checks[check].get("items"):
            raise DatasheetError(f"{configuration.folder}/report.json: no {check} result")
    area = report["figures"].get("ring.area_um2")
    wiring = report["figures"].get("ring.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError(f"{configuration.folder}/report.json: no ring.area_um2 or ring.wiring_fF")
    result = {
        "area": area,
        "wiring": wiring,
        "drc": "; ".join(f"{item['name']} {item['status']}, {item['text']}" for item in checks["drc"]["items"]),
        "lvs": "; ".join(f"{item['name']} {item['status']}, {item['text']}" for item in checks["lvs"]["items"]),
        "size": None,
    }

    # the GDS beside the run counts only if it is the one the run signed off
    gds = root / "build" / "gds" / "ring.gds"
    digest = report["inputs"].get("build/gds/ring.gds")
    if not gds.exists() or not digest or hashlib.sha256(gds.read_bytes()).hexdigest() != digest:
        result["size"] = "not given, because the GDS beside the run is not the one it signed off"
        return result
    try:
        import gdstk
    except ImportError:
        result["size"] = "not given, because gdstk is not installed"
        return result
    library = gdstk.read_gds(str(gds))
    (left, bottom), (right, top) = library.top_level()[0].bounding_box()
    result["size"] = f"{right - left:.1f} x {top - bottom:.1f} um"
    return result


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            cell = str(cell)
            # a cell of punctuation alone would read as a section rule
            if re.fullmatch(r"[^\w\s]+", cell):
                cell = "\\" + cell
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if cell else ' '}")
    return lines + [""]


def title(text, character):
    return [text, character * len(text), ""]


def paragraph(text):
    import textwrap
    return textwrap.wrap(text, 95) + [""]


def run_name(run, root, given):
    """The run's name; a run whose record of its sources differs from the checkout's is refused."""
    try:
        head, state, recorded = sources.read(run / "sources.txt")
        changed = sources.differences(recorded, sources.digests(root))
    except sources.SourcesError as error:
        raise DatasheetError(str(error)) from None
    if changed:
        shown = ", ".join(changed[:5]) + (f" and {len(changed) - 5} more" if len(changed) > 5 else "")
        raise DatasheetError(f"{run} was made on other sources than the checkout at {root}: {shown}")
    if given:
        return given
    report = run / "pll" / "report.json"
    day = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    words = "clean" if state == "clean" else "with local changes"
    return f"the whole sign-off of commit {head} ({words} working tree), finished {day}"


def render(run, root, configurations, label, command):
    pll, ring = configurations["pll"], configurations["ring"]
    section = FIRST_SECTION
    lines = [
        ".. " + "=" * 77,
        ".. electrical.rst     generated electrical tables of the datasheet",
        ".. " + "=" * 77,
        f".. Generated by '{command}' (make datasheet) in the checkout that made {label}.",
        ".. Edits by hand are lost at the next run of that command.",
        "",
    ]

    summaries = [summarise(pll, row) for row in pll.rows.values()]
    summaries += [summarise(ring, row) for row in ring.rows.values()]
    verdicts = f"signoff {pll.report.get('version', '')}, {pll.report['verdict']} for pll and " \
               f"{ring.report['verdict']} for ring"

    # characteristics
    lines += title(f"{section}. Electrical characteristics", "=")
    corners = pll.corners
    def corner_words(name):
        corner = corners[name]
        words = f"{name} is {float(corner['vdd']):.2f} V and {corner['temp']} C"
        passives = [f"{corner[key]} {noun}" for key, noun in (("res", "resistors"), ("cap", "capacitors"))
                    if key in corner]
        return words + (f" with {' and '.join(passives)}" if passives else "")

    corner_text = ", ".join(corner_words(name) for name in CORNERS)
    swept = sorted({summary.row.bench for summary in summaries if summary.ends})
    swept_text = (f" The {' and '.join(swept)} decks sweep the supply and temperature ends inside each "
                  "corner's run and print the worst, so their rows give no typical figure." if swept else "")
    lines += paragraph(
        f"Every figure in this section comes from {label} ({verdicts}) and was written by '{command}'. "
        f"The corners are those of the sign-off: {corner_text}.")
    lines += paragraph(
        "The table below gives every row of the specification and every row that the project adds. Typical is "
        "the tt corner at its own supply and temperature, and min and max cover every condition that was run. "
        "A row run at one condition gives its typical figure alone, and a row of mismatch samples gives its "
        f"range alone.{swept_text} The source names the netlist that made each figure. The pll configuration is of kind "
        "models, so its values file calls every netlist 'schematic', but its ring cell has a layout and each "
        "bench that holds the ring simulates the extracted netlist, as the bench's cell file and the report's "
        "inputs show.")
    table = []
    for summary in summaries:
        row = summary.row
        if summary.pending:
            low = typical = high = ""
            condition = f"not measured, {summary.pending}"
        else:
            single = len(summary.values) == 1
            low = "" if single else number(summary.minimum, row.unit)
            high = "" if single else number(summary.maximum, row.unit)
            typical = "" if summary.typical is None else number(summary.typical, row.unit)
            condition = summary.condition
        table.append([f"{row.about} ({row.name})", condition, low, typical, high, row.unit, row.limit_text(),
                      summary.source, summary.run])
    lines += list_table(["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"], table,
                        [24, 12, 7, 7, 7, 6, 9, 16, 12])
    missed = [summary.row.name for summary in summaries
              if summary.worst is not None and summary.row.margin(summary.worst.value) < 0]
    open_rows = [summary.row.name for summary in summaries if summary.pending]
    closing = "Every measured row meets its limit." if not missed else \
        f"Rows {', '.join(missed)} miss their limits."
    if open_rows:
        closing += f" Rows {', '.join(open_rows)} are not measured in this run."
    lines += paragraph(closing)

    # per corner
    lines += title(f"{section}.1 Worst figure at each corner", "-")
    lines += paragraph(
        "The table below gives each row's worst figure at each corner, the one nearest its limit, with the "
        "supply and temperature or the mismatch sample where it fell. A figure without a condition is at the "
        "corner's own supply and temperature.")
    table, reasons = [], {}
    for summary in summaries:
        row = summary.row
        cells = []
        for corner in CORNERS:
            value = summary.corner_worst.get(corner)
            if summary.pending:
                cells.append("not measured")
            elif value is None:
                cells.append("not run")
                if any(value.sample is not None for value in summary.values):
                    reason = "signoff runs mismatch samples at tt"
                else:
                    reason = row.reason or "no reason is given"
                if row.name not in reasons.setdefault(reason, []):
                    reasons[reason].append(row.name)
            else:
                condition = condition_text(pll if row.configuration == "pll" else ring, value)
                suffix = f" at {condition}" if condition else ""
                if summary.ends and value.sample is None:
                    suffix = f", worst of {len(summary.ends[0]) + 1} points"
                cells.append(number(value.value, row.unit) + suffix)
        table.append([row.name, row.unit, row.limit_text()] + cells)
    lines += list_table(["Row", "Unit", "Limit", "tt", "ss", "ff"], table, [22, 8, 14, 19, 19, 18])
    for reason, names in reasons.items():
        lines += paragraph(f"{'Rows' if len(names) > 1 else 'Row'} {', '.join(names)} "
                           f"{'run' if len(names) > 1 else 'runs'} at tt alone, because {reason}.")

    # loop
    section += 1
    model = model_figures(pll)
    loop_runs = loop_run_figures(pll)
    ring_source = ring_view(pll, "model")
    lines += title(f"{section}. Loop dynamics", "=")
    lines += paragraph(
        "The loop is designed from the measured oscillator gain. The table below gives the values that the "
        f"model bench's fit measured at each corner on the {ring_source} and the other blocks' schematics, in "
        f"{label}. The first bandwidth and phase margin are those of the proportional path with its ripple "
        "pole and half a reference period of delay. The second pair adds the sense flop's integral path, "
        "linearised at its rms error, as the jitter estimate uses it.")
    rows = [
        ("Pump current, UP / DN", lambda f: f"{f['fit_icp_up_a'] * 1e6:.1f} / {f['fit_icp_dn_a'] * 1e6:.1f} uA"),
        ("Rp, res_high_po", lambda f: f"{f['fit_rp_ohm'] / 1e3:.2f} kohm"),
        ("Capacitance on vctrl (Cr with the ring's input and wiring)", lambda f: f"{f['fit_cr_f'] * 1e12:.2f} pF"),
        ("kv, fractional frequency per volt of vctrl - vref", lambda f: f"{f['fit_kv_per_v']:.3f} per volt"),
        ("TRACK step", lambda f: fraction(f["fit_step_lsb"]) + " LSB a cycle"),
        ("Bandwidth, proportional path", lambda f: f"{f['bandwidth_mhz']:.2f} MHz"),
        ("Phase margin, proportional path", lambda f: f"{f['bandwidth_phase_margin_deg']:.0f} degrees"),
        ("Bandwidth with the integral path", lambda f: f"{f['jitter_bandwidth_mhz']:.2f} MHz"),
        ("Phase margin with the integral path", lambda f: f"{f['jitter_phase_margin_deg']:.0f} degrees"),
    ]
    table = [[label_text] + [show(model[corner]) for corner in CORNERS] for label_text, show in rows]
    table.append(["Lock run on transistors, wrong feedback periods"]
                 + [number(loop_runs[corner]["count_errors"]) for corner in CORNERS])
    table.append(["Lock run on transistors, every correction of the right sign"]
                 + ["yes" if loop_runs[corner]["correction_sign_ok"] == 1 else "no" for corner in CORNERS])
    lines += list_table(["Quantity", "tt", "ss", "ff"], table, [46, 18, 18, 18])
    lines += paragraph(
        "The table below lists every parameter that the fit printed at each corner, as the model takes it.")
    names = sorted({name for corner in CORNERS for name in model[corner] if name.startswith("fit_")
                    and "minutes" not in name and "cpu" not in name})
    table = [[name] + [si(model[corner][name], fit_unit(name)) if name in model[corner] else "not printed"
                       for corner in CORNERS] for name in names]
    lines += list_table(["Parameter", "tt", "ss", "ff"], table, [34, 22, 22, 22])

    # power
    section += 1
    blocks, total, output = power_figures(pll)
    source, _ = source_and_run(pll, pll.rows["power"], ["tt"])
    lines += title(f"{section}. Power", "=")
    lines += paragraph(
        f"The table below gives each block's supply power in lock at {output:.3f} GHz (N = 24), tt, with clk_out "
        "into a clkbuf_16 input and 50 fF, against the plan's power budget. It comes from the power bench in "
        f"{label}, which gives every block its own supply. Its netlist is the {source}.")
    logic_power = next((summary for summary in summaries if summary.row.figure == "flow.power_mw"), None)
    table = []
    for block, budget in POWER_BUDGET.items():
        if block == "logic":
            if logic_power is None or logic_power.typical is None:
                table.append([block, f"{budget:.1f}", "not measured, no figure at tt"])
            else:
                table.append([block, f"{budget:.1f}", f"{logic_power.typical:.3f}, flow estimate"])
            continue
        table.append([block, f"{budget:.1f}", f"{blocks[block]:.3f}"])
    for block, what in UNBUDGETED.items():
        if block in blocks:
            table.append([f"{block} ({what})", "none", f"{blocks[block]:.3f}"])
    analog_budget = sum(budget for block, budget in POWER_BUDGET.items() if block != "logic")
    budgeted = {block: value for block, value in blocks.items() if block in POWER_BUDGET}
    table.append(["analog total", f"{analog_budget:.1f}", f"{total:.3f}"])
    lines += list_table(["Block", "Budget, mW", "Measured, mW"], table, [40, 30, 30])
    over = [block for block in budgeted if blocks[block] > POWER_BUDGET[block]]
    if not over:
        text = "Every analog block is within its budget."
    else:
        text = " ".join(f"The {block} draws {blocks[block]:.2f} mW against its budget of {POWER_BUDGET[block]:.1f}."
                        for block in over)
    lines += paragraph(text + f" The analog total is {total:.2f} mW against the specification's "
                       f"{number(pll.rows['power'].maximum)} mW.")

    # jitter
    section += 1
    lines += title(f"{section}. Jitter estimate", "=")
    lines += paragraph(
        "The random jitter at 1.0 GHz is an estimate. ngspice has no periodic noise analysis and its devices "
        "are silent in a transient, so every figure below comes from small-signal noise and simulated "
        "sensitivities. Each source is referred to the ring as a fractional frequency noise, shaped by the "
        "loop's transfer function from the parameters fitted at its corner, and integrated from 10 kHz to "
        "25 MHz. The pump, the bias chain, the DAC and the ring's mirrors come from .noise at the loop's "
        "operating point. The ring's stage devices come from their noise currents at bias points of the cycle, "
        "each through the ring's impulse sensitivity function from small charge kicks against an unkicked run. "
        "The sense flop is linearised at the rms detector error. The retiming and the PFD's input paths "
        "come from the edge noise of every node that an edge passes on its way to the PFD, sampled once a "
        "reference period; the counters' noise is retimed away. The reference's own phase noise is not "
        "included: the loop passes it within its bandwidth, 20 log N higher.")
    lines += paragraph(
        f"The table below gives each source in ps rms against the plan's jitter budget, from the model bench "
        f"in {label}, on the {ring_source}.")
    table = []
    for group, (group_label, budget) in JITTER_BUDGET.items():
        members = [name for name, (_, member_group) in JITTER_SOURCES.items() if member_group == group]
        if not members:
            table.append([group_label, number(budget), "not estimated", "not estimated", "not estimated"])
            continue
        for index, name in enumerate(members):
            budget_text = number(budget) if len(members) == 1 else \
                (f"{number(budget)} for these {len(members)}" if index == 0 else "(above)")
            table.append([JITTER_SOURCES[name][0], budget_text]
                         + [f"{model[corner][name]:.2f}" for corner in CORNERS])
    budget_total = math.sqrt(sum(budget ** 2 for _, budget in JITTER_BUDGET.values()))
    table.append(["Total, root sum of squares", f"{budget_total:.1f}"]
                 + [f"{model[corner]['jitter_ps']:.2f}" for corner in CORNERS])
    lines += list_table(["Source", "Budget", "tt", "ss", "ff"], table, [40, 15, 15, 15, 15])
    largest = {corner: max(JITTER_SOURCES, key=lambda name: model[corner][name]) for corner in CORNERS}
    if len(set(largest.values())) == 1:
        name = next(iter(largest.values()))
        lines += paragraph(f"The largest source at every corner is {JITTER_SOURCES[name][0].lower()}.")

    # supply
    section += 1
    supply = supply_figures(pll)
    lines += title(f"{section}. Supply", "=")
    lines += paragraph(
        "The clock shares its supply with the system on chip. The supply bench steps the supply of ring, bias, "
        "DAC and pump by 20 mV with a 10 ns edge, up from 1.71 V at ss, down from 1.89 V at ff and up at tt, "
        "with the codes held at the N = 20 lock point and vctrl on its own Rp and Cr. The ring's frequency "
        "change as a share of the supply's is the pushing. Its fast part follows the supply within the edge; "
        "the slow part, which comes through the bias's filtered mirrors, is the rest of the static change. The "
        "loop model, with that response fitted at the corner, then takes the same step in TRACK and back again "
        "once the error has settled. The last rows give the rms time error that a 10 mV supply sine at the "
        f"loop bandwidth adds in the same model. The table below is from the supply bench in {label}, on the "
        f"{ring_view(pll, 'supply')}.")
    rows = [
        ("Supply step at the blocks' rail", lambda f: f"{f['rail_step_mv']:+.1f} mV"),
        ("Pushing, static", lambda f: f"{f['pushing_signed']:+.2f} %/%"),
        ("Ring frequency change, fast part", lambda f: f"{f['fast_shift_pct']:+.3f}%"),
        ("Ring frequency change, slow part", lambda f: f"{f['slow_shift_pct']:+.3f}%"),
        ("Pump current change", lambda f: f"{f['icp_shift_pct']:+.2f}%"),
        ("Largest FB - REF through the pulse", lambda f: f"{f['step_error_signed_ps']:+.0f} ps"),
        ("Falls of the lock flag", lambda f: f"{f['lock_losses']:.0f}"),
        ("Settling into +-100 ps, first and second edge",
         lambda f: f"{f['settle_first_us']:.1f} / {f['settle_second_us']:.1f} us"),
        ("10 mV sine at the bandwidth, rms time error", lambda f: f"{f['sine_jitter_ps']:.1f} ps at "
                                                                  f"{f['sine_frequency_mhz']:.2f} MHz"),
        ("10 mV sine at the bandwidth, peak time error", lambda f: f"{f['sine_error_peak_ps']:.0f} ps"),
    ]
    table = [[label_text] + [show(supply[corner]) for corner in CORNERS] for label_text, show in rows]
    lines += list_table(["Quantity", "tt", "ss", "ff"], table, [46, 18, 18, 18])
    worst_step = max(supply[corner]["step_error_ps"] for corner in CORNERS)
    step_row = pll.rows.get("supply_step")
    if step_row is not None and step_row.maximum is not None and worst_step > step_row.maximum:
        lines += paragraph(
            f"The step error of up to {worst_step:.0f} ps misses the specification's {number(step_row.maximum)} ps: "
            "the ring's frequency follows its supply, and the proportional path holds that shift with a time "
            "error near the fractional shift over 2 pi times the bandwidth until the integral path has walked "
            "the code out. The ring's supply rejection is open (failures record, section 10).")

    # area
    section += 1
    drawn = drawn_ring(ring, root)
    cells = [cell["name"] for cell in read_toml(root / "signoff" / "pll.toml").get("cell", [])]
    devices = device_areas(pll.folder / "spec" / "loop" / "tt" / "cells.spice", cells)
    ring_gate, ring_passive = devices["ring"]
    ratio = (drawn["area"] - ring_passive) / ring_gate
    lines += title(f"{section}. Area", "=")
    lines += paragraph(
        "The ring and its band bank are the one drawn block. The table below gives its figures from the "
        f"sign-off of the ring configuration in {label}.")
    table = [["Area", f"{drawn['area']:.0f} um2"]]
    table.append(["Size", drawn["size"]])
    table += [["DRC", drawn["drc"]], ["LVS", drawn["lvs"]],
              ["Extracted wiring, capacitance only", f"{drawn['wiring']:.0f} fF"]]
    lines += list_table(["Item", "Value"], table, [35, 65])
    lines += paragraph(
        "The other blocks are not drawn, so their area is an estimate from device area. The table below "
        "gives each block's transistor area, every finger taken as its gate with 0.4 um more width and 0.6 um "
        "more length for contacted diffusion and poly ends, and its MIM and resistor area, from the cell "
        "file of the loop bench at tt. The estimate takes the transistor area at the drawn ring's ratio of "
        f"drawn area, less its MIM units, to transistor area ({ratio:.1f}), and adds the MIM and resistor "
        "area as it is. The ring has a routing channel and a guard ring for every region, so that ratio "
        "is likely high for blocks of long devices such as the DAC and the bias.")
    table = []
    for cell in cells:
        gate, passive = devices[cell]
        drawn_text = f"{drawn['area']:.0f}, drawn" if cell == "ring" else f"{gate * ratio + passive:.0f}, estimate"
        table.append([cell, f"{gate:.1f}", f"{passive:.0f}", drawn_text])
    estimate = drawn["area"] + sum(devices[cell][0] * ratio + devices[cell][1] for cell in cells if cell != "ring")
    table.append(["analog total", f"{sum(gate for gate, _ in devices.values()):.1f}",
                  f"{sum(passive for _, passive in devices.values()):.0f}", f"{estimate:.0f}, estimate"])
    lines += list_table(["Block", "Transistor area, um2", "MIM and resistor area, um2", "Area, um2"], table,
                        [25, 25, 25, 25])
    flow = flow_figures(pll)
    lines += paragraph(
        f"The logic is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (flow bench, {label}): "
        f"{flow['cells']:.0f} standard cells of {flow['area_um2']:.0f} um2, taps and fillers left out.")
    return "\n".join(lines).rstrip() + "\n"


def flow_figures(configuration):
    folders = sorted((configuration.folder / "spec" / "flow").glob("*/command.log"))
    if len(folders) != 1:
        raise DatasheetError(f"{configuration.folder}: {len(folders)} flow bench logs, not one")
    figures = read_figures(folders[0])
    require(figures, ["cells", "area_um2"], folders[0])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff", help="the run's build/signoff folder")
    parser.add_argument("--root", help="checkout that made the run; the run folder's grandparent by default")
    parser.add_argument("--run-name", help="the run's name as the datasheet gives it; from git by default")
    parser.add_argument("--out", default=str(ROOT / "doc" / "electrical.rst"))
    arguments = parser.parse_args()

    run = Path(arguments.run).resolve()
    root = Path(arguments.root).resolve() if arguments.root else run.parent.parent
    try:
        folder = run.relative_to(root)
    except ValueError:
        folder = run
    command = f"python3 tools/datasheet.py {folder}"
    try:
        configurations = {name: read_configuration(run, root, name) for name in CONFIGURATIONS}
        label = run_name(run, root, arguments.run_name)
        text = render(run, root, configurations, label, command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out} from {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
