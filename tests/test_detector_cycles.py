# =============================================================================
# test_detector_cycles.py   thresholds, stuck cycles and kit-cell swap of the cycles bench
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector_cycles as bench  # noqa: E402

VDD = 1.8


def decisions_for(offsets, up_at, down_at):
    """A sign that turns to 1 at `up_at` going up and back to 0 below `down_at` going down."""
    peak = int(np.argmax(offsets))
    return [int(offset > up_at) if index <= peak else int(offset > down_at) for index, offset in enumerate(offsets)]


def test_sweep_rises_to_one_peak_and_returns():
    offsets = bench.sweep_offsets()
    peak = int(np.argmax(offsets))
    assert offsets[0] == -bench.COARSE[-1] and offsets[-1] == -bench.COARSE[-1]
    assert offsets[peak] == bench.COARSE[-1]
    assert np.all(np.diff(offsets[:peak + 1]) > 0) and np.all(np.diff(offsets[peak:]) < 0)
    fine = [value for value in offsets[:peak + 1] if abs(value) <= bench.FINE_PS]
    assert set(np.diff(fine)) == {bench.FINE_STEP}


def test_thresholds_of_a_known_hysteresis():
    offsets = bench.sweep_offsets()
    # a race like the PFD's: REF-first from -10 ps going up, FB-first only below -200 going down
    up, down, extra = bench.thresholds(offsets, decisions_for(offsets, -10, -200))
    assert up == pytest.approx(-10)
    assert down == pytest.approx(-225)
    assert extra == 0


def test_thresholds_keep_their_sign_and_order():
    offsets = bench.sweep_offsets()
    up, down, _ = bench.thresholds(offsets, decisions_for(offsets, 21, 9))
    assert up == pytest.approx(22) and down == pytest.approx(10)
    up, down, _ = bench.thresholds(offsets, decisions_for(offsets, 9, 21))
    assert up == pytest.approx(10) and down == pytest.approx(22)


def test_extra_turns_are_counted_and_the_last_turn_taken():
    offsets = bench.sweep_offsets()
    values = decisions_for(offsets, 0, 0)
    index = offsets.index(-20)
    values[index] = 1
    up, _, extra = bench.thresholds(offsets, values)
    assert extra == 2
    assert up == pytest.approx(2)


def test_a_sign_that_never_turns_fails():
    offsets = bench.sweep_offsets()
    with pytest.raises(bench.BenchError):
        bench.thresholds(offsets, [1] * len(offsets))
    with pytest.raises(bench.BenchError):
        bench.thresholds(offsets, decisions_for(offsets, 0, 0)[:-3])
    with pytest.raises(bench.BenchError):
        bench.thresholds(offsets, [2] + decisions_for(offsets, 0, 0)[1:])


def synthetic_run(offsets, up_at, down_at, stuck=()):
    """A raw file's worth of waves: UP high for the offset after each REF edge, the captured sign after."""
    ref, _, all_offsets = bench.cycle_edges(offsets)
    swept = decisions_for(offsets, up_at, down_at)
    signs = [swept[0]] * bench.START_CYCLES + swept
    time = np.arange(0, ref[-1] + bench.PERIOD, 50e-12)
    up = np.zeros_like(time)
    captured = np.zeros_like(time)
    for index, (edge, sign) in enumerate(zip(ref, signs)):
        width = 2e-9 if index in stuck else 0.3e-9
        up[(time > edge) & (time < edge + width + (bench.PERIOD if index in stuck else 0))] = VDD
        captured[(time > edge + 10.2e-9) & (time < edge + bench.PERIOD + 10.2e-9)] = VDD * sign
    return {"time": time, "v(up)": up, "v(dn)": np.zeros_like(time), "v(captured)": captured}, ref, all_offsets


def test_figures_of_a_synthetic_run():
    offsets = bench.sweep_offsets()
    data, ref, all_offsets = synthetic_run(offsets, 11, 3, stuck=(40,))
    values, _ = bench.figures(data, VDD, ref, all_offsets)
    assert values["midpoint_ps"] == pytest.approx(6)
    assert values["hysteresis_ps"] == pytest.approx(8)
    assert values["stuck_cycles"] == 1


def test_figures_refuse_a_short_or_partial_run():
    offsets = bench.sweep_offsets()
    data, ref, all_offsets = synthetic_run(offsets, 0, 0)
    short = {name: wave[: len(wave) // 2] for name, wave in data.items()}
    with pytest.raises(bench.BenchError):
        bench.figures(short, VDD, ref, all_offsets)
    missing = dict(data)
    del missing["v(captured)"]
    with pytest.raises(bench.BenchError):
        bench.figures(missing, VDD, ref, all_offsets)


def test_kit_cells_are_swapped_for_their_extraction(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n.ends\n")
    netlist = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
               ".ends sky130_fd_sc_hd__inv_1\n.subckt pfd a b\nx1 a 0 0 b b c sky130_fd_sc_hd__inv_1\n.ends pfd\n")
    text, cells = bench.with_extracted_kit_cells(netlist, folder=tmp_path)
    assert "w=650000u" not in text and ".subckt pfd" in text
    assert len(cells) == 1 and "ad=0.1" in cells[0]
    with pytest.raises(bench.BenchError):
        bench.with_extracted_kit_cells(netlist, extra=["sky130_fd_sc_hd__dfxtp_1"], folder=tmp_path)


def test_the_top_lines_are_the_tops_own():
    lines = bench.detector_top()
    assert lines[0].startswith(".subckt detector_top") and lines[-1] == ".ends detector_top"
    assert sorted(line.split()[0] for line in lines if line.startswith("x")) == sorted(bench.TOP_BLOCKS)
    wired = {line.split()[1] for line in lines if line.startswith("cw_")}
    assert {"up", "dn", "pfd_rst", "vctrl"} <= wired and not wired & set(bench.BENCH_DRIVEN)


def test_a_top_without_the_pfd_fails(tmp_path):
    top = tmp_path / "pll_top.spice"
    top.write_text("\n".join(line for line in bench.TOP.read_text().splitlines() if not line.startswith("xpfd")))
    with pytest.raises(bench.BenchError):
        bench.detector_top(top)
