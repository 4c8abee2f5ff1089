"""carve_mux4's drawn wires (layout/carve_mux4_wires.py) and its via joints.

The wires table that layout/wire_resistance.py turns into resistors: its known answers
(the path from the op load's head to QD0N's collector, 3.40 ohm with the kit's typical
values, 2.86 of it vias) and its agreement with the GDS (the collector stacks' cuts as
drawn). Two cuts on every DC path: every via joint of the drawn cell (Via1 to TopVia2,
the kit's PCells' own included: every joint, so every one that carries DC current) has
at least two cuts, counted from the GDS, and every via level of every edge of the table
(the wires that carry the cell's DC currents) has at least two; the counter itself is
shown to find a single cut on a small synthetic layout. A joint is the cuts of one via
level between the same lower and upper metal shapes that lie within one spacing of one
another (an array at one place); the counter is layout/via_joints.py, which
tests/test_layout_ffe_driver_cuts.py runs on the driver.

Needs KLayout's Python module ($PYTHON_EXE) and the kit ($PDK_ROOT), as
tests/test_layout_carve_mux4.py does.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: layout/carve_mux4.py needs the kit"
import carve_mux4 as M  # noqa: E402
import carve_mux4_wires as CW  # noqa: E402
import via_joints as VJ  # noqa: E402
import wire_resistance as W  # noqa: E402

# the kit's typical values as its technology file writes them (only these are used)
ITF = """
CONDUCTOR TopMetal2 {RPSQ=0.011 }
CONDUCTOR TopMetal1 {RPSQ=0.018 }
CONDUCTOR Metal5 {RPSQ=0.088 }
CONDUCTOR Metal4 {RPSQ=0.088 }
CONDUCTOR Metal3 {RPSQ=0.088 }
CONDUCTOR Metal2 {RPSQ=0.088 }
CONDUCTOR Metal1 {RPSQ=0.110 }
VIA TopVia2 { RPV=1.1 }
VIA TopVia1 { RPV=2.2 }
VIA Via4 { RPV=9 }
VIA Via3 { RPV=9 }
VIA Via2 { RPV=9 }
VIA Via1 { RPV=9 }
"""
SHEET, VIA = W.read_itf(ITF)
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


@pytest.fixture(scope="module")
def table():
    return CW.table(M)


def _edges_from(net_spec):
    net = W.Net("x", net_spec, SHEET, VIA)
    return net


def _tree_ohm(spec, a, b):
    """Series resistance between two nodes of a net's table along its only path (the
    output nets are trees)."""
    return W.distances(_edges_from(spec).edges, a)[b]


def test_op_load_to_qd0n_known_answer(table):
    """The op load's lower head to QD0N's collector: the head's stack (32 cuts of Via1
    to Via4), the Metal5 jumper and 8 TopVia1 into bus A, bus A to slice 0, the
    TopMetal1 riser, 6 TopVia1 and the collector stack (33 cuts of Via4 to Via1)."""
    op = table["nets"]["op"]
    vias = 4 * 9 / 32 + 2.2 / 8 + 2.2 / 6 + 4 * 9 / 33
    assert vias == pytest.approx(2.857, abs=1e-3)
    assert _tree_ohm(op, "rl", "c0") == pytest.approx(3.40, abs=0.01)
    # the nearer slices are less: 1 and 2 beside the jumper, 3 between
    r = {k: _tree_ohm(op, "rl", "c%d" % k) for k in range(4)}
    assert r[2] < r[1] < r[3] < r[0]
    # the mirrored slices are symmetric about the bus's own junction only where it lies
    # on the axis: on's junction is at x -2.9, op's at +2.9
    on = table["nets"]["on"]
    assert _tree_ohm(on, "rl", "c1") < _tree_ohm(on, "rl", "c2")


def test_table_nets_and_devices(table):
    nets = table["nets"]
    assert set(nets) == {"op", "on", "opb", "onb", "vl", "et", "vss", "e0", "e1", "e2",
                         "e3", "cip", "cin", "cqp", "cqn"}
    # the data pairs' collectors (8), the four load halves' lower heads (4), vl's four RCM
    # units and four load heads (8), each pair's two emitters and its steering
    # transistor's collector (12), the steering emitters and the twelve tail collectors
    # on et (16), the tail emitters on vss (12), the eight gate inputs' bases (8)
    att = [(n, r) for n, s in nets.items() for r in s.get("attach", [])]
    places = sum(len(r["nodes"]) if "nodes" in r else 1 for _, r in att)
    assert places == 8 + 4 + 8 + 12 + 16 + 12 + 8
    places_tail = CW.tail_places(M)
    assert sorted(len(v) for v in places_tail.values()) == [6, 6]
    assert {(r, k) for v in places_tail.values() for r, k in v} == {(r, k) for r in range(3)
                                                                     for k in range(4)}


def test_every_edge_of_the_table_has_two_cuts_a_level(table):
    n = 0
    for name, spec in table["nets"].items():
        for e in spec["edges"]:
            for level, cuts in e.get("cuts", {}).items():
                assert level in VIAS, (name, e)
                assert cuts >= M.MIN_CUTS, (name, e["a"], e["b"], level, cuts)
                n += 1
    assert n > 100


def test_resistance_positive_and_networks_joined(table):
    for name, spec in table["nets"].items():
        net = _edges_from(spec)          # fails on a node joined to nothing
        assert all(r > 0 for _, _, r in net.edges), name


SYNTHETIC = r"""
import sys
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("t")
m1, v1, m2 = ly.layer(8, 0), ly.layer(19, 0), ly.layer(10, 0)
def box(li, x1, y1, x2, y2):
    top.shapes(li).insert(db.DBox(x1, y1, x2, y2))
