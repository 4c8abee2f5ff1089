"""The clock tree's ports as the block benches instantiate it (spice/clk_tree.spice):
four cml_buf, no divider buffer and no Q dummy; the divider on the I retime net.
Deck text only, no simulator (the benches' decks need the leaf netlists of
`make netlists`)."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import carve_mux4_tran as cm  # noqa: E402
import clk_tree_tran as ct  # noqa: E402
import retime_taps_tran as rt  # noqa: E402

TREE = ROOT / "spice" / "clk_tree.spice"
CELLS = ROOT / "build" / "cells"
PORTS = ["iip", "iin", "qip", "qin", "rip", "rin", "cip", "cin", "rqp", "rqn", "cqp", "cqn",
         "vb", "vcc", "vss"]


def tree_ports(text: str) -> list[str]:
    m = re.search(r"^\.subckt clk_tree (.*)$", text, re.M)
    if not m:
        raise ValueError("no .subckt clk_tree")
    return m.group(1).split()


def tree_map(deck: str, ports: list[str]) -> dict[str, str]:
    """port -> net of the deck's one clk_tree instance."""
    insts = re.findall(r"^(x\S+) (.*) clk_tree$", deck, re.M)
    if len(insts) != 1:
        raise ValueError(f"{len(insts)} clk_tree instances")
    nets = insts[0][1].split()
    if len(nets) != len(ports):
        raise ValueError(f"{len(nets)} nets for the {len(ports)} ports of clk_tree")
    return dict(zip(ports, nets))


def divider_clock(deck: str, model: str) -> list[tuple[str, str]]:
    """(ip, in) nets of every instance of `model` in the deck."""
    return [tuple(m.split()[1:3]) for m in re.findall(rf"^(x\S+ .* {model})$", deck, re.M)]


def test_the_tree_has_four_buffers_and_no_divider_port():
    text = TREE.read_text()
    assert tree_ports(text) == PORTS
    body = text.split(".subckt clk_tree", 1)[1]
    bufs = re.findall(r"^(x\S+) (\S+) (\S+) (\S+) (\S+) vb vcc vss cml_buf$", body, re.M)
    assert sorted(b[0] for b in bufs) == ["xbic", "xbir", "xbqc", "xbqr"]
    # each phase drives its retime and carve buffers: I from iip/iin, Q from qip/qin
    drive = {b[0]: (b[1], b[2], b[3], b[4]) for b in bufs}
    assert drive["xbir"] == ("iip", "iin", "rip", "rin")
    assert drive["xbqr"] == ("qip", "qin", "rqp", "rqn")
    assert drive["xbic"][:2] == ("iip", "iin") and drive["xbqc"][:2] == ("qip", "qin")
    assert "cap_cmim" not in body and not re.search(r"\b(dip|din)\b", body)
    # the wire estimates: I's retime net carries the divider's route too
    caps = dict(re.findall(r"^cw(\S+) \S+ vss (\d+)f$", body, re.M))
    assert caps["rip"] == caps["rin"] == "17" and caps["rqp"] == caps["rqn"] == "14"


def test_tree_map_refuses_a_wrong_instance():
    with pytest.raises(ValueError, match="nets for the"):
        tree_map("xtree a b c clk_tree\n", PORTS)
    with pytest.raises(ValueError, match="0 clk_tree instances"):
        tree_map("xtree a b c cml_buf\n", PORTS)
    with pytest.raises(ValueError, match="no .subckt"):
        tree_ports(".subckt cml_buf a b\n")


def _need_netlists(*cells: str) -> None:
    missing = [c for c in cells if not (CELLS / f"{c}.spice").is_file()]
    if missing:
        pytest.fail(f"leaf netlists missing ({', '.join(missing)}): run `make netlists`")


def test_clk_tree_tran_feeds_the_divider_from_the_i_retime_net():
    _need_netlists("bias_gen", "clk_in", "dcc_corr", "cml_buf", "cml_latch", "carve_mux4")
    text = ct.deck("tt", CELLS, TREE)[0]
    m = tree_map(text, PORTS)
    assert (m["rip"], m["rin"], m["rqp"], m["rqn"]) == ("rip", "rin", "rqp", "rqn")
    assert (m["iip"], m["qip"]) == ("icp", "qcp")
    assert divider_clock(text, "cml_div2") == [("rip", "rin")]
    assert not re.search(r"\b(dip|din)\b", text)
    assert "di" not in ct.PINS


def test_retime_taps_tran_feeds_the_divider_from_the_i_retime_net():
    a = [[0, 1] * 4 for _ in range(4)]
    text = rt.deck("tt", 0.0, a, a, CELLS, ROOT / "spice" / "retime_taps.spice")[0]
    m = tree_map(text, PORTS)
    assert (m["rip"], m["rin"], m["cqp"], m["cqn"]) == ("rip", "rin", "cqp", "cqn")
    # the lane's divider on rip/rin; the bench's own data-path divider stays on its source
    divs = divider_clock(text, "cml_div2")
    assert ("rip", "rin") in divs and len(divs) == 2
    assert not re.search(r"\b(dip|din)\b", text)


def test_carve_mux4_tran_loads_the_i_retime_net_with_the_divider():
    _need_netlists("carve_mux4", "cml_latch", "cml_buf", "bias_gen", "dcc_lpf")
    hbts = cm.cell_hbts(CELLS / "carve_mux4.spice")
    streams = [np.array([0, 1, 1, 0] * 4) for _ in range(4)]
    text = cm.deck("tt", streams, 64, CELLS, hbts)[0]
    m = tree_map(text, PORTS)
    assert (m["rip"], m["rin"], m["cip"], m["cqp"]) == ("rip", "rin", "cip", "cqp")
    # the divider's two latch clock pairs: master on rip/rin, slave on rin/rip
    lat = [tuple(ln.split()[3:5]) for ln in text.splitlines() if ln.startswith("xldi")]
    assert sorted(lat) == [("rin", "rip"), ("rip", "rin")]
    assert not re.search(r"\b(dip|din)\b", text)
