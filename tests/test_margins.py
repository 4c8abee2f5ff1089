"""tools/margins.py: the worst figure per row, its ratio and margin, bad input refused."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import margins  # noqa: E402

LO = margins.Row("q", "eye", 100.0, None, "mV", "", False)
HI = margins.Row("q", "err", None, 2.0, "%", "", False)
BOTH = margins.Row("q", "dm", -0.1, 0.1, "dB", "", False)
ZERO = margins.Row("q", "errors", None, 0.0, "", "", False)


def figs(*vals):
    return [margins.Figure(f"c{i}", v, "schematic") for i, v in enumerate(vals)]


@pytest.mark.parametrize("vals", [(150.0, 120.0), (120.0, 150.0)])
def test_lower_bound_takes_the_smallest_in_either_order(vals):
    w = margins.worst(LO, figs(*vals))
    assert w.value == 120.0
    assert margins.ratio(LO, w.value) == pytest.approx(1.2)
    assert margins.slack(LO, w.value) == pytest.approx(20.0)


@pytest.mark.parametrize("vals", [(0.5, 1.6), (1.6, 0.5)])
def test_upper_bound_takes_the_largest_in_either_order(vals):
    w = margins.worst(HI, figs(*vals))
    assert w.value == 1.6
    assert margins.ratio(HI, w.value) == pytest.approx(2.0 / 1.6)


@pytest.mark.parametrize("vals", [(-0.09, 0.05), (0.05, -0.09)])
def test_a_two_sided_row_takes_the_value_nearest_either_bound(vals):
    assert margins.worst(BOTH, figs(*vals)).value == -0.09


def test_a_zero_bound_has_a_margin_and_no_ratio():
    assert margins.ratio(ZERO, 0.0) is None
    assert margins.slack(ZERO, 0.0) == 0.0


def test_a_missed_row_is_marked_and_an_unmeasured_one_is_not_a_number():
    text = margins.table([HI, LO], {"q": {"err": figs(4.4, 0.4)}}, "test")
    assert "| q:err | at most 2 % | 4.4 |" in text and "missed" in text
    assert "| q:eye | at least 100 mV | not measured |" in text
    assert text.startswith("<!-- Written by tools/margins.py")


def test_values_csv_is_read(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text((Path(__file__).parent / "cases" / "margins_values.csv").read_text())
    f = margins.figures_of(p)
    assert [x.value for x in f["eye_height"]] == [199.5, 140.7]
    assert f["eye_height"][1].where == "ff_cold"


def test_a_garbled_value_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\neye_height,tt,abc,mVppd,schematic\n")
    with pytest.raises(ValueError, match="not a number"):
        margins.figures_of(p)


def test_a_missing_column_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,value\neye_height,199.5\n")
    with pytest.raises(ValueError, match="lacks"):
        margins.figures_of(p)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        margins.main(["--run", str(tmp_path), "--out", str(tmp_path / "m.md")])


def test_insert_between_markers():
    doc = "head\n<!-- margins table -->\nold table\n<!-- end of margins table -->\ntail\n"
    out = margins.insert(doc, "| new |\n")
    assert out == "head\n<!-- margins table -->\n| new |\n<!-- end of margins table -->\ntail\n"
    assert margins.insert(out, "| again |") .count("| new |") == 0


@pytest.mark.parametrize("doc", ["no markers\n",
                                 "<!-- end of margins table -->\n<!-- margins table -->\n",
                                 "<!-- margins table -->\n<!-- margins table -->\n<!-- end of margins table -->\n"])
def test_insert_refuses_bad_markers(doc):
    with pytest.raises(SystemExit):
        margins.insert(doc, "| t |")
