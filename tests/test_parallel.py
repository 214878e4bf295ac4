# =============================================================================
# test_parallel.py     folding of parallel fingers in an extracted netlist
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import parallel
from parallel import NetlistError

HEAD = ".subckt cell a b g vdd vss\n"
TAIL = ".ends cell\n"


def folded(body):
    return parallel.fold((HEAD + body + TAIL).splitlines(keepends=True))


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def test_fingers_of_one_device_fold_with_mean_junctions():
    lines = devices(folded(
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.28 ps=2.56 w=1 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15\n"))
    assert len(lines) == 1
    assert "m=2" in lines[0] and "w=1 " in lines[0] and "l=0.15" in lines[0]
    assert "as=0.21" in lines[0] and "ps=1.92" in lines[0]


def test_swapped_diffusions_are_the_same_pair():
    lines = devices(folded(
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15\n"
        "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=1 l=0.15\n"))
    assert len(lines) == 1 and "m=2" in lines[0]
    # the diffusion named a keeps its 0.1 um2 in both orders
    assert lines[0].startswith("XM0 a g b vss") and "ad=0.1 " in lines[0] and "as=0.3 " in lines[0]


def test_other_size_gate_or_bulk_stays_apart():
    lines = devices(folded(
        "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
        "X2 a b b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
        "X4 a g b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"))
    assert len(lines) == 5
    assert all(line.endswith("m=1") for line in lines)


def test_capacitors_sum_per_pair_and_mim_is_kept():
    lines = folded(
        "C0 a b 1e-15\n"
        "C1 b a 2.5e-15\n"
        "C2 a vss 4e-16\n"
        "X9 a b sky130_fd_pr__cap_mim_m3_1 l=2.2 w=2.2\n")
    caps = [line for line in lines if line.startswith("CP")]
    assert caps == ["CP0 a b 3.5e-15", "CP1 a vss 4e-16"]
    assert "X9 a b sky130_fd_pr__cap_mim_m3_1 l=2.2 w=2.2" in lines
    assert lines[0] == HEAD.strip() and lines[-1] == TAIL.strip()


@pytest.mark.parametrize("body", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=one l=0.15\n",
    "R0 a b 100\n",
    "C0 a b\n",
])
def test_garbled_lines_fail(body):
    with pytest.raises(NetlistError):
        folded(body)


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        parallel.fold((HEAD + "C0 a b 1e-15\n").splitlines(keepends=True))
