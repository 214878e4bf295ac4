# =============================================================================
# test_datasheet.py    datasheet tables from a known sign-off run
# =============================================================================
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet  # noqa: E402
import sources  # noqa: E402
from datasheet import DatasheetError, Row, Value  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_run"
TOOL = Path(__file__).resolve().parents[1] / "tools" / "datasheet.py"


@pytest.fixture
def case(tmp_path):
    """A copy of the case that a test may change."""
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def git(root, *arguments):
    return subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@invalid", *arguments],
                          capture_output=True, text=True, check=True).stdout


@pytest.fixture
def checkout(case):
    """The case as a committed checkout whose run records the sources it was made on."""
    git(case, "init", "-q")
    git(case, "add", "signoff")
    git(case, "commit", "-q", "-m", "case")
    sources.write(case, case / "run" / "sources.txt")
    return case


def generate(root, out, *extra):
    return subprocess.run([sys.executable, str(TOOL), str(root / "run"), "--root", str(root), "--out", str(out), *extra],
                          capture_output=True, text=True)


def configurations(root):
    return {name: datasheet.read_configuration(root / "run", root, name) for name in datasheet.CONFIGURATIONS}


def render(root):
    return datasheet.render(root / "run", root, configurations(root), "the test run", "make datasheet")


def summaries(root):
    result = {}
    for configuration in configurations(root).values():
        for row in configuration.rows.values():
            result[row.name] = datasheet.summarise(configuration, row)
    return result


def row(minimum=None, maximum=None):
    return Row("row", "pll", "ring.f_low_ghz", "a row", "GHz", minimum, maximum, ["tt"], "", False, False)


def value(number, where="tt"):
    return Value("row", "tt", where, number, "GHz", "schematic", 1.8, 27.0, None)


# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------
def test_min_typical_max():
    rows = summaries(CASE)

    assert (rows["lock_corners"].minimum, rows["lock_corners"].typical, rows["lock_corners"].maximum) == (12.0, 12.0, 19.7)
    assert (rows["range_low"].minimum, rows["range_low"].maximum) == (0.60, 0.78)
    assert rows["range_low"].typical is None
    assert rows["static_phase"].typical is None
    assert rows["drawn_range_high"].typical == 1.65
    assert rows["power"].typical == 6.5


def test_worst_at_each_corner():
    rows = summaries(CASE)

    low = rows["range_low"].corner_worst
    assert [low[corner].value for corner in ("tt", "ss", "ff")] == [0.78, 0.69, 0.77]
    assert (low["ff"].vdd, low["ff"].temp) == (1.71, -40.0)
    high = rows["range_high"].corner_worst
    assert [high[corner].value for corner in ("tt", "ss", "ff")] == [1.45, 1.30, 1.38]
    assert rows["range_high"].worst.where == "ss temp=-40 vdd=1.71"
    assert rows["static_phase"].worst.sample == 2
    assert set(rows["static_phase"].corner_worst) == {"tt"}


