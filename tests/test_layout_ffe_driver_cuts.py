"""Two cuts on every DC path of the drawn ffe_driver: every via joint (Via1 to TopVia2, the
kit's PCells' own included) on a net that carries DC current has at least two cuts, counted
in a GDS that layout/ffe_driver.py builds here, by layout/via_joints.py (a joint is the cuts
of one via level between the same two metal shapes within one spacing of one another; the
counter's known-answer test is in tests/test_layout_carve_mux4_wires.py). The wires table
that the extraction's resistance comes from gives the cuts the GDS holds at the base stubs,
the level-shift sinks' taps and the MIM tabs.

Each joint's net comes from the counter's extraction of the metal stack: the ports by their
labels, every other net by a point on its metal that layout/ffe_driver.py writes beside the
GDS (ffe_driver.probes.json). Every joint must be on a named net, and every net in one of
the two classes below; a net in neither fails the test until it is classed.

Nets that carry DC current (two cuts on every joint, whatever the joint's own branch feeds):
  vcc, vss, vdd           supplies (vdd feeds the inverters only, and is held to two cuts
                          as a supply)
  vb                      the tails', sinks' and vgh units' base line
  vgh, vghc, ghe          vgh and its generator (RGH, QGHA QGHB, RGC, RGE): the latches'
                          keepers and CGH hang on vgh too
  txp, txn                the collectors of the pairs and the termination
  em<k>, ea<k>            the pairs' emitters down to the switches' drains
  tc<k>, te<k>            the switches' sources to the tails' collectors; the tails'
                          emitters to RE
  lmainp .. lpostn        the base nets: RD's lower head, the bases, RLC's left head
  sc_*, se_*              the level-shift sinks' collectors (RLC's right head) and emitters
  mainp .. postn          the tap inputs: RPU's and RD's lower heads (the sinks' current)
Nets that carry none (single cuts allowed):
  gm<k>, ga<k>            a switch's gate (MSM, MSA), a gate MIM's top plate (CKM, CKA), the
                          other keeper's gate and the latch's drains (MLM and MKM, MLA and
                          MKA): a static CMOS node, no current at rest
  tb<k>                   the inverter's drains into MLA's gate
  ffe_pre<k>, ffe_post<k> the static code inputs: MOS gates only (MLM, MINN, MINP)

Needs KLayout's Python module ($PYTHON_EXE) and the kit ($PDK_ROOT), as
tests/test_layout_ffe_driver.py does.
"""
import collections
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: layout/ffe_driver.py needs the kit"
import ffe_driver as D  # noqa: E402
import ffe_driver_seg as S  # noqa: E402
import via_joints as VJ  # noqa: E402

DC = (r"vcc|vss|vdd|vb|vgh|vghc|ghe|txp|txn|(em|ea|tc|te)\d+|l(main|pre|post)[pn]"
      r"|s[ce]_(main|pre|post)[pn]|(main|pre|post)[pn]")
