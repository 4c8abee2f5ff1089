"""layout/wire_resistance.py: the drawn wires' resistance put into an extracted netlist.

Synthetic netlists and tables with known answers; no simulator, no kit (the sheet and
via resistances are given here as the kit's technology file writes them)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wire_resistance as W  # noqa: E402

ITF = """
CONDUCTOR TopMetal2         {THICKNESS=3.0    WMIN=2.0 SMIN=2.0 RPSQ=0.011 }
CONDUCTOR Metal4            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
VIA TopVia2                 { FROM=TopMetal1 TO=TopMetal2  AREA=0.81   RPV=1.1 }
VIA Via3                    { FROM=Metal3    TO=Metal4     AREA=0.0361 RPV=9 }
"""
SHEET, VIA = W.read_itf(ITF)

# the kit's parasitic-wire subcircuit as its resistor library writes it
MODEL_LIB = """
* Parasitic R/C models
.subckt Rparasitic 1 2
.param R=0 w=0 l=0 TC1=0.00353 TC2=0
R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2
.ends Rparasitic
"""
MODEL = W.read_model(MODEL_LIB)

NETLIST = """* test cell
.subckt cell inp out vss
X1 out bus e1 vss npn13g2 nx=1
X2 out bus e2 vss npn13g2 nx=1
X3 bus inp vss rppd l=2u w=0.5u
X4 e1 vss vss rppd l=2u w=0.5u
X5 e2 vss vss rppd l=2u w=0.5u
Cw0 bus vss 3e-15
Cw1 bus e2 1e-15
Cw2 bus out 2e-15
Cw3 out vss 5e-15
.ends cell
"""


def table(**over):
    """bus: root r (the rppd) at y 0, n1 at y 10 (X1's base), n2 at y 20 (X2's base)."""
    bus = {
        "root": "r",
        "nodes": {"r": 0.0, "n1": 10.0, "n2": 20.0},
        "edges": [
            {"a": "r", "b": "n1", "metal": [["Metal4", 0.5, 10.0]], "spread": True},
            {"a": "n1", "b": "n2", "metal": [["Metal4", 0.5, 10.0]], "cuts": {"Via3": 2},
             "spread": True},
        ],
        "attach": [
            {"node": "n1", "model": "npn13g2", "pin": [1], "if": {"2": "e1"}, "count": 1},
            {"node": "n2", "model": "npn13g2", "pin": [1], "if": {"2": "e2"}, "count": 1},
        ],
        "local": {"e2": "n2"},
    }
    bus.update(over)
    return {"nets": {"bus": bus}}


def lines(text, prefix):
    return [ln.split() for ln in text.splitlines() if ln.startswith(prefix)]


def test_itf_values_read():
    assert SHEET["Metal4"] == pytest.approx(0.088)
    assert SHEET["TopMetal2"] == pytest.approx(0.011)
    assert VIA["TopVia2"] == pytest.approx(1.1)
    assert VIA["Via3"] == pytest.approx(9.0)


def test_itf_without_values_fails():
    with pytest.raises(ValueError):
        W.read_itf("DIELECTRIC ox {THICKNESS=1}")


def test_edge_ohm_known_answers():
    # the review's bus: 0.34 um of Metal4, 278 um: 71.95 ohm; one TopVia2 cut 1.1 ohm
    assert W.edge_ohm({"metal": [["Metal4", 0.34, 278.0]]}, SHEET, VIA) == pytest.approx(71.953, rel=1e-4)
    assert W.edge_ohm({"cuts": {"TopVia2": 1}}, SHEET, VIA) == pytest.approx(1.1)
    # two cuts halve, twice the width halves
    assert W.edge_ohm({"cuts": {"Via3": 2}}, SHEET, VIA) == pytest.approx(4.5)
    assert W.edge_ohm({"metal": [["Metal4", 0.68, 278.0]]}, SHEET, VIA) == pytest.approx(35.976, rel=1e-4)


@pytest.mark.parametrize("edge", [
    {"metal": [["Metal9", 1.0, 1.0]]},          # no such layer
    {"cuts": {"Via7": 1}},                       # no such via
    {"cuts": {"Via3": 0}},                       # no cut
    {"metal": [["Metal4", 0.0, 1.0]]},           # no width
    {},                                          # no resistance at all
])
def test_bad_edges_fail(edge):
    with pytest.raises(ValueError):
        W.edge_ohm(dict(edge, a="x", b="y"), SHEET, VIA)


def test_insert_splits_the_net():
    text, s = W.insert(NETLIST, table(), SHEET, VIA)
    res = {(r[1], r[2]): float(r[3]) for r in lines(text, "Rw_")}
    assert res[("bus", "bus_w_n1")] == pytest.approx(0.088 * 10 / 0.5)
    assert res[("bus_w_n1", "bus_w_n2")] == pytest.approx(1.76 + 4.5)
    dev = {r[0]: r[1:5] for r in lines(text, "X")}
    assert dev["X1"][1] == "bus_w_n1"            # base of X1 (emitter e1) at n1
    assert dev["X2"][1] == "bus_w_n2"            # base of X2 (emitter e2) at n2, not n1
    assert dev["X3"][0] == "bus"                 # the rppd stays on the root
    assert s["resistors"] == 2


def test_insert_keeps_and_places_the_capacitance():
    text, _ = W.insert(NETLIST, table(), SHEET, VIA)
    caps = [(c[1], c[2], float(c[3])) for c in lines(text, "C")]
    assert sum(v for *_, v in caps) == pytest.approx(11e-15)
    # the capacitor to e2 (a local net of n2) sits at n2 whole
    assert [c for c in caps if "e2" in c[:2]] == [("bus_w_n2", "e2", pytest.approx(1e-15))]
    # the one to vss is shared by wire length beside each node: r 5, n1 10, n2 5 of 20 um
    to_vss = {c[0]: c[2] for c in caps if c[1] == "vss" and c[0].startswith("bus")}
    assert to_vss["bus"] == pytest.approx(0.75e-15)
    assert to_vss["bus_w_n1"] == pytest.approx(1.5e-15)
    assert to_vss["bus_w_n2"] == pytest.approx(0.75e-15)


def test_second_split_net_gets_its_nearest_node():
    t = table()
    # out split too: root o at y 20 and a node p at y 0; the bus-out capacitor's out end
    # goes to the out node nearest in y to each bus piece
    t["nets"]["out"] = {"root": "o", "nodes": {"o": 20.0, "p": 0.0},
                        "edges": [{"a": "o", "b": "p", "metal": [["TopMetal2", 2.0, 20.0]],
                                   "spread": True}],
                        "attach": [{"node": "p", "model": "npn13g2", "pin": [0],
                                    "if": {"2": "e1"}, "count": 1}], "local": {}}
    text, _ = W.insert(NETLIST, t, SHEET, VIA)
    caps = [(c[1], c[2], float(c[3])) for c in lines(text, "C") if c[0].startswith("Cw2")]
    got = {(a, b): v for a, b, v in caps}
    assert got[("bus", "out_w_p")] == pytest.approx(0.5e-15)      # bus root at y 0
    assert got[("bus_w_n2", "out")] == pytest.approx(0.5e-15)      # n2 at y 20
    assert sum(got.values()) == pytest.approx(2e-15)


def test_nearest_does_not_depend_on_declaration_order():
    a = {"root": "r", "nodes": {"r": 0.0, "n1": 10.0, "n2": 20.0}, "edges": [
        {"a": "r", "b": "n1", "metal": [["Metal4", 1.0, 10.0]], "spread": True},
        {"a": "n1", "b": "n2", "metal": [["Metal4", 1.0, 10.0]], "spread": True}]}
    b = dict(a, nodes={"n2": 20.0, "n1": 10.0, "r": 0.0})
    for spec in (a, b):
        net = W.Net("x", spec, SHEET, VIA)
        assert net.nearest(12.0) == "n1"
        assert net.nearest(19.0) == "n2"


def test_path_ohm():
    assert W.path_ohm(table(), SHEET, VIA, "bus", "n2") == pytest.approx(1.76 + 1.76 + 4.5)


@pytest.mark.parametrize("change, text", [
    (dict(attach=[{"node": "n1", "model": "npn13g2", "pin": [1], "if": {"2": "e9"}}]), NETLIST),
    (dict(attach=[{"node": "n1", "model": "npn13g2", "pin": [1], "count": 1}]), NETLIST),
    (dict(edges=[{"a": "r", "b": "n1", "metal": [["Metal4", 0.5, 10.0]]}]), NETLIST),
    (dict(local={"e2": "n9"}), NETLIST),
    ({}, NETLIST.replace("Cw3 out vss 5e-15", "Cw3 out vss")),
    ({}, NETLIST.replace(".subckt cell inp out vss\n", "")),
    ({}, NETLIST.replace("bus", "b0")),
    ({}, NETLIST.replace("Cw3 out vss 5e-15", "Rw9 bus b1 2.0")),
])
def test_bad_input_fails(change, text):
    """A rule that matches nothing, one that matches twice against its count, a node
    joined to nothing, a local map to no node, a garbled capacitor, no subcircuit, a
    net of the table missing from the netlist, a resistor already on a split net."""
    with pytest.raises(ValueError):
        W.insert(text, table(**change), SHEET, VIA)


def test_main_writes_and_refuses_missing_files(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text(NETLIST)
    wires = tmp_path / "cell.wires.json"
    wires.write_text(json.dumps(table()))
    itf = tmp_path / "typ.itf"
    itf.write_text(ITF)
    out = tmp_path / "out.spice"
    lib = tmp_path / "resistors_mod.lib"
    lib.write_text(MODEL_LIB)
    kit = ["--itf", str(itf), "--model-lib", str(lib)]
    assert W.main([str(net), str(wires), str(out), *kit]) == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("* Written by layout/wire_resistance.py")
    # every wire as the kit's model computes it: typical value, TC1, the corner's scale
    res = lines(out.read_text(), "Rw_")
    assert len(res) == 2
    for r in res:
        assert r[4:] == ["tc1=0.00353", "scale={res_rpara}"], r
    with pytest.raises(SystemExit):
        W.main([str(net), str(tmp_path / "none.json"), str(out), *kit])
    lib.write_text(MODEL_LIB.replace("Rparasitic", "Rother"))
    with pytest.raises(SystemExit):
        W.main([str(net), str(wires), str(out), *kit])


def test_model_read_from_the_library():
    assert MODEL == {"tc1": pytest.approx(0.00353), "tc2": 0.0, "scale": "res_rpara"}
    # a TC2 is written when the model has one
    m = W.read_model(MODEL_LIB.replace("TC2=0", "TC2=1e-6"))
    assert W.resistor_line("Rw_a_0", "a", "a_w_b", 2.5, m) == \
        "Rw_a_0 a a_w_b 2.5 tc1=0.00353 tc2=1e-06 scale={res_rpara}"
    assert W.resistor_line("Rw_a_0", "a", "a_w_b", 2.5, MODEL) == \
        "Rw_a_0 a a_w_b 2.5 tc1=0.00353 scale={res_rpara}"


@pytest.mark.parametrize("lib", [
    MODEL_LIB.replace("R1 1 2 R=r*res_rpara", "R1 1 2 R=r"),      # no scale parameter
    MODEL_LIB.replace("TC1=0.00353 ", ""),                         # no TC1 value
    MODEL_LIB.replace(" TC1=TC1", ""),                             # TC1 not applied
    MODEL_LIB.replace(".ends Rparasitic", ""),                     # no end
])
def test_model_library_changes_fail(lib):
    with pytest.raises(ValueError):
        W.read_model(lib)


def test_the_kits_library_if_present():
    import os
    root = os.environ.get("PDK_ROOT")
    lib = Path(root or "/nonexistent") / W.MODEL_LIB_DEFAULT
    if not lib.is_file():
        pytest.skip("the kit's resistor library is not installed")
    assert W.read_model(lib.read_text()) == MODEL


def test_stacked_layers_in_parallel():
    # Metal3 and Metal4 (88 mohm/sq each) over one another: 44 mohm/sq
    one = W.edge_ohm({"metal": [["Metal3", 1.0, 10.0]]}, SHEET, VIA)
    two = W.edge_ohm({"metal": [["Metal3+Metal4", 1.0, 10.0]]}, SHEET, VIA)
    assert one == pytest.approx(0.88)
    assert two == pytest.approx(0.44)
    # TopMetal2 (11) with Metal3 (88): 1 / (1/11 + 1/88) mohm/sq
    m = W.edge_ohm({"metal": [["TopMetal2+Metal3", 2.0, 4.0]]}, SHEET, VIA)
    assert m == pytest.approx(2.0 / (1 / 0.011 + 1 / 0.088))
    for bad in ("Metal3+Metal9", "Metal3+Metal3"):
        with pytest.raises(ValueError):
            W.edge_ohm({"metal": [[bad, 1.0, 1.0]]}, SHEET, VIA)


PARALLEL = """* identical units
.subckt cell t vss
X1 t vb vss vss npn13g2v nx=8
X2 t vb vss vss npn13g2v nx=8
X3 t vb vss vss npn13g2v nx=8
Cw0 t vss 3e-15
.ends cell
"""


def _units(nodes, count=None):
    rule = {"nodes": nodes, "model": "npn13g2v", "pin": [0], "if": {"1": "vb"}}
    if count is not None:
        rule["count"] = count
    return {"nets": {"t": {"root": "r", "nodes": {"r": 0.0, "u1": 1.0, "u2": 2.0},
                           "edges": [{"a": "r", "b": "u1", "metal": [["Metal3", 1.0, 1.0]]},
                                     {"a": "u1", "b": "u2", "metal": [["Metal3", 1.0, 1.0]]}],
                           "attach": [rule]}}}


def test_identical_units_placed_in_order():
    text, _ = W.insert(PARALLEL, _units(["u1", "r", "u2"]), SHEET, VIA)
    dev = {r[0]: r[1] for r in lines(text, "X")}
    assert dev == {"X1": "t_w_u1", "X2": "t", "X3": "t_w_u2"}


@pytest.mark.parametrize("nodes, count", [(["u1", "u2"], None), (["u1", "u2", "r", "r"], None),
                                          (["u1", "u2", "r"], 2), (["u1", "u9", "r"], None)])
def test_identical_units_must_match_the_list(nodes, count):
    """Fewer or more nodes than units, a count against the list, a node of no net."""
    with pytest.raises(ValueError):
        W.insert(PARALLEL, _units(nodes, count), SHEET, VIA)


def test_a_loop_is_kept():
    t = _units(["u1", "r", "u2"])
    t["nets"]["t"]["edges"].append({"a": "u2", "b": "r", "metal": [["Metal3", 1.0, 2.0]]})
    text, s = W.insert(PARALLEL, t, SHEET, VIA)
    assert s["resistors"] == 3
