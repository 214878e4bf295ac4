# =============================================================================
# test_ring_headroom.py  ring deck moved onto its own rail
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402
import ring_headroom  # noqa: E402


def bench_deck(vdd):
    segments = [{"start": 0.0, "range": 3, "band": 0, "code": 255, "offset": 0.0, "guess": 1.3e9, "settle": 6}]
    return ring_bench.deck("header.spice", "cells.spice", vdd, [(segments, 20e-9, 1e-11)], "test")


def test_only_the_ring_pin_moves():
    text = ring_headroom.on_rail(bench_deck(1.71), 1.71, 1.5)
    assert "vring  vdd_ring 0 1.5" in text
    assert "vsup   vdd      0 {vdd}" in text
    assert "v(p0)=1.2 rise=1" in text
    assert "v(p0)=0.75 cross=1" in text
    assert "v(p0)=1.368" not in text and "v(p0)=0.855" not in text


def test_rail_above_supply_is_kept_as_given():
    text = ring_headroom.on_rail(bench_deck(1.71), 1.71, 1.8)
    assert "vring  vdd_ring 0 1.8" in text
    assert "v(p0)=0.9 cross=1" in text


def test_deck_without_ring_supply_fails():
    text = bench_deck(1.71).replace("vring  vdd_ring 0 {vdd}", "vring  vdd_ring 0 1.71")
    with pytest.raises(ring_bench.BenchError):
        ring_headroom.on_rail(text, 1.71, 1.5)


EXTRACTED = """XM0 bot0 n2 n0 vss sky130_fd_pr__nfet_01v8 ad=0.735 pd=5.67
XM1 bot1 n0 n1 vss sky130_fd_pr__nfet_01v8 ad=0.735 pd=5.67
XM2 bot2 n1 n2 vss sky130_fd_pr__nfet_01v8 ad=0.735 pd=5.67
XM80 n0 n2 top0 vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.18 m=8
XM81 n1 n0 top1 vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.18 m=8
XM82 n2 n1 top2 vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.18 m=8
XM87 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=2
XM97 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=40
XM98 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=40
XM99 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=40
"""


def test_variant_a_ties_the_inverters_to_the_rail():
    text = ring_headroom.variant(EXTRACTED, "A")
    assert "XM80 n0 n2 vdd vdd sky130_fd_pr__pfet_01v8" in text
    assert "\nXM97 top0" not in text and "* taken out: XM97 top0 pbias vdd vdd" in text
    assert text.count("* taken out: ") == 3
    assert "XM87 pbias pbias vdd vdd" in text
    assert "XM0 bot0 n2 n0 vss sky130_fd_pr__nfet_01v8 " in text


def test_variant_b_makes_only_the_inverter_nmos_lvt():
    text = ring_headroom.variant(EXTRACTED, "B")
    assert text.count("sky130_fd_pr__nfet_01v8_lvt") == 3
    assert "XM87 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8" in text


def test_variant_that_finds_no_devices_fails():
    with pytest.raises(ring_bench.BenchError):
        ring_headroom.variant(EXTRACTED.replace("top1", "tip1"), "A")
    with pytest.raises(ring_bench.BenchError):
        ring_headroom.variant(EXTRACTED, "C")
