"""Tests of the mismatch-draw order of the duty flow's decks (benches/clkpath.py, "the
mismatch draw"), with no simulator: the instance lists parsed from deck text, the
lane's order in spice/qc_tx.spice, the check that refuses a deck in another order, and
the read-back of drawn parameters (ngspice replaced by a fake log)."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clkpath as cp  # noqa: E402
import lane  # noqa: E402
import spicekit  # noqa: E402
import strongarm_tran as sat  # noqa: E402

# the lane's first leaves, in the order ngspice draws them (docs/failures/
# lane-samples-duty-draw.md): the detector's filters and comparators, its limiters,
# bias_gen, the clock path, the three carve multiplexers
LANE_FIRST = [("xdut.xdet.xlpi", "dcc_lpf"), ("xdut.xdet.xlpq", "dcc_lpf"),
              ("xdut.xdet.xsai", "strongarm"), ("xdut.xdet.xsaq", "strongarm"),
              ("xdut.xdet.xlmi", "dcc_lim"), ("xdut.xdet.xlmq", "dcc_lim"),
              ("xdut.xbias", "bias_gen"), ("xdut.xcki", "clk_in"), ("xdut.xckq", "clk_in"),
              ("xdut.xdcci", "dcc_corr"), ("xdut.xdccq", "dcc_corr"),
              ("xdut.xtree.xbir", "cml_buf"), ("xdut.xtree.xbic", "cml_buf"),
              ("xdut.xtree.xbqr", "cml_buf"), ("xdut.xtree.xbqc", "cml_buf"),
              ("xdut.xcpre", "carve_mux4"), ("xdut.xcmain", "carve_mux4"),
              ("xdut.xcpost", "carve_mux4")]


def path_deck(loads="estimated"):
    return cp.path_deck("* header", "* cells", 1.2, 2.5, 50.0, [(32, 32)], "o.txt", loads)


def test_instances_join_continuations_and_skip_comments_and_control():
    text = """* title
