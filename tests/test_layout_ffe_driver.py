"""layout/ffe_driver.py builds, and its top cell labels every port of the schematic.

The script runs under $PYTHON_EXE (the interpreter with KLayout's Python module); the
test fails, with that reason, where it is not set. DRC, LVS and extraction are
signoff's checks (signoff/driver.toml), not repeated here.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _python():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: layout/ffe_driver.py needs KLayout's Python module"
    return exe


def _schematic_ports():
    text = (ROOT / "cells" / "ffe_driver.sch").read_text()
    return set(re.findall(r"C \{(?:ipin|opin|iopin)\.sym\}[^\n]*lab=([A-Za-z0-9_]+)", text))


LABELS = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
out = {"top": top.name, "labels": {}}
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.datatype != 25:
        continue
    for s in top.shapes(li).each():
        if s.is_text():
            out["labels"].setdefault(s.text_string, []).append(info.layer)
print(json.dumps(out))
"""


def test_builds_and_labels_every_port(tmp_path):
    gds = tmp_path / "ffe_driver.gds"
    run = subprocess.run([_python(), str(ROOT / "layout" / "ffe_driver.py"), str(gds)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
    got = subprocess.run([_python(), "-c", LABELS, str(gds)], capture_output=True, text=True,
                         timeout=300)
    assert got.returncode == 0, got.stderr
    info = json.loads(got.stdout)
    assert info["top"] == "ffe_driver"
    ports = _schematic_ports()
    assert len(ports) == 28, sorted(ports)
    missing = ports - set(info["labels"])
    assert not missing, "ports without a label in the top cell: %s" % sorted(missing)
    extra = set(info["labels"]) - ports
    assert not extra, "labels that are no port: %s" % sorted(extra)
    for name, layers in info["labels"].items():
        assert len(layers) == 1, "%s labelled %d times" % (name, len(layers))


def test_bad_arguments_fail():
    run = subprocess.run([_python(), str(ROOT / "layout" / "ffe_driver.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0


if __name__ == "__main__":
    sys.exit(subprocess.call([sys.executable, "-m", "pytest", "-q", __file__]))
