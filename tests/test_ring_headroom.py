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