.subckt a p q
x1 p q 0 0 npn13G2 Nx=1
* x9 p q 0 0 npn13G2
x2 p q
+ 0 0 sg13_lv_nmos w='w0 * 2' l = 0.13u ; x8 a comment
.ends a
xtop n1 n2 a
+ m=1
r1 n1 0 1k
.control
xnot n1 n2 a
.endc
.end
"""
    top, defs = cp.instances(text)
    assert defs == {"a": [("x1", "npn13g2"), ("x2", "sg13_lv_nmos")]}
    assert top[0] == ("xtop", "a")
    # a braced expression is a parameter value, never the subcircuit
    with pytest.raises(ValueError, match="no subcircuit"):
        cp.instances("xz {a} {b}\n")
    with pytest.raises(ValueError, match="continuation"):
        cp.instances("+ x1 a b c\n")
    with pytest.raises(ValueError, match="inside"):
        cp.instances(".subckt a p\n.subckt b q\n.ends\n")


def test_flatten_is_depth_first_in_line_order():
    defs = {"w2": [("xa", "npn13g2"), ("xb", "npn13g2")],
            "wn": [("xin", "w2"), ("xc", "npn13g2")]}
    top = [("xfoo", "npn13g2"), ("xw", "w2"), ("xn", "wn"), ("xzz", "rppd")]
    assert cp.flatten(top, defs) == [
        ("xfoo", "npn13g2"), ("xw.xa", "npn13g2"), ("xw.xb", "npn13g2"),
        ("xn.xin.xa", "npn13g2"), ("xn.xin.xb", "npn13g2"), ("xn.xc", "npn13g2"),
        ("xzz", "rppd")]
    with pytest.raises(ValueError, match="nested"):
        cp.flatten([("x", "loop")], {"loop": [("y", "loop")]})


def test_qc_tx_draws_the_duty_flow_s_blocks_first():
    order = cp.lane_draw_order()
    assert order[:len(LANE_FIRST)] == LANE_FIRST
    # retime_taps and the divider come next (the clock-path deck's lane loads)
    nxt = [p.split(".")[1] for p, _ in order[len(LANE_FIRST):len(LANE_FIRST) + 26]]
    assert nxt == ["xret"] * 22 + ["xdiv"] * 4
    # and then the rest of the IP: the whole lane is listed once
    assert len({p for p, _ in order}) == len(order)
    assert ("xdut.xdrv", "ffe_driver") in order and order[-1] == ("xdut.xpadn", "pad_esd")


def test_the_lane_deck_draws_qc_tx_first(tmp_path):
    text = lane.deck("* header", "* cells", 0, 5, 32, 32, 0, tmp_path, 1.2)
    got = cp.draw_order(text)
    want = cp.lane_draw_order()
    assert got[:len(want)] == want
    assert [c for _, c in got[len(want):]] == ["channel14"]      # after the IP


@pytest.mark.parametrize("loads, n", [("estimated", len(LANE_FIRST)),
                                      ("lane", len(LANE_FIRST) + 26)])
def test_path_deck_draws_as_the_lane(loads, n):
    pairs = cp.check_lane_draw(path_deck(loads), "path")
    assert len(pairs) == n
    assert [lp for _, lp in pairs] == [p for p, _ in cp.lane_draw_order()[:n]]
    assert pairs[7] == ("xcki", "xdut.xcki") and pairs[15] == ("xcm0", "xdut.xcpre")
    # the comparators are held in reset, as the logic leaves them between decisions
    d = path_deck(loads)
    assert "rdclk dcc_clk 0 1k" in d and "rdswp dcc_swap 0 1k" in d
    assert not re.search(r"^v\S* dcc_(clk|swap) ", d, re.M)


def test_offset_deck_draws_as_the_lane():
    deck = sat.offset_deck("* header", "* cells", 1.3, 1.2, "o.txt", npairs=2)
    assert cp.check_lane_draw(deck, "offset") == [
        ("xlpi", "xdut.xdet.xlpi"), ("xlpq", "xdut.xdet.xlpq"),
        ("xsai", "xdut.xdet.xsai"), ("xsaq", "xdut.xdet.xsaq")]


def _swap_lines(text: str, a: str, b: str) -> str:
    lines = text.splitlines()
    ia = next(k for k, ln in enumerate(lines) if ln.startswith(a + " "))
    ib = next(k for k, ln in enumerate(lines) if ln.startswith(b + " "))
    lines[ia], lines[ib] = lines[ib], lines[ia]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("a, b", [("xckq", "xdci"),      # cells out of the lane's order
                                  ("xcm0", "xcm1"),      # same cells, other blocks
                                  ("xlmi", "xsai")])
def test_a_deck_in_another_order_is_refused(a, b):
    with pytest.raises(ValueError, match="would not draw"):
        cp.check_lane_draw(_swap_lines(path_deck(), a, b), "path")


def test_an_instance_before_the_detector_is_refused():
    deck = path_deck().replace("xlpi ", "xextra a b 0 0 npn13G2 Nx=1\nxlpi ", 1)
    with pytest.raises(ValueError, match="stands for no instance"):
        cp.check_lane_draw(deck, "path")
    with pytest.raises(ValueError, match="no instance that draws"):
        cp.check_lane_draw("* nothing\nr1 a 0 1k\n", "empty")


def test_detector_lines_are_dcc_det_s_own():
    det = (cp.ROOT / "spice" / "dcc_det.spice").read_text()
    body = det[det.index(".subckt dcc_det"):]
    names = re.findall(r"^(x\S+) ", body, re.M)
    lines = cp.detector_lines()
    assert [ln.split()[0] for ln in lines] == names
    assert names[:4] == ["xlpi", "xlpq", "xsai", "xsaq"]     # the offset deck's blocks first
    assert all(" vss" not in ln and ln.split()[-1] in ("dcc_lpf", "strongarm", "dcc_lim")
               for ln in lines)
    assert "xlmi cip cin ilp iln vb_clk vcc 0 dcc_lim" in lines


NETLIST = """.subckt cella a b
XQ1 a b 0 0 npn13G2 Nx=1
XR1 a b 0 rppd l=1u w=0.5u b=0
XT a 0 ptap1
XS a b cellb
.ends cella
.subckt cellb a b
XM1 a b 0 0 sg13_hv_nmos w=1u l=0.45u
XC1 a b cap_cmim w=5u l=5u
.ends cellb
"""


def test_drawn_probes_name_each_kit_device():
    got = cp.drawn_probes(["x1.xa"], {"x1.xa": "cella"}, NETLIST)
    assert got == [("x1.xa.xq1", "@q.x1.xa.xq1.qnpn13g2[area]"),
                   ("x1.xa.xr1", "@n.x1.xa.xr1.nr1[nsmm_rsh]"),
                   ("x1.xa.xs.xm1", "@n.x1.xa.xs.xm1.nsg13_hv_nmos[delvto]"),
                   ("x1.xa.xs.xc1", "@c.x1.xa.xs.xc1.c1[scale]")]       # no ptap1: no draw
    with pytest.raises(ValueError, match="defines no"):
        cp.drawn_probes(["x1"], {"x1": "cellz"}, NETLIST)
    with pytest.raises(ValueError, match="no kit device"):
        cp.drawn_probes(["x1"], {"x1": "empty"}, ".subckt empty a\nXT a 0 ptap1\n.ends\n")


def test_probe_deck_prints_after_parsing_only():
    exprs = [f"@q.x{k}.qnpn13g2[area]" for k in range(45)]
    deck = cp.probe_deck("* t\nr1 a 0 1k\n.option klu\n.control\ntran 1p 1n\n.endc\n.end\n", exprs)
    lines = deck.splitlines()
    assert "tran 1p 1n" not in deck and lines[-3:] == ["quit", ".endc", ".end"]
    prints = [ln for ln in lines if ln.startswith("print ")]
    assert len(prints) == 3 and sum(len(p.split()) - 1 for p in prints) == 45
    assert ".option klu" in lines and "r1 a 0 1k" in lines
    with pytest.raises(ValueError, match="control"):
        cp.probe_deck("* t\nr1 a 0 1k\n.end\n", exprs)


def test_read_probes_takes_each_value_and_refuses_a_missing_one():
    log = "@q.x1.qnpn13g2[area] = 8.860342e-01\nnoise\n@N.X2.NR1[NSMM_RSH] = -1.5e+00\n"
    got = cp.read_probes(log, ["@q.x1.qnpn13g2[area]", "@n.x2.nr1[nsmm_rsh]"])
    assert got == {"@q.x1.qnpn13g2[area]": 0.8860342, "@n.x2.nr1[nsmm_rsh]": -1.5}
    with pytest.raises(ValueError, match="no value for 1 of 2"):
        cp.read_probes(log, ["@q.x1.qnpn13g2[area]", "@q.x3.qnpn13g2[area]"])


def test_compare_draws_pairs_by_block_and_counts_unequal(tmp_path, monkeypatch):
    """Two decks' kit devices against the lane's, ngspice replaced by logs whose values
    are known: equal except one device of the second deck."""
    net = ".subckt dcc_lpf a b\nXR1P a b 0 rppd l=1u w=0.5u b=0\n.ends\n" \
          ".subckt strongarm a b\nXM1 a b 0 0 sg13_hv_nmos w=1u l=0.45u\n.ends\n"
    deck_a = "* a\nxlpi a b dcc_lpf\n.control\n.endc\n"
    deck_b = "* b\nxlpi a b dcc_lpf\nxsai a b strongarm\n.control\n.endc\n"
    lane_vals = {"@n.xdut.xdet.xlpi.xr1p.nr1[nsmm_rsh]": 0.25,
                 "@n.xdut.xdet.xsai.xm1.nsg13_hv_nmos[delvto]": -3e-3}
    mine = {"a": {"@n.xlpi.xr1p.nr1[nsmm_rsh]": 0.25},
            "b": {"@n.xlpi.xr1p.nr1[nsmm_rsh]": 0.25,
                  "@n.xsai.xm1.nsg13_hv_nmos[delvto]": 3e-3}}        # the other sign

    def fake_run(text, run_dir, name="deck", timeout_s=3600):
        vals = lane_vals if Path(run_dir).name == "lane" else mine[Path(run_dir).name]
        for e in re.findall(r"@\S+", text):
            assert e in vals, e
        return "".join(f"{e} = {v:.6e}\n" for e, v in vals.items())
    monkeypatch.setattr(spicekit, "run", fake_run)
    res = cp.compare_draws("* lane\nxdut qc_tx\n.control\n.endc\n", {"a": deck_a, "b": deck_b},
                           net, tmp_path)
    assert res["a"]["unequal"] == 0 and len(res["a"]["rows"]) == 1
    assert res["b"]["unequal"] == 1
    assert res["b"]["rows"][1] == ("xsai.xm1", "xdut.xdet.xsai.xm1", 3e-3, -3e-3)


def test_sample_header_is_signoff_s_mismatch_header():
    h = cp.sample_header("tt", 5).splitlines()
    assert h[1] == ".option seed=5"
    libs = [ln for ln in h if ln.startswith(".lib")]
    assert sum(ln.endswith("_mismatch") for ln in libs) == 5
    assert [ln for ln in libs if not ln.endswith("_mismatch")][0].endswith("dio_tt")
    for bad in (0, -1, 1.5, True):
        with pytest.raises(ValueError):
            cp.sample_header("tt", bad)


# ------------------------------------------------ ngspice's draw itself (runs ngspice)

def _areas(tmp_path, name, body, probes):
    """The drawn parameters `probes` of a small deck on the kit's mismatch libraries
    (tt, seed 1), read back after parsing; in units of the draw's sigma (HBT area
    agauss(1, 0.1): (area - 1) / 0.1; MOS w agauss(w, 4 nm): (w - 1 um) / 4 nm)."""
    deck = (f"* {name}\n{cp.sample_header('tt', 1)}vc c 0 1\nvb b 0 0.8\n{body}\n"
            ".control\n.endc\n.end\n")
    exprs = [e for e, _ in probes]
    vals = cp.read_probes(spicekit.run(cp.probe_deck(deck, exprs), tmp_path / name, name=name),
                          exprs)
    return [round((vals[e] - nom) / sig, 4) for e, (nom, sig) in probes]


def _q(name):
    return (f"@q.{name}.qnpn13g2[area]", (1.0, 0.1))


def test_ngspice_draws_device_after_device_in_flattened_order(tmp_path):
    """The mechanism the duty flow's decks rely on (ngspice-45, the kit's mismatch
    libraries): one sequence from the seed, one draw an HBT, 24 a MOS (every .if branch
    of its subcircuit), in the flattened instance order; no name, level or plain
    element counts; a top-level .param draws where a line uses it, anew at each use."""
    hbt = "c b 0 0 npn13G2 Nx=1"
    seq = _areas(tmp_path, "seq", "\n".join(f"xd{k} {hbt}" for k in range(27)),
                 [_q(f"xd{k}") for k in range(27)])
    assert len(set(seq)) == 27                          # 27 different draws
    # a MOS first: it takes draws 1..4 for w, l, delvto, factuo and 24 in all
    got = _areas(tmp_path, "mos", f"xm c b 0 0 sg13_lv_nmos w=1u l=0.13u\nxa {hbt}\nxb {hbt}",
                 [("@n.xm.nsg13_lv_nmos[w]", (1e-6, 4e-9)), _q("xa"), _q("xb")])
    assert got[0] == pytest.approx(seq[0], abs=2e-3) and got[1:] == seq[24:26]
    # other names, a level of hierarchy, plain elements: the same; the .param, written
    # first, draws at its use (rp), between xfoo and xw
    body = (f".param ptop='agauss(0, 1, 1)'\n.subckt wrap c b\nxin {hbt}\nxin2 {hbt}\n.ends\n"
            f"xfoo {hbt}\nr1 c x 1k\nc1 x 0 1f\ne1 y 0 c 0 1\nrp c 0 r='1k*(2+ptop)'\n"
            f"xw c b wrap\nxzz {hbt}\nrq c 0 r='1k*(2+ptop)'")
    got = _areas(tmp_path, "levels", body,
                 [_q("xfoo"), ("@rp[resistance]", (2e3, 1e3)), _q("xw.xin"), _q("xw.xin2"),
                  _q("xzz"), ("@rq[resistance]", (2e3, 1e3))])
    assert got == seq[:6]



# ------------------------------------------------ the cold start (thermal nodes)

def test_thermal_nodes_of_every_hbt_under_the_leaves():
    deck = "* d\nxa n1 n2 cella\nxb n1 n2 cellb\n"
    assert cp.thermal_nodes(deck, NETLIST) == ["xa.xq1.t"]        # cellb holds no HBT
    assert cp.thermal_nodes(deck, "* no subcircuit: deck text only") == []
    with pytest.raises(ValueError, match="defines no cellz"):
        cp.thermal_nodes("* d\nxa n1 n2 cellz\n", NETLIST)
    with pytest.raises(ValueError, match="no HBT"):
        cp.thermal_nodes("* d\nxb n1 n2 cellb\n", NETLIST)


def test_cold_start_lines_hold_each_node_until_t0():
    lines = cp.cold_start_lines(["xa.xq1.t", "xb.xq2.t"])
    src = [ln for ln in lines if ln.startswith("vthc ")]
    assert src == ["vthc thc 0 pwl(0 1 1e-13 0)"]           # on at the operating point only
    assert ".model thsw sw vt=0.5 vh=0 ron=1m roff=1e15" in lines
    assert [ln for ln in lines if ln.startswith("sth")] == [
        "sth0 xa.xq1.t 0 thc 0 thsw", "sth1 xb.xq2.t 0 thc 0 thsw"]
    assert cp.cold_start_lines([]) == []


def test_path_deck_starts_every_hbt_cold():
    cells = ("dcc_lpf", "strongarm", "dcc_lim", "bias_gen", "clk_in", "dcc_corr", "cml_buf",
             "carve_mux4")
    net = "".join(f".subckt {c} a b\nXQ1 a b 0 0 npn13G2v Nx=1\nXR1 a b 0 rppd l=1u w=1u b=0\n"
                  ".ends\n" for c in cells)
    d = cp.path_deck("* header", net, 1.2, 2.5, 50.0, [(32, 32)], "o.txt")
    sw = re.findall(r"^sth\d+ (\S+) 0 thc 0 thsw$", d, re.M)
    leaves = [p for p, _ in cp.draw_order(d)]
    assert sw == [f"{p}.xq1.t" for p in leaves] and len(sw) == 18
    assert d.index("vthc ") < d.index(".control")
    d = cp.path_deck("* header", net, 1.2, 2.5, 50.0, [(32, 32)], "o.txt", cold=False)
    assert "sth" not in d and "thsw" not in d
