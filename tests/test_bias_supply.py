# =============================================================================
# test_bias_supply.py  known answers of the bias supply bench's measurements
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for place in (ROOT / "benches", ROOT):
    sys.path.insert(0, str(place))

import bias_supply as bench  # noqa: E402

BASE = 100e-6


# -----------------------------------------------------------------------------
# Pushing and worst
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("moved, vdd, step, expected", [(100.1e-6, 1.8, 0.018, 0.1),
                                                        (99.8e-6, 1.8, 0.018, -0.2),
                                                        (100.1e-6, 1.89, -0.02, -0.0945)])
def test_pushing_is_the_current_shift_over_the_supply_shift(moved, vdd, step, expected):
    assert bench.pushing(BASE, moved, vdd, step) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("base, moved, vdd, step", [(0.0, 1e-6, 1.8, 0.02), (-1e-6, 1e-6, 1.8, 0.02),
                                                    (1e-6, float("nan"), 1.8, 0.02), (1e-6, 1e-6, 1.8, 0.0)])
def test_pushing_refuses_what_gives_no_figure(base, moved, vdd, step):
    with pytest.raises(bench.BenchError):
        bench.pushing(base, moved, vdd, step)


@pytest.mark.parametrize("values", [[0.01, -0.03, 0.02], [0.02, -0.03, 0.01]])
def test_worst_keeps_the_sign_of_the_largest_in_either_order(values):
    assert bench.worst(values) == -0.03


