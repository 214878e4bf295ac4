#!/usr/bin/env python3
# =============================================================================
# jitter_run.py        jitter estimate at one corner, as a command bench
# =============================================================================
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import jitter, ngspice  # noqa: E402


def parameters(option, folder, header, netlist, vdd):
    if option:
        path = Path(option.replace("{corner}", os.environ.get("SIGNOFF_CORNER", "")))
        if not path.is_absolute():
            path = ROOT / path
        try:
            return json.loads(path.read_text()), str(path.relative_to(ROOT))
        except (OSError, ValueError) as error:
            raise jitter.JitterError(f"{path}: cannot read parameters ({error})") from None
    from pll import fit
    return fit.fit(folder / "fit", header, netlist, vdd, 20), "pll.fit at this corner"


def main():
    parser = argparse.ArgumentParser(description="jitter estimate at one corner")
    parser.add_argument("--params", help="JSON parameters in place of pll.fit; {corner} is replaced by the corner's name")
    parser.add_argument("--plot", help="phase noise PNG to write")
    arguments = parser.parse_args()

    try:
        folder, header, netlist, vdd = ngspice.environment()
        params, origin = parameters(arguments.params, folder, header, netlist, vdd)
        figures = jitter.estimate(folder / "jitter", header, netlist, vdd, params, plot=arguments.plot)
    except (jitter.JitterError, ngspice.SimulationError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1

    details = figures["details"]
    print(f"* jitter estimate at 1.0 GHz, 10 kHz to 25 MHz (estimate), parameters from {origin}")
    print(f"* lock state range {details['state']['range']} band {details['state']['band']} "
          f"code {details['state']['code']}, ring at {details['f_ring_hz'] / 1e9:.4f} GHz")
    print(f"jitter_ps = {figures['total_ps']:.3f}")
    for source, value in figures["sources"].items():
        print(f"jitter_{source}_ps = {value:.3f}")
    print(f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.1f}")
    print(f"cpu_s = {details['cpu_total_s']:.1f}")
    for key, value in details.items():
        if key not in ("state",):
            print(f"* {key}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
