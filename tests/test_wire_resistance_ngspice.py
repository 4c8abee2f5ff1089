"""layout/wire_resistance.py's wire resistors in ngspice at each sign-off corner.

One wire written by the script (a 100 um x 1 um Metal3 run and two Via3 cuts: 8.8 + 4.5 =
13.3 ohm typical, from the technology file's values as given here) inside a small cell,
with the kit's own resistor library read for the model, under the corner's model lines
(benches/spicekit.py's header: cornerRES.lib's res_typ, res_wcs or res_bcs and the
corner's .temp, as signoff's header has them). 1 mA through it; the voltage across reads
its resistance. Known answers: 13.3 ohm at 27 C (ngspice's TNOM is 27 C: the typical
value stands at 27 C), x (1 + 0.00353 x 73) = 1.2577 at 100 C (+25.8 %), x 0.9047 at 0 C,
and the same as the kit's Rparasitic called with R = 13.3 in the same deck. Needs
ngspice and the kit ($PDK_ROOT); about a second a corner.
"""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import wire_resistance as W  # noqa: E402
import spicekit  # noqa: E402

ITF = """
CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
VIA Via3                    { FROM=Metal3    TO=Metal4     AREA=0.0361 RPV=9 }
"""
CELL = """* one wire
.subckt onewire a b vss
X1 b a vss rppd l=2u w=0.5u b=0
Cw0 a vss 1e-15
.ends onewire
"""
TABLE = {"nets": {"a": {"root": "p", "nodes": {"p": 0.0, "q": 100.0},
                        "edges": [{"a": "p", "b": "q", "metal": [["Metal3", 1.0, 100.0]],
                                   "cuts": {"Via3": 2}}],
                        "attach": [{"node": "q", "model": "rppd", "pin": [1], "count": 1}]}}}
R_TYP = 13.3
# corner: (temperature C, factor on the typical value: 1 + TC1 (T - 27), res_rpara 1.0)
CORNERS = {"tt": (27, 1.0), "ss_hot": (100, 1 + 0.00353 * 73),
           "ss_cold": (0, 1 - 0.00353 * 27), "ff_cold": (0, 1 - 0.00353 * 27)}


def _kit_lib():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's resistor library is needed"
    lib = Path(root) / W.MODEL_LIB_DEFAULT
    assert lib.is_file(), f"{lib} is missing"
    return lib


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_wire_reads_the_corners_value(corner, tmp_path):
    model = W.read_model(_kit_lib().read_text())
    sheet, via = W.read_itf(ITF)
    text, s = W.insert(CELL, TABLE, sheet, via, model)
    assert s["resistors"] == 1
    wire = [ln for ln in text.splitlines() if ln.startswith("Rw_")]
    assert wire == ["Rw_a_0 a a_w_q 13.3 tc1=0.00353 scale={res_rpara}"]
    deck = "\n".join([
        f"* wire resistance at {corner}",
        spicekit.header(corner).rstrip(),
        text.rstrip(),
        "x1 a b 0 onewire",
        "rb b 0 1meg",
        "ia 0 a dc 1m",
        "* the kit's own parasitic-wire model with the same typical value",
        f"xk k 0 Rparasitic R={R_TYP}",
        "ik 0 k dc 1m",
        ".control",
        "set num_threads=1",
        "op",
        "let rwire = (v(a) - v(x1.a_w_q)) / 1m",
        "let rkit = v(k) / 1m",
        "print rwire rkit",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = spicekit.run(deck, tmp_path, "wire")
    f = spicekit.figures(log)
    temp, factor = CORNERS[corner]
    assert f["rwire"] == pytest.approx(R_TYP * factor, rel=1e-5), (corner, temp)
    assert f["rkit"] == pytest.approx(f["rwire"], rel=1e-6)
    if corner == "ss_hot":
        assert f["rwire"] / R_TYP - 1 == pytest.approx(0.2577, abs=5e-4)
