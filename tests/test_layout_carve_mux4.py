"""layout/carve_mux4.py: its own arithmetic (wire widths and cut counts sized for the
kit's DC current limits, the tail path's table, the clock branches' lengths) and that it
builds with every schematic port labelled. DRC, LVS and extraction are signoff's checks
(signoff/carve.toml), not repeated here.

The module draws with the kit's PCells (KLayout's Python module and $PDK_ROOT); where
either is missing the import fails and so does every test here, with that reason.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: layout/carve_mux4.py needs the kit"
import carve_mux4 as M  # noqa: E402


def test_width_for_current():
    # 5.5 mA needs 5.5 um of Metal1 (1 mA/um), 2.75 um of Metal2..Metal5 (2 mA/um)
    assert M.width_for("Metal1", 5.5) == pytest.approx(5.5)
    assert M.width_for("Metal3", 5.5) == pytest.approx(2.75)
    assert M.width_for("TopMetal1", 15.0) == pytest.approx(1.0)
    # a factor of two on the density would show
    assert M.width_for("Metal2", 1.0) != pytest.approx(M.width_for("Metal1", 1.0))
    with pytest.raises(KeyError):
        M.width_for("Metal9", 1.0)


def test_cuts_for_current():
    assert M.cuts_for("Via1", 5.5) == 14          # 13.75 rounded up
    assert M.cuts_for("TopVia1", 5.5) == 4        # 3.9 rounded up
    assert M.cuts_for("TopVia2", 5.5) == 2        # one would carry it, two is the floor
    assert M.cuts_for("Via3", 0.01) == M.MIN_CUTS
    with pytest.raises(KeyError):
        M.cuts_for("Via9", 1.0)


def test_tail_path_within_limits():
    rows = M.tail_path()
    assert len(rows) > 30
    names = [r["piece"] for r in rows]
    assert len(names) == len(set(names))
    for r in rows:
        assert r["capacity_ma"] >= r["current_ma"], r
        if r["kind"] in M.MA_PER_CUT:
            assert r["size"] >= M.MIN_CUTS, r
    # the pieces that take the whole tail take I_TAIL_MA
    whole = {r["piece"]: r for r in rows}
    assert whole["et bar"]["current_ma"] == pytest.approx(M.I_TAIL_MA)
    assert whole["et bar"]["capacity_ma"] == pytest.approx(6.0)
    assert whole["data pair collector TopVia1"]["size"] == 6


def test_tail_path_catches_a_narrow_wire():
    # the same arithmetic on a wire half as wide fails the limit
    narrow = M._metal("et bar", "Metal3", (M.ET_BAR[1] - M.ET_BAR[0]) / 2, M.I_TAIL_MA)
    assert narrow["capacity_ma"] < narrow["current_ma"]


def test_clock_branches_equal():
    b = M.clock_branches()
    assert len(b) == 8
    assert set(name for name, _ in b) == {"cip", "cin", "cqp", "cqn"}
    for length in b.values():
        assert length == pytest.approx(M.CLOCK_BRANCH_UM, abs=1e-6)
    # without the detour the short clocks' branches would be 44.48 um shorter
    assert M.DETOUR == pytest.approx(44.48, abs=1e-6)


def test_path_length_manhattan():
    assert M.path_length([(0, 0), (3, 0), (3, -4)]) == pytest.approx(7.0)
    assert M.path_length([(0, 0), (0, 2), (-5, 2)]) == pytest.approx(7.0)
    assert M.path_length([(1, 1)]) == 0


def test_mirror_of_the_slices():
    # slice 3 is slice 0's mirror image about x = 0, slice 2 slice 1's
    for x in (-8.425, 2.775, 8.5):
        assert M.mx(3, x) == pytest.approx(-M.mx(0, x))
        assert M.mx(2, x) == pytest.approx(-M.mx(1, x))


LABELS = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
out = {"top": top.name, "labels": []}
for li in ly.layer_indexes():
    if ly.get_info(li).datatype != 25:
        continue
    for s in top.shapes(li).each():
        if s.is_text():
            out["labels"].append(s.text_string)
print(json.dumps(out))
"""


def test_builds_and_labels_every_port(tmp_path):
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: layout/carve_mux4.py needs KLayout's Python module"
    gds = tmp_path / "carve_mux4.gds"
    run = subprocess.run([exe, str(ROOT / "layout" / "carve_mux4.py"), str(gds)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    got = subprocess.run([exe, "-c", LABELS, str(gds)], capture_output=True, text=True,
                         timeout=300)
    assert got.returncode == 0, got.stderr
    info = json.loads(got.stdout)
    assert info["top"] == "carve_mux4"
    text = (ROOT / "cells" / "carve_mux4.sch").read_text()
    ports = set(re.findall(r"C \{(?:ipin|opin|iopin)\.sym\}[^\n]*lab=([A-Za-z0-9_]+)", text))
    assert len(ports) == 21, sorted(ports)
    assert ports <= set(info["labels"]), sorted(ports - set(info["labels"]))
    # each port labelled once
    assert sorted(info["labels"]) == sorted(set(info["labels"]))


def test_clock_plates_mirror_and_keep_the_branches():
    # the I pair's load plates are mirror images; they hang off the pins' stems, so the
    # pin-to-gate branches keep their length
    assert set(M.CLK_STUB) == {"cin", "cip"}
    yin, din, lin, win = M.CLK_STUB["cin"]
    yip, dip, lip, wip = M.CLK_STUB["cip"]
    assert (yin, lin, win) == (yip, lip, wip) and din == -dip
    assert M.CLK_PIN_X["cin"] == pytest.approx(-M.CLK_PIN_X["cip"])
    assert M.clock_total("cin") == pytest.approx(M.clock_total("cip"))
    assert M.clock_total("cin") > M.clock_total("cqn")