@pytest.mark.parametrize("numbers", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_in_both_orders(numbers):
    values = [value(number) for number in numbers]

    assert datasheet.worst(row(maximum=4.0), values).value == 3.0
    assert datasheet.worst(row(minimum=0.5), values).value == 1.0


@pytest.mark.parametrize("numbers", [(32.0, 33.0), (33.0, 32.0)])
def test_worst_of_an_exact_limit(numbers):
    values = [value(number) for number in numbers]

    assert datasheet.worst(row(minimum=32, maximum=32), values).value == 33.0


def test_ends_inside_a_corner():
    bias = summaries(CASE)["bias_start"]

    assert bias.typical is None
    assert (bias.minimum, bias.maximum) == (1.2, 1.6)
    assert bias.condition == "tt, ss, ff, each the worst of the corner and 1.71 and 1.89 V at -40 and 125 C"
    assert "1.6, worst of 5 points" in render(CASE)


def test_sources():
    rows = summaries(CASE)

    assert rows["range_low"].source == "extracted ring, schematic bias and DAC"
    assert rows["static_phase"].source == "schematic"
    assert rows["jitter"].source.startswith("model estimate")
    assert rows["lock_corners"].run == "loop bench, settling run"
    # the case's report says that no flow bench existed for logic_power
    assert (rows["logic_power"].source, rows["logic_power"].run) == ("not built", "no flow bench yet")


def test_device_area():
    areas = datasheet.device_areas(CASE / "run" / "pll" / "spec" / "loop" / "tt" / "cells.spice", ["bias", "ring"])

    # ring: 10 fingers of (1 + 0.4) x (0.4 + 0.6), two 2 x 2.5 MIM units
    assert areas["ring"] == pytest.approx((14.0, 10.0))
    # bias: three 0.6 x 0.4 fingers, a 0.35 x 20 resistor and a 1 x 1 MIM
    assert areas["bias"] == pytest.approx((3.0, 8.0))


def test_rendered_tables():
    text = render(CASE)

    assert "not measured, the flow script is not written yet" in text
    assert "The ring draws 4.20 mW against its budget of 2.0." in text
    assert "   * - Total, root sum of squares\n     - 9.0\n     - 5.02\n     - 6.02\n     - 7.02" in text
    assert "   * - Retiming and the PFD's input paths, edge noise\n     - 1\n     - 0.50" in text
    assert "6660 standard cells of 75535 um2" in text
    assert "     - 2.40 MHz\n     - 1.50 MHz\n     - 3.60 MHz" in text
    assert "1/64 LSB a cycle" in text
    assert "     - 38, estimate" in text
    assert "0.78 at 1.89 V, 125 C" in text


def test_flow_rows_never_zero():
    text = render(CASE)

    logic = text[text.index("(logic_power)"):].split("   * - ")[0]
    assert "not measured" in logic
    assert "\n     - 0\n" not in logic


def test_command(checkout, tmp_path):
    out = tmp_path / "electrical.rst"
    done = generate(checkout, out)

    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith(".. ====")
    assert "Generated by" in out.read_text().splitlines()[3]
    head = git(checkout, "rev-parse", "--short", "HEAD").strip()
    assert f"the whole sign-off of commit {head} (clean working tree)" in out.read_text()


def test_documents_may_change_after_the_run(checkout, tmp_path):
    (checkout / "doc").mkdir()
    (checkout / "doc" / "datasheet.rst").write_text("figures of the run\n")
    git(checkout, "add", "doc")

    assert generate(checkout, tmp_path / "electrical.rst").returncode == 0


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------
def test_missing_log(case):
    (case / "run" / "pll" / "spec" / "power" / "tt" / "command.log").unlink()

    with pytest.raises(DatasheetError, match="power/tt/command.log: cannot read"):
        render(case)


def test_missing_report(checkout, tmp_path):
    (checkout / "run" / "ring" / "report.json").unlink()
    out = tmp_path / "electrical.rst"
    done = generate(checkout, out, "--run-name", "x")

    assert done.returncode == 1
    assert "report.json: cannot read" in done.stderr
    assert not out.exists()


def test_run_of_other_sources(checkout, tmp_path):
    path = checkout / "signoff" / "pll.toml"
    path.write_text(path.read_text() + "\n")
    out = tmp_path / "electrical.rst"
    done = generate(checkout, out, "--run-name", "x")

    assert done.returncode == 1
    assert "was made on other sources than the checkout" in done.stderr
    assert "signoff/pll.toml" in done.stderr
    assert not out.exists()


def test_run_of_fewer_sources(checkout, tmp_path):
    (checkout / "signoff" / "extra.toml").write_text("name = 'extra'\n")
    git(checkout, "add", "signoff")

    done = generate(checkout, tmp_path / "electrical.rst")
    assert done.returncode == 1
    assert "signoff/extra.toml" in done.stderr


@pytest.mark.parametrize("change, message", [
    ("missing", "cannot read the run's record of its sources"),
    ("garbled", "is not a commit, state or file line"),
    ("empty", "the record has no commit, state or files"),
])
def test_record_of_sources_unreadable(checkout, tmp_path, change, message):
    record = checkout / "run" / "sources.txt"
    if change == "missing":
        record.unlink()
    elif change == "garbled":
        record.write_text(record.read_text().replace("file ", "fiel ", 1))
    else:
        record.write_text(record.read_text().splitlines()[0] + "\n")

    done = generate(checkout, tmp_path / "electrical.rst")
    assert done.returncode == 1
    assert message in done.stderr


def test_missing_row(case):
    path = case / "run" / "pll" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("jitter,")))

    with pytest.raises(DatasheetError, match="row jitter has no value"):
        configurations(case)


