"""The planted faults of tests/faults/ against the tree they are planted in.

Every patch applies to this tree as it stands, as signoff applies it (GNU patch -p1 at
its default fuzz; a dry run, so nothing is written), and its first line says that it is
a deliberate test bug. For the
circuit fault carve_window3_gate_phase, whose build runs layout/wire_resistance.py on the
patched cell (that script stops on an attach rule of the wires table that matches no
pin): the clock nets of carve_mux4's wires table (layout/carve_mux4_wires.py) attach to
the gate inputs that the schematic puts on each clock, on the clean tree and on a copy
with the patch applied alike.

Needs GNU patch, and the kit ($PDK_ROOT) for importing layout/carve_mux4.py, as
tests/test_layout_carve_mux4_wires.py does; no simulator, no KLayout.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CARVE_FAULT = ROOT / "tests" / "faults" / "carve_window3_gate_phase.patch"
CLOCKS = ("cip", "cin", "cqp", "cqn")


def _patch(*args, cwd=ROOT):
    exe = shutil.which("patch")
    assert exe, "GNU patch is needed"
    return subprocess.run([exe, "-p1", "--batch", *args], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("path", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_patch_applies_and_says_it_is_a_test_bug(path):
    first = path.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first, f"{path.name}: {first!r}"
    run = _patch("--dry-run", "-i", str(path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout, run.stdout


def gate_inputs(sch: str) -> dict[str, set[str]]:
    """{clock: {gate collector net}} of carve_mux4's window gates (QGAk, QGBk) from the
    xschem schematic: each device's base and collector by the lab_pin at the symbol's
    pin (npn13G2v unrotated: collector at (x + 20, y - 30), base at (x - 20, y))."""
    labs = {(int(x), int(y)): lab for x, y, lab in
            re.findall(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) \d \d \{name=\S+ lab=(\S+)\}",
                       sch, re.M)}
    out: dict[str, set[str]] = {}
    devs = re.findall(r"^C \{sg13g2_pr/npn13G2v\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(QG[AB]\d)\b",
                      sch, re.M)
    assert len(devs) == 8, devs
    for x, y, name in devs:
        x, y = int(x), int(y)
        base, coll = labs[(x - 20, y)], labs[(x + 20, y - 30)]
        out.setdefault(base, set()).add(coll)
    return out


def table_gates(layout_dir: Path) -> dict[str, set[str]]:
    """{clock: {collector net its attach rules name}} of the wires table that
    layout_dir's carve_mux4.py and carve_mux4_wires.py give (in a fresh interpreter, so
    that a patched copy's modules are the ones imported)."""
    code = ("import json, sys; sys.path.insert(0, sys.argv[1]); "
            "import carve_mux4 as M, carve_mux4_wires as CW; "
            "print(json.dumps(CW.table(M)))")
    run = subprocess.run([sys.executable, "-c", code, str(layout_dir)], capture_output=True,
                         text=True, timeout=120, env=dict(os.environ))
    assert run.returncode == 0, run.stderr
    nets = json.loads(run.stdout)["nets"]
    out = {}
    for clk in CLOCKS:
        rules = nets[clk]["attach"]
        assert all(r["pin"] == [1] and r["count"] == 1 and set(r["if"]) == {"0"} for r in rules)
        out[clk] = {r["if"]["0"] for r in rules}
    return out


def test_carve_fault_keeps_the_wires_table_on_the_schematics_gate_inputs(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: layout/carve_mux4.py needs the kit"
    clean = gate_inputs((ROOT / "cells" / "carve_mux4.sch").read_text())
    assert clean == {"cqp": {"g0", "g3"}, "cin": {"g0", "g1"}, "cqn": {"g1", "g2"},
                     "cip": {"g2", "g3"}}
    assert table_gates(ROOT / "layout") == clean
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "carve_mux4.sch", copy / "cells")
    shutil.copytree(ROOT / "layout", copy / "layout",
                    ignore=shutil.ignore_patterns("__pycache__"))
    run = _patch("-i", str(CARVE_FAULT), cwd=copy)
    assert run.returncode == 0, run.stdout + run.stderr
    patched = gate_inputs((copy / "cells" / "carve_mux4.sch").read_text())
    # the slip: QGB3 (window 3's gate) on cqn in place of cqp
    assert patched == {"cqp": {"g0"}, "cin": {"g0", "g1"}, "cqn": {"g1", "g2", "g3"},
                       "cip": {"g2", "g3"}}
    assert table_gates(copy / "layout") == patched
