"""The netlist reading behind the clock-path benches' stress probes (benches/clk_tree_tran.py)
and the loop break of benches/bias_gen_ac.py, on small netlists with known answers."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_gen_ac  # noqa: E402
import clk_tree_tran as ct  # noqa: E402
import spicekit  # noqa: E402

NET = """* two levels
.subckt buf ip in op on vb vcc vss
XQ1 xn ip ec vss npn13G2v Nx=1 El=2.5
XQ2 xp in ec vss npn13G2v Nx=1 El=2.5
XQ3A ec vb es vss npn13G2v Nx=8 El=1
XR3 es vss vss rppd w=0.5e-6 l=3.62e-6 m=8 b=0
XQ4 vcc xp
+ op vss npn13G2 Nx=1
C1 xp vss 3f
.ends
.subckt tree a b c d vb vcc vss
xb1 a b c d vb vcc vss buf
xcd a vss cap_cmim w=3e-6 l=3e-6 m=1
.ends tree
"""


def test_flattening_names_ports_and_internal_nets():
    cells = ct.subckts(NET)
    assert cells["buf"][0] == ["ip", "in", "op", "on", "vb", "vcc", "vss"]
    devs = ct.hbts(cells, "tree")
    assert [d[0] for d in devs] == ["xb1.xq1", "xb1.xq2", "xb1.xq3a", "xb1.xq4"]
    # port nets take the instance's nets, internal ones the instance path
    assert devs[0] == ("xb1.xq1", "npn13g2v", "xb1.xn", "a", "xb1.ec")
    assert devs[1][3] == "b"
    assert devs[2][2:] == ("xb1.ec", "vb", "xb1.es")
    # the continuation line is joined: collector vcc, base xp, emitter the port c
    assert devs[3] == ("xb1.xq4", "npn13g2", "vcc", "xb1.xp", "c")


def test_port_order_is_kept_not_sorted():
    # swapping the instance's first two nets swaps the pair's bases
    cells = ct.subckts(NET.replace("xb1 a b c d", "xb1 b a c d"))
    devs = ct.hbts(cells, "tree")
    assert devs[0][3] == "b" and devs[1][3] == "a"


def test_garbled_netlists_raise():
    with pytest.raises(ValueError):
        ct.subckts("+ a continuation first\n")
    with pytest.raises(ValueError):
        ct.hbts(ct.subckts(NET), "no_such_cell")
    bad_pins = NET.replace("XQ1 xn ip ec vss npn13G2v", "XQ1 xn ip npn13G2v")
    with pytest.raises(ValueError):
        ct.hbts(ct.subckts(bad_pins), "buf")
    bad_ports = NET.replace("xb1 a b c d vb vcc vss buf", "xb1 a b c d vb vcc buf")
    with pytest.raises(ValueError):
        ct.hbts(ct.subckts(bad_ports), "tree")


BIAS = """.subckt bias_gen iref en vb_clk vb_dat vb_drv vcc vss
XQR iref vbm er vss npn13G2v Nx=1 El=1
XQF cf iref vbm vss npn13G2v Nx=1 El=2.5
.ends
"""


def test_loop_break_moves_only_the_reference_base():
    out = bias_gen_ac.broken(BIAS)
    assert ".subckt bias_gen_brk iref en vb_clk vb_dat vb_drv vcc vss vbm qrb" in out
    assert "XQR iref qrb er vss" in out
    assert "XQF cf iref vbm vss" in out          # the helper keeps its emitter on vbm


def test_loop_break_refuses_a_netlist_it_cannot_break():
    with pytest.raises(spicekit.SpiceError):
        bias_gen_ac.broken(BIAS.replace("XQR iref vbm", "XQR iref vbx"))
    with pytest.raises(spicekit.SpiceError):
        bias_gen_ac.broken(BIAS.replace(".subckt bias_gen ", ".subckt other "))
