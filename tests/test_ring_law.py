# =============================================================================
# test_ring_law.py     ring laws for the logic bench's temperature cases
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ring_law  # noqa: E402
import sources  # noqa: E402
from ring_law import LawError  # noqa: E402

LAW = {"band_c": 0.08, "span": 0.3, "slope": -0.005, "delay_s": 60e-12, "f0": [0.62e9 * 1.24 ** r for r in range(4)]}


def table_of(law, ranges=range(4)):
    """Points as the ring bench writes them: both ends of every range and every band at range 2."""
    points = {}
    for ring_range in ranges:
        for band, code in ((8, 128), (15, 0), (0, 255)):
            points[(ring_range, band, code, 0.0)] = ring_law.frequency(law, ring_range, band, code)
    for band in range(16):
        for code in (0, 255):
            points[(2, band, code, 0.0)] = ring_law.frequency(law, 2, band, code)
    points[(2, 0, 255, 0.5)] = 2.0e9
    return points


def write_run(folder, name, table):
    path = folder / "spec" / "ring" / name / "tuning.csv"
    path.parent.mkdir(parents=True)
    lines = ["range,band,code,vctrl_offset_v,f_ghz"]
    lines += [f"{r},{b},{c},{o:g},{f / 1e9:.6f}" for (r, b, c, o), f in sorted(table.items())]
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_a_known_law():
    law, error = ring_law.fit_condition(table_of(LAW), "known")
    assert error < 1e-4
    assert law["f0"] == pytest.approx(LAW["f0"], rel=1e-3)
    assert law["band_c"] == pytest.approx(LAW["band_c"], rel=0.02)
    # a factor of 2 in f0 or a swapped band direction would show here
    assert ring_law.frequency(law, 3, 15, 0) == pytest.approx(ring_law.frequency(LAW, 3, 15, 0), rel=1e-3)
    assert ring_law.frequency(law, 0, 0, 255) > ring_law.frequency(law, 0, 15, 255)


def test_fit_needs_band_8_at_every_range():
    table = table_of(LAW, ranges=(0, 2, 3))
    with pytest.raises(LawError):
        ring_law.fit_condition(table, "range 1 missing")


def test_collect_needs_both_ends(tmp_path):
    write_run(tmp_path, "ff_temp_-40.0_vdd_1.71", table_of(LAW))
    with pytest.raises(LawError):
        ring_law.collect(tmp_path)
    write_run(tmp_path, "ff_temp_125.0_vdd_1.71", table_of({**LAW, "f0": [1.15 * f for f in LAW["f0"]]}))
    pairs = ring_law.collect(tmp_path)
    assert list(pairs) == [("ff", 1.71)]
    cold, hot = pairs[("ff", 1.71)][-40.0][0], pairs[("ff", 1.71)][125.0][0]
    assert hot["f0"][1] / cold["f0"][1] == pytest.approx(1.15, rel=1e-3)
    text = ring_law.render(pairs, "abc1234", "python3 tools/ring_law.py runs")
    assert 'return "ff_1v71";' in text
    assert "localparam int LAW_CONDITIONS = 1;" in text
    # cold range 1 at index 1, hot range 1 at index 5
    assert f"  1: return {cold['f0'][1] / 1e9:.6f}e9;" in text
    assert f"  5: return {hot['f0'][1] / 1e9:.6f}e9;" in text


def test_garbled_tuning_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("range,band,code,vctrl_offset_v,f_ghz\n1,8,128,0,fast\n")
    with pytest.raises(LawError):
        ring_law.read_tuning(path)
    path.write_text("range,band,f_ghz\n1,8,0.9\n")
    with pytest.raises(LawError):
        ring_law.read_tuning(path)
    with pytest.raises(LawError):
        ring_law.read_tuning(tmp_path / "absent.csv")


def test_runs_of_other_circuits_are_refused(tmp_path):
    record = tmp_path / "sources.txt"
    sources.write(ROOT, record)
    assert ring_law.checked(tmp_path, ROOT)
    text = record.read_text()
    digest = sources.digests(ROOT)["spice/ring.spice"]
    record.write_text(text.replace(f"file {digest} spice/ring.spice", f"file {'0' * 64} spice/ring.spice"))
    with pytest.raises(LawError):
        ring_law.checked(tmp_path, ROOT)
    record.unlink()
    with pytest.raises(sources.SourcesError):
        ring_law.checked(tmp_path, ROOT)