# a joint of two cuts, one of a single cut, and a single cut 5 um from a joint of two
# on the same two shapes (an array at another place)
box(m1, 0, 0, 1, 1); box(m2, 0, 0, 1, 1)
box(v1, 0.1, 0.1, 0.29, 0.29); box(v1, 0.58, 0.1, 0.77, 0.29)
box(m1, 3, 0, 4, 1); box(m2, 3, 0, 4, 1)
box(v1, 3.1, 0.1, 3.29, 0.29)
box(m1, 6, 0, 12, 1); box(m2, 6, 0, 12, 1)
box(v1, 6.1, 0.1, 6.29, 0.29); box(v1, 6.58, 0.1, 6.77, 0.29)
box(v1, 11.6, 0.1, 11.79, 0.29)
# the first joint's Metal2 runs on, in two touching boxes, to a label "a" (text purpose)
box(m2, 1, 0.4, 2, 0.6); box(m2, 2, 0.4, 2.5, 0.6)
top.shapes(ly.layer(10, 25)).insert(db.DText("a", db.DTrans(db.DVector(2.4, 0.5))))
ly.write(sys.argv[1])
"""


def _python():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set: the GDS is read with KLayout's Python module"
    return exe


def test_the_joint_counter_finds_a_single_cut(tmp_path):
    """layout/via_joints.py on a synthetic layout: the joints' cuts and places, the net a
    label names (through touching shapes), a probe's name, and two names on one net."""
    gds = tmp_path / "t.gds"
    run = subprocess.run([_python(), "-c", SYNTHETIC, str(gds)], capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    found = VJ.run(gds, {"b": [["Metal1", 3.5, 0.5]]})
    got = sorted((j["cuts"], j["x"]) for j in found)
    assert [n for n, _ in got] == [1, 1, 2, 2]
    assert sorted(x for n, x in got if n == 1) == pytest.approx([3.195, 11.695])
    assert all(j["via"] == "Via1" and j["landed"] for j in found)
    net = {j["x"]: j["net"] for j in found}
    assert net[0.435] == "a" and net[3.195] == "b"
    assert net[6.435] == net[11.695] and net[6.435].startswith("$")
    with pytest.raises(RuntimeError, match="lies on net a"):
        VJ.run(gds, {"b": [["Metal2", 0.5, 0.5]]})


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("carve") / "carve_mux4.gds"
    run = subprocess.run([_python(), str(ROOT / "layout" / "carve_mux4.py"), str(gds)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return gds


def test_every_via_joint_of_the_drawn_cell_has_two_cuts(drawn):
    joints = VJ.run(drawn)
    assert len(joints) > 800
    single = [j for j in joints if j["cuts"] < 2]
    assert not single, single
    # every cut lies on metal below and above it
    assert all(j["landed"] for j in joints)
    # every level drawn is counted
    assert {j["via"] for j in joints} == set(VIAS)


def test_table_is_written_beside_the_gds_and_matches_it(drawn, table):
    written = json.loads(drawn.with_suffix(".wires.json").read_text())
    assert written == json.loads(json.dumps(table))
    joints = VJ.run(drawn)

    def at(via, x, y):
        near = [j for j in joints
                if j["via"] == via and abs(j["x"] - x) < 0.5 and abs(j["y"] - y) < 0.5]
        assert len(near) == 1, (via, x, y, near)
        return near[0]["cuts"]

    yc = sum(M.COL_STACK) / 2
    for k in range(4):
        for net, xo in (("op", 5.6 - 1.85), ("on", -5.6 - 1.85)):
            edge = next(e for e in written["nets"][net]["edges"] if e["b"] == "c%d" % k)
            x = M.mx(k, xo + 1.85)
            for via in ("Via1", "Via2", "Via3", "Via4"):
                assert edge["cuts"][via] == at(via, x, yc) == 33
        # the steering transistor's emitters to et: 45 Via2 in the GDS and the table
        e = next(e for e in written["nets"]["et"]["edges"] if e["a"] == "s%d" % k)
        assert e["cuts"]["Via2"] == at("Via2", M.mx(k, 0.0), M.YS - 0.0075) == 45
