"""layout/reduce_pex.py: floating nodes folded, small capacitors moved to ground.

A hand-written netlist with known answers (tests/cases/reduce_pex_small.spice); no
simulator, no kit."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import reduce_pex as R  # noqa: E402

CASE = ROOT / "tests" / "cases" / "reduce_pex_small.spice"
GARBLED = ROOT / "tests" / "cases" / "reduce_pex_garbled.spice"
FF = 1e-15


def caps_of(text):
    """{frozenset(a, b): farads} of the C lines, parallel ones summed."""
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "Cc":
            k = frozenset(t[1:3])
            out[k] = out.get(k, 0.0) + R.spice_number(t[3], ln)
    return out


def pair(a, b):
    return frozenset((a, b))


# By hand. fb (6 fF to vss, 3 to out, 1 to inp; 10 in all) becomes out-vss 3*6/10,
# inp-vss 1*6/10, inp-out 3*1/10. The chain: fc (4 to vss, 1 to fd) goes first, leaving
# fd-vss 3 + 4*1/5 = 3.8; then fd (3.8 to vss, 1 to out) leaves out-vss 3.8*1/4.8.
# Under 0.1 fF and off ground, moved: inp-vcc 0.05 (to inp and to vcc), mid-out 0.099
# (to mid and to out). mid-vss 0.09 is to ground and stays; inp-mid 0.101 stays.
# mid_w-vcc is 0.15 + 0.05, written in both orders.
EXPECT = {
    pair("out", "vss"): (5 + 1.8 + 3.8 / 4.8 + 0.099) * FF,
    pair("inp", "vss"): (2 + 0.6 + 0.05) * FF,
    pair("vcc", "vss"): (10 + 0.05) * FF,
    pair("inp", "out"): 0.3 * FF,
    pair("mid_w", "vcc"): 0.2 * FF,
    pair("mid", "vss"): (0.09 + 0.099) * FF,
    pair("inp", "mid"): 0.101 * FF,
}


def run(text=None, threshold_ff=0.1):
    return R.reduce_netlist(CASE.read_text() if text is None else text, threshold_ff * FF, "vss")


def assert_caps(got, want):
    assert set(got) == set(want)
    for k, v in want.items():
        assert got[k] == pytest.approx(v, rel=1e-5), sorted(k)


def test_known_answers():
    body, st = run()
    assert_caps(caps_of(body), EXPECT)
    assert (st.caps_in, st.caps_out) == (16, 7)
    assert (st.res_in, st.res_out) == (5, 2)
    assert (st.nodes_in, st.nodes_out) == (9, 6)
    assert st.folded == 3
    assert st.folded_farads == pytest.approx((6 + 3 + 1 + 4 + 1 + 3 + 1) * FF)
    assert st.farads_in == pytest.approx(36.54 * FF)
    assert st.share == pytest.approx(sum(EXPECT.values()) / (36.54 * FF))
    assert (st.moved, st.moved_farads) == (2, pytest.approx(0.149 * FF))


def test_devices_ports_and_other_resistors_unchanged():
    body, _ = run()
    lines = body.splitlines()
    src = CASE.read_text().splitlines()
    for ln in src:
        if ln[:1] in "X." or ln.startswith(("Rw0 ", "Rfloat3 ", "*")):
            assert ln in lines, ln
    words = {w for ln in lines if not ln.startswith("*") for w in ln.split()}
    assert not words & {"Rfloat0", "Rfloat1", "Rfloat2", "fb", "fc", "fd"}
    # a capacitor whose value did not change keeps its line; a new pair gets a new name
    assert "Cw15 inp mid 1.01e-16" in lines
    assert any(ln.startswith("Cred0 inp out ") for ln in lines)


def test_threshold_both_sides():
    # 0: nothing moves; the fold alone
    body, st = run(threshold_ff=0)
    got = caps_of(body)
    assert st.moved == 0
    assert got[pair("inp", "vcc")] == pytest.approx(0.05 * FF)
    assert got[pair("mid", "out")] == pytest.approx(0.099 * FF)
    assert got[pair("out", "vss")] == pytest.approx((5 + 1.8 + 3.8 / 4.8) * FF)
    # just over 0.101 fF: inp-mid moves too
    body, st = run(threshold_ff=0.102)
    got = caps_of(body)
    assert pair("inp", "mid") not in got
    assert got[pair("mid", "vss")] == pytest.approx((0.09 + 0.099 + 0.101) * FF)
    assert got[pair("inp", "vss")] == pytest.approx((2 + 0.6 + 0.05 + 0.101) * FF)
    # a capacitor to ground stays at any threshold
    body, _ = run(threshold_ff=100)
    assert caps_of(body)[pair("vcc", "vss")] == pytest.approx((10 + 0.05 + 0.2 + 0.3) * FF)


def test_nodes_in_both_orders():
    swapped = []
    for ln in CASE.read_text().splitlines():
        t = ln.split()
        swapped.append(" ".join([t[0], t[2], t[1], t[3]]) if t and t[0][0] == "C" else ln)
    body, st = run("\n".join(swapped))
    assert_caps(caps_of(body), EXPECT)
    assert st.caps_out == 7


def test_fold_is_exact():
    """With no threshold, the output's capacitance matrix seen from the kept nodes is the
    input's with the floating nodes eliminated (Schur complement), to the written digits."""
    text = CASE.read_text()
    body, _ = run(threshold_ff=0)
    full, red = caps_of(text), caps_of(body)
    nodes = sorted({n for k in full for n in k})
    kept = sorted({n for k in red for n in k})
    assert set(nodes) - set(kept) == {"fb", "fc", "fd"}

    def matrix(cs, names):
        i = {n: k for k, n in enumerate(names)}
        m = np.zeros((len(names), len(names)))
        for k, v in cs.items():
            a, b = sorted(k)
            m[i[a], i[a]] += v
            m[i[b], i[b]] += v
            m[i[a], i[b]] -= v
            m[i[b], i[a]] -= v
        return m

    m = matrix(full, nodes)
    ki = [nodes.index(n) for n in kept]
    fi = [nodes.index(n) for n in nodes if n not in kept]
    schur = m[np.ix_(ki, ki)] - m[np.ix_(ki, fi)] @ np.linalg.solve(m[np.ix_(fi, fi)], m[np.ix_(fi, ki)])
    assert np.allclose(matrix(red, kept), schur, rtol=0, atol=1e-5 * FF)


