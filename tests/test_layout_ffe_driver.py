"""layout/ffe_driver.py builds, its top cell labels every port of the schematic, and the
wire table it writes beside the GDS holds the cuts and widths it drew.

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

import pytest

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


COUNT = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
asks = json.loads(sys.argv[2])
out = []
for kind, lay, dt, x1, y1, x2, y2 in asks:
    r = db.Region(top.begin_shapes_rec(ly.layer(lay, dt))).merged()
    box = db.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
    if kind == "cuts":
        out.append(sum(1 for p in r.each() if box.contains(p.bbox().p1) and box.contains(p.bbox().p2)))
    else:
        # width in x of the merged shape under the box's centre line
        strip = r & db.Region(box)
        cx = (box.left + box.right) / 2
        w = [p.bbox().width() * ly.dbu for p in strip.each() if p.bbox().left <= cx <= p.bbox().right]
        out.append(w[0] if w else 0.0)
print(json.dumps(out))
"""


def test_wire_table_matches_the_drawn_layout(tmp_path):
    """The table that layout/wire_resistance.py reads (written beside the GDS) gives the
    cuts and widths drawn: every segment's collector stacks have at least two TopVia1 and
    two TopVia2 cuts, as many as the GDS holds there, and the buses' widths are the
    drawn Metal4's."""
    gds = tmp_path / "ffe_driver.gds"
    run = subprocess.run([_python(), str(ROOT / "layout" / "ffe_driver.py"), str(gds)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    table = json.loads((tmp_path / "ffe_driver.wires.json").read_text())
    nets = table["nets"]
    sys.path.insert(0, str(ROOT / "layout"))
    asks, want = [], []
    for net, side in (("txp", 1), ("txn", -1)):
        for e in nets[net]["edges"]:
            if not e["a"].startswith("rail") or "cuts" not in e:
                continue
            assert e["cuts"]["TopVia1"] >= 2 and e["cuts"]["TopVia2"] >= 2, (net, e)
            y = nets[net]["nodes"][e["a"]]
            for via, (lay, dt) in (("TopVia1", (125, 0)), ("TopVia2", (133, 0))):
                x1, x2 = (5.5, 8.5) if side > 0 else (-8.5, -5.5)
                asks.append(["cuts", lay, dt, x1, y - 3.5, x2, y + 1.5])
                want.append(e["cuts"][via])
    assert len(want) == 2 * 2 * 16
    for net in ("lmainp", "lmainn", "lprep", "lpren", "lpostp", "lpostn"):
        span = [m for e in nets[net]["edges"] if e.get("spread") for m in e["metal"]
                if m[0] == "Metal4"]
        w = max(m[1] for m in span)
        k = [n for n in nets[net]["nodes"] if n.startswith("bus")]
        xs = {"lmainp": -2.0, "lmainn": 2.0, "lprep": 13.6, "lpren": -13.6,
              "lpostp": 12.3, "lpostn": -12.3}[net]
        asks.append(["width", 50, 0, xs - 1.2, -130.3, xs + 1.2, -130.2])
        want.append(w)
        assert len(k) == (16 if net.startswith("lmain") else 8)
    got = subprocess.run([_python(), "-c", COUNT, str(gds), json.dumps(asks)],
                         capture_output=True, text=True, timeout=300)
    assert got.returncode == 0, got.stderr
    counts = json.loads(got.stdout)
    assert counts == pytest.approx(want)


def test_bad_arguments_fail():
    run = subprocess.run([_python(), str(ROOT / "layout" / "ffe_driver.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0


if __name__ == "__main__":
    sys.exit(subprocess.call([sys.executable, "-m", "pytest", "-q", __file__]))
