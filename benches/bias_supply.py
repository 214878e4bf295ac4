#!/usr/bin/env python3
# =============================================================================
# bias_supply.py       bias output currents against the bias's own supply
# =============================================================================
"""Supply pushing of the bias's output currents, with their loads on a fixed supply.

The ring's input diode with its legs' gates, the DAC and the idle pump run
from a source held at the condition's supply, so only the bias sees the step.
iring, idac and icp are read through zero-volt sources between each pin and
its load, the vref buffer's tail current as its device's drain current.

The static pushing is the fractional change of each current between DC points
at the supply and 20 mV from it (up, or down where up would leave 1.89 V),
over the supply's fractional change, in %/%. shared_pushing repeats it with the
loads on the bias's supply, as in the top. The fast run steps the bias's
supply alone by the same 20 mV with a 10 ns edge, from the operating point
with the gate filter in: fast_pushing is the largest shift in the 400 ns from
the edge's start, end_pushing that of the window's last 20 ns. Vds - Vdsat is
printed for every bias device that must stay saturated.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import ngspice, rawfile  # noqa: E402
from pll.measure import MeasureError  # noqa: E402

# conditions of each corner: (supply, temperature)
CONDITIONS = {"tt": [(1.80, 27)],
              "ss": [(1.71, -40), (1.71, 125)],
              "ff": [(1.89, -40), (1.89, 125)]}
# resistor and capacitor parameters and their model file, as the sign-off corners load them
RESCAP = {"tt": ("res_nom", "cap_nom", "res_typical__cap_typical"),
          "ss": ("res_high", "cap_high", "res_high__cap_high"),
          "ff": ("res_low", "cap_low", "res_low__cap_low")}
# the range that the N = 20 lock point takes at each corner (design review, section 6.1)
RANGES = {"tt": 2, "ss": 3, "ff": 1}
LOCK_CODE = 128

STEP_V      = 0.02
SUPPLY_HIGH = 1.89
EDGE        = 10e-9
STEP_AT     = 50e-9
BEFORE      = 20e-9        # read before the edge for the base
SPAN        = 400e-9       # read from the edge's start
END_SPAN    = 20e-9
TIME_STEP   = 0.2e-9
SOURCE_OHM  = 0.5
DATA_OHM    = 1e3
SUM_V       = 0.8          # the ring's sum node, where the DAC and ring legs deliver
# The default reltol of 1e-3 left the tail's current off by 3e-4 of itself between
# the two static points, more than the figure, so both runs converge to 1e-6.
TOLERANCES  = "reltol=1e-6 vntol=1e-9 abstol=1e-15"

OUTPUTS = ("iring", "idac", "icp", "tail")
# ngspice writes the device's current, taken into a vector named tail, as i(tail)
STEP_COLUMNS = ("i(vmring)", "i(vmdac)", "i(vmcp)", "i(tail)")
# switches, start-up devices and the vref divider's switches run in triode or off by design,
# and xgs and xgso are the lower halves of self-cascodes, which sits at its saturation edge
NOT_SATURATED = re.compile(r"^x(pd[pn]|off\w|bld\d|blc\d|inj|inc|sns|snk|snc|snq|byp|dsw|dsn|gs|gso)$")


class BenchError(RuntimeError):
    """A run or a record that cannot give a pushing figure."""


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def step_for(vdd):
    """+20 mV, or -20 mV where the step would leave the supply's upper end."""
    return STEP_V if vdd + STEP_V <= SUPPLY_HIGH + 1e-9 else -STEP_V


def pushing(base, moved, vdd, step):
    """Fractional current change over fractional supply change, in %/%."""
    values = np.array([base, moved, vdd, step], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"pushing of non-finite values: {values}")
    if base <= 0 or moved <= 0:
        raise BenchError(f"a current that is not positive: {base!r}, {moved!r}")
    if vdd <= 0 or step == 0:
        raise BenchError(f"supply {vdd!r} V and step {step!r} V give no pushing")
    return (moved / base - 1) / (step / vdd)