@pytest.mark.parametrize("old, new, message", [
    ("range_low,tt temp=-40 vdd=1.71,0.70,", "range_low,tt temp=-40 vdd=1.71,0.7O,", "not a number"),
    ("range_low,tt temp=-40 vdd=1.71,", "range_low,tt volts=1.71,", "not vdd= or temp="),
    ("power,tt,6.5,mW,", "power,tt,6.5,uW,", "unit 'uW'"),
    ("power,tt,6.5,mW,schematic", "power,tt,6.5,mW", "4 fields"),
    ("jitter,ss,", "jiter,ss,", "row jiter is not in the configuration"),
])
def test_garbled_values(case, old, new, message):
    path = case / "run" / "pll" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new, 1))

    with pytest.raises(DatasheetError, match=message):
        configurations(case)


@pytest.mark.parametrize("bench, corner, old, new, message", [
    ("model", "ss", "jitter_ps = 6", "jitter_ps = 6x", "has no number"),
    ("model", "ss", "jitter_dac_ps = 1\n", "", "no line jitter_dac_ps"),
    ("model", "ss", "jitter_pump_ps = 2", "jitter_pump_ps = 3", "the sources add to"),
    ("model", "ss", "jitter_bandwidth_mhz", "jitter_bandwith_mhz", "jitter_bandwidth_mhz = number"),
    ("supply", "ff", "lock_losses = 2\n", "", "no line lock_losses"),
    ("supply", "ff", "step_error_signed_ps = 423", "step_error_signed_ps = 4x23", "has no number"),
    ("supply", "ff", "sine_frequency_mhz", "sine_frequency_hz", "sine_frequency_mhz = number"),
])
def test_garbled_bench_log(case, bench, corner, old, new, message):
    path = case / "run" / "pll" / "spec" / bench / corner / "command.log"
    path.write_text(path.read_text().replace(old, new, 1))

    with pytest.raises(DatasheetError, match=message):
        render(case)


def test_ends_garbled(case):
    path = case / "run" / "pll" / "spec" / "bias" / "ss" / "run.sp"
    path.write_text(path.read_text().replace("set temperatures", "* temperatures"))

    with pytest.raises(DatasheetError, match="sets supplies or temperatures but not both"):
        summaries(case)


def test_power_blocks_must_add_up(case):
    path = case / "run" / "pll" / "spec" / "power" / "tt" / "command.log"
    path.write_text(path.read_text().replace("ring_mw = 4.200", "ring_mw = 2.100"))

    with pytest.raises(DatasheetError, match="the blocks add to"):
        render(case)


def test_report_worst_must_agree(case):
    path = case / "run" / "pll" / "report.json"
    path.write_text(path.read_text().replace('"spec.range_low": 0.78', '"spec.range_low": 0.70'))

    with pytest.raises(DatasheetError, match="row range_low: worst 0.78 here, 0.7 in the report"):
        summaries(case)


def test_ring_view_from_the_cell_files(case):
    for path in (case / "run" / "pll" / "spec").glob("*/*/cells.spice"):
        path.write_text(path.read_text().replace("* ring, extracted by the project\n", ""))

    with pytest.raises(DatasheetError, match="disagree on the extracted ring"):
        summaries(case)

    path = case / "run" / "pll" / "report.json"
    path.write_text(path.read_text().replace("build/extracted/ring_folded.spice", "spice/ring.spice"))
    assert summaries(case)["range_low"].source == "schematic ring, schematic bias and DAC"


