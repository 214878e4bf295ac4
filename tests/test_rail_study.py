# =============================================================================
# test_rail_study.py   ring variant with its feed apart
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import rail_study  # noqa: E402
import ring as ring_bench  # noqa: E402

FOLDED = """.subckt ring vdd vss vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2
XM0 bot0 n2 n0 vss sky130_fd_pr__nfet_01v8 ad=0.735 pd=5.67 w=3.5 l=0.18 m=4
XM1 bot1 n0 n1 vss sky130_fd_pr__nfet_01v8 ad=0.735 pd=5.67 w=3.5 l=0.18 m=4
XM2 bot2 n1 n2 vss sky130_fd_pr__nfet_01v8 ad=0.735 pd=5.67 w=3.5 l=0.18 m=4
XM80 n0 n2 top0 vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.18 m=8
XM87 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=1.4 ps=10.56 w=5 l=0.3 m=2
XM97 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=40
XM98 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=40
XM99 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 w=5 l=0.3 m=40
C1 pbias vdd 1e-15
C2 top0 top0 1e-15
.ends ring
"""


@pytest.fixture
def folded(tmp_path, monkeypatch):
    path = tmp_path / "ring_folded.spice"
    path.write_text(FOLDED)
    monkeypatch.setattr(rail_study, "FOLDED", path)
    return path


def test_variant_b_brings_the_feed_out(folded, tmp_path):
    text = Path(rail_study.variant(tmp_path, 798)).read_text()
    ring = text.split(".ends ring")[0]
    assert ".subckt ring vdd vss vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2 vsup feed" in ring
    assert "XM97" not in ring and "XM98" not in ring and "XM99" not in ring
    assert "XFEED feed pbias vsup vsup" in ring and "m=798" in ring
    assert "XM87 pbias pbias vsup vsup" in ring
    assert "XM80 n0 n2 vdd vdd" in ring
    assert ring.count("sky130_fd_pr__nfet_01v8_lvt") == 3
    assert "C1 pbias vsup" in ring and "C2 " not in ring
    assert ".subckt bias" in text and ".subckt dac" in text


def test_variant_without_starving_devices_fails(folded, tmp_path):
    folded.write_text(FOLDED.replace("XM98 top1", "XM96 top1"))
    with pytest.raises(rail_study.StudyError):
        rail_study.variant(tmp_path, 798)


def test_railed_deck_holds_ring_and_feed_apart():
    segments = [{"start": 0.0, "range": 3, "band": 0, "code": 255, "offset": 0.0, "guess": 1.3e9, "settle": 6}]
    text = rail_study.railed_deck("h.spice", "c.spice", 1.71, 1.5, [(segments, 20e-9, 1e-11)], "test")
    assert "vring  vdd_ring 0 1.5" in text and "vfeed  feed 0 1.5" in text
    assert " p0 p1 p2 vdd feed ring" in text
    assert "r0if0 avg i(vfeed)" in text and "r0ir0 avg i(vring)" in text
    assert "v(p0)=1.2 rise=1" in text


def test_railed_deck_refuses_a_changed_bench_deck(monkeypatch):
    plain = ring_bench.deck
    monkeypatch.setattr(ring_bench, "deck", lambda *args: plain(*args).replace(" p0 p1 p2 ring\n", " p0 p1 p2 x ring\n"))
    segments = [{"start": 0.0, "range": 3, "band": 0, "code": 255, "offset": 0.0, "guess": 1.3e9, "settle": 6}]
    with pytest.raises(rail_study.StudyError):
        rail_study.railed_deck("h.spice", "c.spice", 1.71, 1.5, [(segments, 20e-9, 1e-11)], "test")