def worst(values):
    """The signed value of largest magnitude."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"no worst of {values}")
    return max(values, key=abs)


def static_points(sweep, column, vdd, step):
    """The column's values at the supply and at the supply stepped, from a two-point DC sweep."""
    sweep = np.asarray(sweep, dtype=float)
    column = np.asarray(column, dtype=float)
    if sweep.shape != column.shape or sweep.ndim != 1:
        raise BenchError(f"sweep {sweep.shape} and column {column.shape} differ")
    picks = []
    for target in (vdd, vdd + step):
        found = np.flatnonzero(np.abs(sweep - target) < 1e-6)
        if found.size != 1:
            raise BenchError(f"the sweep {sweep} holds {target:.4g} V {found.size} times")
        picks.append(column[found[0]])
    if not np.all(np.isfinite(picks)):
        raise BenchError(f"values {picks} are not finite")
    return picks


def step_response(time, current, vdd, step):
    """(fast, end) pushing of one current through the supply step, in %/%."""
    try:
        time = np.asarray(time, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise BenchError("time or current is not numeric") from None
    if time.ndim != 1 or time.shape != current.shape or time.size < 10:
        raise BenchError(f"time {time.shape} and current {current.shape} do not form a record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise BenchError("the record holds non-finite values or time that does not increase")
    if time[0] > STEP_AT - BEFORE or time[-1] < STEP_AT + SPAN:
        raise BenchError(f"the record spans {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                         f"not {(STEP_AT - BEFORE) * 1e9:.0f} to {(STEP_AT + SPAN) * 1e9:.0f}")
    before = (time >= STEP_AT - BEFORE) & (time <= STEP_AT)
    after = (time >= STEP_AT) & (time <= STEP_AT + SPAN)
    tail = (time >= STEP_AT + SPAN - END_SPAN) & (time <= STEP_AT + SPAN)
    if np.count_nonzero(before) < 3 or np.count_nonzero(tail) < 3:
        raise BenchError("too few points before the step or at the window's end")
    base = np.mean(current[before])
    if base <= 0:
        raise BenchError(f"base current {base!r} is not positive")
    shift = current[after] / base - 1
    scale = step / vdd
    return worst(shift) / scale, (np.mean(current[tail]) / base - 1) / scale


def margins(names, vds, vdsat):
    """Vds - Vdsat of each device, by magnitude, so that PMOS and NMOS read alike."""
    if not names or len(names) != len(vds) or len(names) != len(vdsat):
        raise BenchError(f"{len(names)} devices, {len(vds)} Vds and {len(vdsat)} Vdsat")
    found = {}
    for name, drain, saturation in zip(names, vds, vdsat):
        if not (math.isfinite(drain) and math.isfinite(saturation)):
            raise BenchError(f"{name}: Vds {drain!r}, Vdsat {saturation!r}")
        found[name] = abs(drain) - abs(saturation)
    return found


def mosfets(text):
    """(instance, model) of every MOSFET of the bias subcircuit that must stay saturated."""
    inside = False
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "bias"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("x") and len(words) > 5 and "fet_01v8" in words[5]:
            if not NOT_SATURATED.match(words[0].lower()):
                found.append((words[0].lower(), words[5]))
    if not found:
        raise BenchError("no subcircuit bias with MOSFETs in the netlist")
    return found


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def header(corner, temp):
    """The kit's models at a corner, as the sign-off runs load them."""
    resistor, capacitor, rescap = RESCAP[corner]
    kit = ngspice.kit_file("libs.tech/combined")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             *(f".include {kit}/continuous/parameters_{part}.spice" for part in (f"fet_{corner}", resistor, capacitor)),
             *(f".include {kit}/continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f".include {kit}/corners/{corner}.spice", f".include {kit}/corners/{corner}/specialized_cells.spice",
             f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice",
             f".temp {temp:g}"]
    return lines


def circuit(bias, vdd, supply, ring_range, shared):
    """Bias from `supply` through its source impedance, loads from vload (or from the bias's rail)."""
    load = "vdd" if shared else "vload"
    lines = [f'.include "{bias}"', f'.include "{ROOT / "spice/dac.spice"}"', f'.include "{ROOT / "spice/cp.spice"}"',
             "", f"vbias   supply 0 {supply}", f"rbias   supply vdd {SOURCE_OHM:g}",
             f"rpd     vdd pd_n {DATA_OHM:g}", f"rfast   fast 0 {DATA_OHM:g}",
             "xdut    vdd 0 pd_n fast vref icp iring idac bias",
             "cw_vref  vref  0 30f", "cw_icp   icp   0 20f", "cw_iring iring 0 20f", "cw_idac  idac  0 20f",
             "vmring  iringl iring 0", "vmdac   idacl idac 0", "vmcp    icpl icp 0", ""]
    if not shared:
        lines.append(f"vload   vload 0 {vdd:g}")
    lines += [f"vsum    sum 0 {SUM_V:g}",
              f"xlring  iringl iringl {load} {load} sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=160 mult=160",
              f"xllegs  sum iringl {load} {load} sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=259 mult=259",
              f"xdac    {load} 0 code0 code1 code2 code3 code4 code5 code6 code7 range0 range1 idacl sum dac",
              f"xcp     {load} 0 up upb dn dnb park range0 range1 icpl vref vctrl cp"]
    for name, value, count in (("range", ring_range, 2), ("code", LOCK_CODE, 8)):
        for bit in range(count):
            lines.append(f"r{name}{bit} {load if (value >> bit) & 1 else '0'} {name}{bit} {DATA_OHM:g}")
    for name, rail in (("up", "0"), ("upb", load), ("dn", "0"), ("dnb", load), ("park", "0")):
        lines.append(f"r{name} {rail} {name} {DATA_OHM:g}")
    return lines


def device(name, model, quantity):
    return f"@m.xdut.{name}.m{model}[{quantity}]"


def static_deck(corner, temp, bias, vdd, step, devices, shared):
    tail = device("xtail", "sky130_fd_pr__nfet_01v8", "id")
    columns = ["i(vmring)", "i(vmdac)", "i(vmcp)", tail]
    columns += [device(name, model, quantity) for name, model in devices for quantity in ("vds", "vdsat")]
    ends = sorted((vdd, vdd + step))
    lines = ["* bias supply pushing, static", *header(corner, temp), *circuit(bias, vdd, f"dc {vdd:g}", RANGES[corner], shared),
             f".option klu {TOLERANCES}", ".control", "set num_threads=1", "save all " + " ".join(columns[3:]),
             f"dc vbias {ends[0]:.6g} {ends[1]:.6g} {abs(step):.6g}",
             "wrdata static.txt " + " ".join(columns), ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def transient_deck(corner, temp, bias, vdd, step):
    supply = (f"pwl(0 {vdd:g} {STEP_AT:g} {vdd:g} {STEP_AT + EDGE:g} {vdd + step:g} "
              f"{STEP_AT + SPAN + BEFORE:g} {vdd + step:g})")
    tail = device("xtail", "sky130_fd_pr__nfet_01v8", "id")
    lines = ["* bias supply pushing, step", *header(corner, temp), *circuit(bias, vdd, supply, RANGES[corner], False),
             f".option method=trap klu {TOLERANCES}", ".control", "set num_threads=1", f"save i(vmring) i(vmdac) i(vmcp) {tail} v(supply)",
             f"tran {TIME_STEP:g} {STEP_AT + SPAN + BEFORE:g} 0 {TIME_STEP:g}",
             f"let tail = {tail}",
             "write step.raw i(vmring) i(vmdac) i(vmcp) tail v(supply)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def read_static(path, columns, vdd, step):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array(lines, dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2:
        raise BenchError(f"{path}: not a table of two or more points")
    if data.shape[1] != 2 * len(columns):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    sweep = data[:, 0]
    return {name: static_points(sweep, data[:, 2 * index + 1], vdd, step) for index, name in enumerate(columns)}


def run_static(folder, corner, temp, bias, vdd, step, devices, shared):
    folder.mkdir(parents=True, exist_ok=True)
    text, columns = static_deck(corner, temp, bias, vdd, step, devices, shared)
    ngspice.run(folder, "static", text, minutes=5)
    values = read_static(folder / "static.txt", columns, vdd, step)
    # the zero-volt sources read the loads' currents as flowing into the bias, so positive
    currents = dict(zip(OUTPUTS, (values[column] for column in columns[:4])))
    found = {name: pushing(base, moved, vdd, step) for name, (base, moved) in currents.items()}
    base = {name: pair[0] for name, pair in currents.items()}
    names = [name for name, _ in devices]
    drains = [values[device(name, model, "vds")][0] for name, model in devices]
    saturations = [values[device(name, model, "vdsat")][0] for name, model in devices]
    return found, base, margins(names, drains, saturations)


def run_step(folder, corner, temp, bias, vdd, step):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(folder, "step", transient_deck(corner, temp, bias, vdd, step), minutes=10)
    try:
        record = rawfile.read_raw(folder / "step.raw", STEP_COLUMNS)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return {name: step_response(record["time"], record[column], vdd, step)
            for name, column in zip(OUTPUTS, STEP_COLUMNS)}


def label(vdd, temp):
    return f"{vdd:.2f}v_{'m' if temp < 0 else ''}{abs(temp):g}c".replace(".", "p")


def main():
    parser = argparse.ArgumentParser(description="bias output currents against the bias's own supply")
    parser.add_argument("--corner", choices=sorted(CONDITIONS), required=True)
    parser.add_argument("--bias", default=str(ROOT / "spice/bias.spice"), help="the bias netlist to measure")
    parser.add_argument("--out", help="run folder (default build/bias_supply_CORNER)")
    options = parser.parse_args()
    folder = Path(options.out or ROOT / f"build/bias_supply_{options.corner}").resolve()
    bias = Path(options.bias).resolve()

    try:
        devices = mosfets(bias.read_text())
        figures = {}
        for vdd, temp in CONDITIONS[options.corner]:
            step = step_for(vdd)
            tag = label(vdd, temp)
            print(f"# {tag}: step {step * 1e3:+.0f} mV, range {RANGES[options.corner]}")
            fixed, base, headroom = run_static(folder / f"{tag}_fixed", options.corner, temp, bias, vdd, step, devices, False)
            shared, _, _ = run_static(folder / f"{tag}_shared", options.corner, temp, bias, vdd, step, devices, True)
            fast = run_step(folder / f"{tag}_step", options.corner, temp, bias, vdd, step)
            for name in OUTPUTS:
                print(f"{name}_ua_{tag} = {base[name] * 1e6:.6g}")
                for kind, value in (("pushing", fixed[name]), ("shared_pushing", shared[name]),
                                    ("fast_pushing", fast[name][0]), ("end_pushing", fast[name][1])):
                    print(f"{name}_{kind}_{tag} = {value:.4g}  # %/%")
                    figures.setdefault(f"{name}_{kind}", []).append(value)
            for name, margin in headroom.items():
                print(f"# {tag} {name:6s} Vds - Vdsat {margin * 1e3:7.1f} mV")
            least = min(headroom, key=headroom.get)
            print(f"headroom_mv_{tag} = {headroom[least] * 1e3:.4g}  # {least}")
            figures.setdefault("headroom_mv", []).append(headroom[least] * 1e3)
    except (BenchError, ngspice.SimulationError, OSError) as error:
        sys.exit(f"bias_supply.py: {error}")

    for name, values in figures.items():
        value = min(values) if name == "headroom_mv" else worst(values)
        print(f"{name} = {value:.4g}")
    print(f"bias_pushing = {worst(worst(figures[f'{name}_pushing']) for name in OUTPUTS):.4g}  # %/%, fixed loads")


if __name__ == "__main__":
    main()
