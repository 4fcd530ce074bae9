"""Wire-load table checks, without ngspice"""

import importlib.util
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# load the script by path, since benches/ is no package
_spec = importlib.util.spec_from_file_location("wires_bench", ROOT / "benches" / "wires.py")
wires = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wires)

CORNERS = {"tt": 25, "ss": 125, "ff": -40}
BENCHES = {"detector": {"name": "detector"}, "bands": {"name": "bands"},
           "logic": {"name": "logic", "no_corners": "none bears on it"}}
HEADER = "row,where,value,unit,netlist\n"


def pair(bench, corner="tt"):
    stem = f"{bench}-w" if corner is None else f"{bench}-{corner}-w"
    return [wires.Run(bench, corner, scale, Path(f"build/wires/{stem}{scale}")) for scale in wires.SCALES]


def cells(text, row, corner="tt", temp="25"):
    """The cells of the table line of a row at a corner and temperature, from Min on."""
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip("|").split("|")]
        if parts[:3] == [row, corner, temp]:
            return dict(zip(wires.COLUMNS[3:], parts[3:]))
    raise AssertionError(f"no line for {row} at {corner} {temp} in:\n{text}")


def values(row, *pairs):
    """read_values' form for one row: {row: {temperature: [values]}}."""
    return {row: {temp: [Decimal(value)] for temp, value in pairs}}


def test_max_row_inside_limit():
    row = {"name": "stuck", "figure": "detector.net_up_ps", "max": -15, "unit": "ps"}
    runs = pair("detector")
    found = {runs[0]: values("stuck", (None, "-32.39")), runs[1]: values("stuck", (None, "-32.51"))}
    line = cells(wires.table([row], BENCHES, CORNERS, runs, found), "stuck")
    assert (line["Min"], line["Max"], line["Unit"]) == ("", "-15", "ps")
    assert (line["wscale 1"], line["wscale 2"]) == ("-32.39", "-32.51")
    assert (line["Margin at 1"], line["Margin at 2"], line["Margin change"]) == ("17.39", "17.51", "+0.12")


def test_min_row_moving_outside_limit():
    row = {"name": "high", "figure": "bands.high_ghz", "min": 4.41, "unit": "GHz", "at": {"temp": [-40, 125]}}
    runs = pair("bands", "ss")
    found = {runs[0]: values("high", (Decimal(-40), "4.45"), (Decimal(125), "4.5")),
             runs[1]: values("high", (Decimal(-40), "4.40"), (Decimal(125), "4.48"))}
    text = wires.table([row], BENCHES, CORNERS, runs, found)
    cold, hot = cells(text, "high", "ss", "-40"), cells(text, "high", "ss", "125")
    assert (cold["Margin at 1"], cold["Margin at 2"], cold["Margin change"]) == ("0.04", "-0.01", "-0.05")
    assert (hot["Margin at 1"], hot["Margin at 2"], hot["Margin change"]) == ("0.09", "0.07", "-0.02")


def test_band_takes_the_nearer_limit_and_the_least_margin():
    row = {"name": "offset", "figure": "detector.offset_ps", "min": -1, "max": 1, "stretch": True}
    runs = pair("detector")
    found = {runs[0]: {"offset": {None: [Decimal("0.8"), Decimal("0.1")]}}, runs[1]: values("offset", (None, "-1.5"))}
    line = cells(wires.table([row], BENCHES, CORNERS, runs, found), "offset (stretch)")
    assert (line["wscale 1"], line["Margin at 1"]) == ("0.8", "0.2")
    assert (line["wscale 2"], line["Margin at 2"], line["Margin change"]) == ("-1.5", "-0.5", "-0.7")
    assert "least margin of 2 values at wscale 1" in line["Notes"]


def test_row_missing_at_one_scale_has_no_figure():
    row = {"name": "stuck", "figure": "detector.net_up_ps", "max": -15}
    runs = pair("detector")
    for second in ({"other": {None: [Decimal(1)]}}, None):
        found = {runs[0]: values("stuck", (None, "-20")), runs[1]: second}
        line = cells(wires.table([row], BENCHES, CORNERS, runs, found), "stuck")
        assert line["wscale 1"] == "-20"
        assert line["wscale 2"] == "no figure (build/wires/detector-tt-w2)"
        assert (line["Margin at 2"], line["Margin change"]) == ("—", "—")


def test_corner_free_bench_and_benchless_rows():
    rows = [{"name": "failures", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
            {"name": "slack", "figure": "flow.setup_slack_ps", "min": 0}]
    runs = pair("logic", None)
    text = wires.table(rows, BENCHES, CORNERS, runs, {run: values("failures", (None, "0")) for run in runs})
    line = cells(text, "failures", "none", "—")
    assert line["Margin change"] == "0" and "wire scale does not bear on it" in line["Notes"]
    assert "| slack | flow.setup_slack_ps | 0 |  |  | no figure (no bench flow) |" in text
    assert "## logic: model figures" in text


def test_values_file_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "high,ss temp=-40 wscale=2.0,4.4,GHz,schematic\nstuck,ss wscale=2.0,-30.5,ps,schematic\n")
    found = wires.read_values(path, pair("bands", "ss")[1])
    assert found == {"high": {Decimal(-40): [Decimal("4.4")]}, "stuck": {None: [Decimal("-30.5")]}}


@pytest.mark.parametrize("text", [
    HEADER + "stuck,tt wscale=2.0,nan,ps,schematic\n",
    HEADER + "stuck,tt wscale=2.0,fast,ps,schematic\n",
    "row,where,unit\nstuck,tt wscale=2.0,ps\n",
    HEADER + "stuck,tt wscale=2.0\n",
    HEADER + "stuck,tt wscale=1.0,-30,ps,schematic\n",
])
def test_garbled_values_file_raises(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(wires.WiresError):
        wires.read_values(path, pair("detector")[1])


def test_missing_values_file_fails(tmp_path):
    runs = pair("detector")
    done = tmp_path / runs[0].folder / "spec"
    done.mkdir(parents=True)
    (done / "values.csv").write_text(HEADER + "stuck,tt wscale=1.0,-30,ps,schematic\n")
    with pytest.raises(wires.WiresError):
        wires.read_values(tmp_path / runs[1].folder / "spec" / "values.csv", runs[1])
    found, failed = wires.gather(runs, tmp_path)
    assert failed == [runs[1]] and found[runs[1]] is None
    assert found[runs[0]] == {"stuck": {None: [Decimal(-30)]}}
