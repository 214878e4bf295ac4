# =============================================================================
# ngspice.py           batch ngspice runs for the command benches
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines that make a log worthless, as in a batch run that went wrong.
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                     r"interrupted due to error|Unable to open input file|^Too (few|many) parameters", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


# kit files under $PDK_ROOT
KIT_NAME   = "sky130A"
KIT_CELLS  = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MODELS = "libs.tech/combined/sky130.lib.spice"


class SimulationError(RuntimeError):
    """An ngspice run that failed, timed out or left a figure unmeasured."""


def kit_file(relative):
    """A file of the SKY130 kit, found through $PDK_ROOT and never a default path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError(f"PDK_ROOT is not set; it names the folder that holds {KIT_NAME}")
    return Path(root) / KIT_NAME / relative


def environment():
    """The run folder, header and netlist that signoff gives a command bench, and the supply."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("missing environment: " + " ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"])


def run(folder, name, text, minutes=30):
    """Write NAME.sp, run it in batch, keep NAME.log, and return the log's `name = value` figures."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} had not finished after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise SimulationError(f"ngspice failed on {deck}: {found.group(0).strip() if found else f'exit {done.returncode}'}")
    return {key.lower(): float(value) for key, value in VALUE.findall(done.stdout)}
