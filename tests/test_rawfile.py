# =============================================================================
# test_rawfile.py      ngspice raw file reader against a simulated RC
# =============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.measure import MeasureError
from pll.rawfile import read_raw

TAU = 1e-6

DECK = """\
rc step for the raw file reader
vstep in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u 0 10n
write rc_binary.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
ac dec 5 1k 1meg
write rc_ac.raw v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rawfile")
    (folder / "rc.spice").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "rc.spice"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def cut(source, destination, keep):
    data = source.read_bytes()
    destination.write_bytes(data[:keep(len(data))])
    return destination


# -----------------------------------------------------------------------------
# Known values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_voltage_at_tau(folder, name):
    data = read_raw(folder / name)
    assert set(data) == {"time", "v(out)", "v(in)"}
    assert data["time"][-1] == pytest.approx(5e-6)
    assert np.interp(TAU, data["time"], data["v(out)"]) == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert np.interp(TAU, data["time"], data["v(in)"]) == pytest.approx(1.0, abs=1e-9)


def test_binary_and_ascii_agree(folder):
    binary = read_raw(folder / "rc_binary.raw")
    text = read_raw(folder / "rc_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-18)


def test_bare_node_name_finds_voltage(folder):
    data = read_raw(folder / "rc_binary.raw", ["OUT"])
    assert set(data) == {"time", "out"}
    assert data["out"][-1] == pytest.approx(1 - math.exp(-5), rel=0.01)


# -----------------------------------------------------------------------------
# Missing and garbled files
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(folder):
    with pytest.raises(MeasureError, match="no vector"):
        read_raw(folder / "rc_binary.raw", ["v(mid)"])


@pytest.mark.parametrize("name, keep", [
    ("rc_binary.raw", lambda size: size // 2),
    ("rc_binary.raw", lambda size: size - 1),
    ("rc_binary.raw", lambda size: 150),
    ("rc_ascii.raw", lambda size: size // 2),
    ("rc_ascii.raw", lambda size: size - 8),
])
def test_truncated_file_fails(folder, tmp_path, name, keep):
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(cut(folder / name, tmp_path / name, keep))


def test_complex_data_fails(folder):
    with pytest.raises(MeasureError, match="complex"):
        read_raw(folder / "rc_ac.raw")


def test_header_not_understood_fails(folder, tmp_path):
    data = (folder / "rc_binary.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"Points seen:", 1))
    with pytest.raises(MeasureError, match="not understood"):
        read_raw(garbled)


def test_data_after_plot_fails(folder, tmp_path):
    doubled = tmp_path / "doubled.raw"
    doubled.write_bytes((folder / "rc_binary.raw").read_bytes() * 2)
    with pytest.raises(MeasureError, match="second plot"):
        read_raw(doubled)