NO_DC = r"(gm|ga|tb)\d+|ffe_(pre|post)\d"
BASES = ["lmainp", "lmainn", "lprep", "lpren", "lpostp", "lpostn"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: layout/ffe_driver.py needs KLayout's Python module"
    gds = tmp_path_factory.mktemp("driver") / "ffe_driver.gds"
    run = subprocess.run([exe, str(ROOT / "layout" / "ffe_driver.py"), str(gds)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    probes = json.loads(Path(D.wires_path(str(gds), "probes")).read_text())
    table = json.loads(Path(D.wires_path(str(gds))).read_text())
    return {"joints": VJ.run(gds, probes), "table": table, "probes": probes}


def _dc(net):
    if re.fullmatch(DC, net):
        return True
    assert re.fullmatch(NO_DC, net), "net %s is in neither class of the docstring" % net
    return False


def test_every_joint_is_on_a_named_and_classed_net(drawn):
    joints = drawn["joints"]
    assert len(joints) > 2500
    assert all(j["landed"] for j in joints)
    nets = {j["net"] for j in joints}
    unnamed = sorted(n for n in nets if n is None or n.startswith("$"))
    assert not unnamed, unnamed
    # every probe named a net that has joints, and each class of the docstring is there
    assert set(drawn["probes"]) <= nets
    for group, count in ((r"em\d+", 16), (r"ea\d+", 16), (r"tc\d+", 16), (r"te\d+", 16),
                         (r"gm\d+", 16), (r"ga\d+", 16), (r"tb\d+", 16), (r"ffe_pre\d", 8),
                         (r"ffe_post\d", 8)):
        assert sum(1 for n in nets if re.fullmatch(group, n)) == count, group
    for n in ["vcc", "vss", "vdd", "vb", "vgh", "vghc", "ghe", "txp", "txn"] + BASES:
        assert n in nets, n
    assert sum(1 for n in nets if re.fullmatch(r"s[ce]_\w+", n)) == 12
    assert sum(1 for n in nets if _dc(n)) == 16 * 4 + 9 + 6 + 12 + 6


def test_every_joint_on_a_dc_net_has_two_cuts(drawn):
    single = [j for j in drawn["joints"] if j["cuts"] < 2 and _dc(j["net"])]
    assert not single, single
    # the single cuts left are the gates' and plates' only (432 of them as drawn)
    left = collections.Counter(re.sub(r"\d+$", "", j["net"]) for j in drawn["joints"]
                               if j["cuts"] < 2)
    assert set(left) <= {"gm", "ga", "tb", "ffe_pre", "ffe_post"}, left


def _at(joints, via, x, y):
    near = [j for j in joints if j["via"] == via and abs(j["x"] - x) < 0.3
            and abs(j["y"] - y) < 0.3]
    assert len(near) == 1, (via, x, y, near)
    return near[0]


def test_the_wires_table_gives_the_drawn_cuts(drawn):
    """The base buses' edges in the table (the base stubs' Via3, the line to each sink's
    RLC with its Via3 and RLC's head stack, the MIM tab's Via4) hold the cuts of the
    joints at those places in the GDS, on that net."""
    joints, nets = drawn["joints"], drawn["table"]["nets"]
    ys = {k: -i * S.PITCH for i, k in enumerate(D.ORDER)}
    xl = D.RLC_X - D.RLC_L
    n = 0
    for net in BASES:
        spec = nets[net]
        side = -1 if net in ("lmainp", "lpren", "lpostn") else 1
        for e in spec["edges"]:
            if re.fullmatch(r"bus\d+", e["a"]) and re.fullmatch(r"b\d+", e["b"]):
                k = int(e["b"][1:])
                stub = (S.main_stub(side) if net.startswith("lmain") else S.alt_stub(k, side))
                x1, y1, x2, y2 = S.base_via_box(net, stub, ys[k])
                j = _at(joints, "Via3", (x1 + x2) / 2, (y1 + y2) / 2)
                assert j["net"] == net and e["cuts"]["Via3"] == j["cuts"] >= 2, (net, k, j)
                n += 1
        line = next(e for e in spec["edges"] if e["a"] == "rls" and e["b"] == "rlc")
        y = spec["nodes"]["rls"]
        fx = sum(S.BUS_FEED[net]) / 2
        j = _at(joints, "Via3", fx, y)
        assert j["net"] == net and line["cuts"]["Via3"] == j["cuts"] >= 2, (net, j)
        for via in ("Via1", "Via2"):
            j = _at(joints, via, xl - 0.54, y)
            assert j["net"] == net and line["cuts"][via] == j["cuts"] >= 2, (net, via, j)
        tab = next(e for e in spec["edges"] if e["a"] == "plate")
        assert tab["cuts"]["Via4"] == _at(joints, "Via4", fx, spec["nodes"]["tab"])["cuts"]
    assert n == 2 * 16 + 4 * 8
