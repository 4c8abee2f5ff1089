"""tools/readme_table.py: the results table from a run's table.md and values.csv."""
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import readme_table as rt  # noqa: E402


def fake_run(tmp_path, garble=None):
    for cfg, lim in rt.CONFIGS.items():
        specs = tomllib.loads(lim.read_text())["spec"]
        d = tmp_path / cfg / "spec"
        d.mkdir(parents=True)
        lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|" * 8]
        vals = ["row,where,value,unit,netlist"]
        for i, s in enumerate(specs):
            about = s["about"].replace("|", "\\|")
            lines.append(f"| {about} | at least 1 | {i}.5 | mV | tt | {i} | {i + 1} | met |")
            vals.append(f"{s['name']},tt,{i}.5,mV,schematic")
        if garble is not None and cfg == "quadcarve":
            lines[2 + garble] = "| only | three | cells |"
        (d / "table.md").write_text("\n".join(lines) + "\n")
        (d / "values.csv").write_text("\n".join(vals) + "\n")


def test_each_row_gets_its_name_worst_span_and_netlist(tmp_path):
    fake_run(tmp_path)
    text = rt.build(tmp_path, "test run")
    assert text.splitlines()[0].startswith("<!-- written by tools/readme_table.py from test run")
    assert "| prbs_errors_tt: " in text and "| 0.5 mV | tt | 0 to 1 | met | lane, schematic |" in text
    assert "| driver: driver_return_loss: " in text


def test_a_garbled_table_line_fails(tmp_path):
    fake_run(tmp_path, garble=3)
    with pytest.raises(SystemExit, match="cells"):
        rt.build(tmp_path, "test run")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        rt.build(tmp_path, "test run")