def test_cli_writes_first_line_and_fails_under_share(tmp_path, capsys):
    out = tmp_path / "small.spice"
    assert R.main([str(CASE), str(out), "--min-share", "50"]) == 0
    text = out.read_text()
    assert text.startswith("* Written by layout/reduce_pex.py from reduce_pex_small.spice: 3 floating")
    assert_caps(caps_of(text), EXPECT)
    assert "58.0 % kept" in capsys.readouterr().out
    # 58 % of the input's capacitance is under the 85 % asked by default: fails, writes nothing
    other = tmp_path / "none.spice"
    with pytest.raises(SystemExit, match="under the 85 % asked"):
        R.main([str(CASE), str(other)])
    assert not other.exists()


def test_garbled_line_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a value: '4e-15x'"):
        R.main([str(GARBLED), str(tmp_path / "g.spice"), "--min-share", "0"])
    assert not (tmp_path / "g.spice").exists()
    for bad, what in (("Cw3 fc vss", "NAME NODE NODE VALUE"),
                      ("Cw3 fc vss -4e-15", "positive"),
                      ("Rw9 mid mid_w", "resistor must be"),
                      ("Cw11 inp vss 1f", "twice"),
                      ("!! inp out", "not an element")):
        text = CASE.read_text().replace("Cw3 fc vss 4e-15", bad)
        with pytest.raises(ValueError, match=what):
            run(text)


def test_structure_fails():
    text = CASE.read_text()
    with pytest.raises(ValueError, match="no complete .subckt"):
        run(text.replace(".ends small", ""))
    with pytest.raises(ValueError, match="second .subckt"):
        run(text + ".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(ValueError, match="no port"):
        R.reduce_netlist(text, 0.1 * FF, "gnd")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        R.main([str(tmp_path / "nothing.spice"), str(tmp_path / "out.spice")])


def test_wire_resistors_with_the_corner_model_kept():
    """layout/wire_resistance.py writes each wire as `Rw... A B OHM tc1=... scale={...}`
    (the kit's parasitic-wire model at the corner): the line stays verbatim, its nodes
    are never folded (mid_w has a holder besides the wire), the capacitors come out as
    with a plain resistor, and a node that only a wire reaches is not floating."""
    wire = "Rw0 mid mid_w 1.5 tc1=0.00353 scale={res_rpara}"
    text = CASE.read_text().replace("Rw0 mid mid_w 1.5", wire)
    body, st = run(text)
    assert wire in body.splitlines()
    assert_caps(caps_of(body), EXPECT)
    assert (st.res_in, st.res_out, st.folded) == (5, 2, 3)
    # a dead end on a wire with a holder and capacitors only: kept, with its wire
    end = "Rw1 mid_w stub 2.5 tc1=0.00353 scale={res_rpara}"
    text2 = text.replace("Rfloat3 mid_w 0 1e15", "Rfloat3 mid_w 0 1e15\n" + end
                         + "\nRfloat4 stub 0 1e15\nCw16 stub vss 1e-15")
    body2, st2 = run(text2)
    assert end in body2.splitlines()
    assert st2.folded == 3
    assert caps_of(body2)[pair("stub", "vss")] == pytest.approx(1 * FF)