@pytest.mark.parametrize("values", [[], [0.01, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(bench.BenchError):
        bench.worst(values)


def test_step_stays_inside_the_supply_range():
    assert bench.step_for(1.71) == 0.02
    assert bench.step_for(1.8) == 0.02
    assert bench.step_for(1.89) == -0.02


# -----------------------------------------------------------------------------
# Static points
# -----------------------------------------------------------------------------
def test_static_points_follow_the_supply_not_the_sweep_order():
    assert bench.static_points([1.8, 1.82], [1.0, 2.0], 1.8, 0.02) == [1.0, 2.0]
    # stepping down from 1.89 V, the sweep runs upwards, so the base is the last point
    assert bench.static_points([1.87, 1.89], [1.0, 2.0], 1.89, -0.02) == [2.0, 1.0]


@pytest.mark.parametrize("sweep, column", [([1.8, 1.81], [1.0, 2.0]), ([1.8, 1.8, 1.82], [1.0, 1.0, 2.0]),
                                           ([1.8, 1.82], [1.0]), ([1.8, 1.82], [1.0, float("inf")])])
def test_static_points_refuse_a_sweep_without_both_points(sweep, column):
    with pytest.raises(bench.BenchError):
        bench.static_points(sweep, column, 1.8, 0.02)


def test_read_static_pairs_each_vector_with_its_points(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text(" 1.80000000e+00  1.00000000e-04  1.80000000e+00 -2.00000000e-01\n"
                    " 1.82000000e+00  1.00100000e-04  1.82000000e+00 -2.10000000e-01\n")
    values = bench.read_static(path, ["i(a)", "v(b)"], 1.8, 0.02)
    assert values["i(a)"] == [pytest.approx(1e-4), pytest.approx(1.001e-4)]
    assert values["v(b)"] == [pytest.approx(-0.2), pytest.approx(-0.21)]


@pytest.mark.parametrize("text", ["", "1.8 1e-4 1.8\n1.82 1e-4 1.82\n", "1.8 1e-4 1.8 x\n1.82 1e-4 1.82 -0.2\n"])
def test_read_static_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "static.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_static(path, ["i(a)", "v(b)"], 1.8, 0.02)


def test_read_static_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_static(tmp_path / "none.txt", ["i(a)"], 1.8, 0.02)


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------
def record(spike, final, stop=480e-9):
    """A current that rises by `final` after the edge, with a triangular `spike` peaking at its end."""
    time = np.arange(0.0, stop, 0.2e-9)
    edge_end = bench.STEP_AT + bench.EDGE
    ramp = np.clip((time - bench.STEP_AT) / bench.EDGE, 0, 1)
    peak = np.interp(time, [bench.STEP_AT, edge_end, edge_end + 40e-9], [0, 1, 0])
    return time, BASE * (1 + final * ramp + spike * peak)


@pytest.mark.parametrize("spike, final", [(0.005, 0.001), (-0.005, 0.001), (0.0, -0.0004)])
def test_step_response_reads_the_peak_and_the_end(spike, final):
    time, current = record(spike, final)
    fast, end = bench.step_response(time, current, 1.8, 0.02)
    scale = 0.02 / 1.8
    assert end == pytest.approx(final / scale, rel=1e-6)
    assert fast == pytest.approx((spike + final if spike else final) / scale, rel=1e-3)


def test_step_response_scales_with_the_step_sign():
    time, current = record(0.0, 0.001)
    fast, end = bench.step_response(time, current, 1.89, -0.02)
    assert end == pytest.approx(-0.001 / (0.02 / 1.89), rel=1e-6)
    assert fast == pytest.approx(end, rel=1e-6)


def test_step_response_refuses_a_short_or_garbled_record():
    time, current = record(0.005, 0.001, stop=300e-9)
    with pytest.raises(bench.BenchError):
        bench.step_response(time, current, 1.8, 0.02)
    time, current = record(0.005, 0.001)
    current[100] = np.nan
    with pytest.raises(bench.BenchError):
        bench.step_response(time, current, 1.8, 0.02)
    with pytest.raises(bench.BenchError):
        bench.step_response(time[::-1], current[::-1], 1.8, 0.02)
    with pytest.raises(bench.BenchError):
        bench.step_response(time, -np.abs(current), 1.8, 0.02)


# -----------------------------------------------------------------------------
# Headroom and the netlist's devices
# -----------------------------------------------------------------------------
def test_margins_read_pmos_and_nmos_alike():
    found = bench.margins(["xp", "xn"], [-0.30, 0.25], [-0.10, 0.10])
    assert found["xp"] == pytest.approx(0.20)
    assert found["xn"] == pytest.approx(0.15)
    # a device in triode has a negative margin
    assert bench.margins(["xt"], [0.05], [0.10])["xt"] == pytest.approx(-0.05)


@pytest.mark.parametrize("names, vds, vdsat", [(["xp"], [0.3, 0.2], [0.1]), ([], [], []),
                                               (["xp"], [float("nan")], [0.1])])
def test_margins_refuse_missing_values(names, vds, vdsat):
    with pytest.raises(bench.BenchError):
        bench.margins(names, vds, vdsat)


NETLIST = """* a bias and a neighbour
.subckt bias vdd vss pd_n fast vref icp iring idac
xoffp pbias pd_n vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15
xpa   pma   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=6
* xpz   pmz   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1
xm2   nm2   gate1 src2  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=2 m=16
xrs   src2  vss   vss       sky130_fd_pr__res_high_po_1p41 l=48
xsns  pks   pbias vdd   vdd sky130_fd_pr__pfet_01v8     w=10   l=1 m=4
.ends bias
.subckt other a b
xq    a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_mosfets_lists_the_bias_devices_that_must_stay_saturated():
    assert bench.mosfets(NETLIST) == [("xpa", "sky130_fd_pr__pfet_01v8"), ("xm2", "sky130_fd_pr__nfet_01v8_lvt")]


def test_mosfets_refuses_a_netlist_without_the_bias():
    with pytest.raises(bench.BenchError):
        bench.mosfets(NETLIST.replace(".subckt bias", ".subckt core"))


def test_labels_name_supply_and_temperature():
    assert bench.label(1.71, -40) == "1p71v_m40c"
    assert bench.label(1.89, 125) == "1p89v_125c"
    assert bench.label(1.8, 27) == "1p80v_27c"