# -----------------------------------------------------------------------------
# Rows with no bench yet
# -----------------------------------------------------------------------------
def unbuilt_rows(case, note=True):
    limits = case / "signoff" / "pll.limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nname    = "supply_pushing"\nfigure  = "supply.pushing_magnitude"\n'
                      'max     = 0.05\nunit    = "%/%"\nabout   = "Pushing"\nstretch = true\n')
    path = case / "run" / "pll" / "report.json"
    report = json.loads(path.read_text())
    if note:
        report["checks"]["spec"]["notes"] = ["stretch row supply_pushing, not measured: there is no [[bench]] named supply yet"]
    path.write_text(json.dumps(report))


def test_stretch_row_without_bench(case):
    unbuilt_rows(case)

    row = summaries(case)["supply_pushing"]
    assert row.pending == "there is no [[bench]] named supply yet"
    assert (row.source, row.run) == ("not built", "no supply bench yet")
    assert row.minimum is None


def test_stretch_row_without_reason(case):
    unbuilt_rows(case, note=False)

    with pytest.raises(DatasheetError, match="row supply_pushing has no value and the report gives no reason"):
        configurations(case)


def test_generator_may_change_after_the_run(checkout, tmp_path):
    (checkout / "tools").mkdir()
    (checkout / "tools" / "datasheet.py").write_text("# a later generator\n")
    git(checkout, "add", "tools")

    assert generate(checkout, tmp_path / "electrical.rst").returncode == 0


def test_missing_bench_folder_is_not_unbuilt(case):
    shutil.rmtree(case / "run" / "pll" / "spec" / "power")
    path = case / "run" / "pll" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("power,")))
    report = case / "run" / "pll" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"].append({"name": "power", "status": "fail", "text": "1 of 1 runs gave no value"})
    report.write_text(json.dumps(data))

    with pytest.raises(DatasheetError, match="no cell file of the power bench names the ring"):
        summaries(case)


def test_supply_table():
    text = render(CASE)

    assert "   * - Pushing, static\n     - +0.86 %/%\n     - +1.21 %/%\n     - +0.89 %/%" in text
    assert "   * - Largest FB - REF through the pulse\n     - -547 ps\n     - -1467 ps\n     - +423 ps" in text
    assert "   * - Ring frequency change, fast part\n     - +0.794%\n     - +1.310%\n     - -0.853%" in text
    assert "40.1 ps at 2.49 MHz" in text


def test_missing_supply_log(case):
    (case / "run" / "pll" / "spec" / "supply" / "tt" / "command.log").unlink()

    with pytest.raises(DatasheetError):
        render(case)


def test_supply_rows_have_a_source():
    pll = configurations(CASE)["pll"]
    step = Row("supply_step", "pll", "supply.step_error_ps", "a row", "ps", None, 100, ["tt"], "", False, False)
    pushing = Row("supply_pushing", "pll", "supply.pushing_magnitude", "a row", "%/%", None, 0.05, ["tt"], "", True,
                  False)

    assert datasheet.source_and_run(pll, step, ["tt"])[1] == "supply bench, model through the pulse"
    assert datasheet.source_and_run(pll, pushing, ["tt"])[1] == "supply bench, static points"


def test_a_statistic_over_samples_is_read_at_its_corner():
    corners = {"tt": {"vdd": 1.8, "temp": 27}, "ss": {"vdd": 1.71, "temp": 125}}
    assert datasheet.parse_where("ss, 3sigma of 20 samples", corners) == ("ss", 1.71, 125.0, None, "3sigma of 20 samples")
    assert datasheet.parse_where("tt sample 4", corners) == ("tt", 1.8, 27.0, 4, None)
    for garbled in ("tt, 3sigma of samples", "xx, 3sigma of 20 samples", "tt, 4sigma of 20 samples"):
        with pytest.raises(DatasheetError):
            datasheet.parse_where(garbled, corners)
