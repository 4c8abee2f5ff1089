"""Tests of the inner-VBC helpers of the HBT CML block benches (benches/cmlbench.py):
grouping a deck's HBTs by cell and device group, and judging the worst of each group
against its corner's limit, on small netlists and synthetic waveforms; no simulator."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clk_tree_tran as ct  # noqa: E402
import cmlbench as cb  # noqa: E402

NET = """* a latch-like leaf, a level of two, and a cell with no group table
.subckt cml_latch dp dn ckp ckn qp qn vb vcc vss
XQ1 qn dp et vss npn13G2 Nx=1
XQ2 qp dn et vss npn13G2 Nx=1
XQ5 et ckp ec vss npn13G2 Nx=1
XQ7 ec vbl vss vss npn13G2v Nx=8 El=1
XR1 vcc qp vss rppd w=1e-6 l=2.63e-6 m=1 b=0
.ends
.subckt pair2 a b c d e f vb vcc vss
xl1 a b c d e f vb vcc vss cml_latch
xl2 e f d c a b vb vcc vss cml_latch
.ends
.subckt other a vss
XQZ a a vss vss npn13G2 Nx=1
.ends
"""
TOP = [["x1", "p", "n", "cp", "cn", "op", "on", "vb", "vcc", "0", "pair2"],
       ["xo", "z", "0", "other"],
       ["xq", "c", "b", "e", "0", "npn13G2", "Nx=1"]]


def cells():
    return ct.subckts(NET)


def test_devices_are_flattened_and_grouped():
    devs = cb.inner_devices(cells(), TOP, keep={"cml_latch"})
    assert list(devs) == ["x1.xl1.xq1", "x1.xl1.xq2", "x1.xl1.xq5", "x1.xl1.xq7",
                          "x1.xl2.xq1", "x1.xl2.xq2", "x1.xl2.xq5", "x1.xl2.xq7"]
    assert devs["x1.xl2.xq2"] == ("npn13g2", "cml_latch", "data", "npn13G2")
    assert devs["x1.xl1.xq5"][2] == "clock"
    assert devs["x1.xl1.xq7"] == ("npn13g2v", "cml_latch", "tail", "npn13G2v_tail")
    # the bench's own HBT (xq, straight in the deck) and the unkept cell are left out
    assert not any(p.startswith(("xq", "xo")) for p in devs)


def test_a_kept_cell_without_a_table_or_group_fails():
    with pytest.raises(ValueError, match="no device groups"):
        cb.inner_devices(cells(), TOP)                      # keeps `other` too
    bad = ct.subckts(NET.replace("XQ5 et ckp", "XQ9 et ckp"))
    with pytest.raises(ValueError, match="no device group"):
        cb.inner_devices(bad, TOP, keep={"cml_latch"})
    wrong = ct.subckts(NET.replace("XQ7 ec vbl vss vss npn13G2v", "XQ7 ec vbl vss vss npn13G2"))
    with pytest.raises(ValueError, match="takes npn13G2v_tail"):
        cb.inner_devices(wrong, TOP, keep={"cml_latch"})
    ports = ct.subckts(NET.replace("xl2 e f d c a b vb vcc vss", "xl2 e f d c a b vb vcc"))
    with pytest.raises(ValueError, match="ports"):
        cb.inner_devices(ports, TOP, keep={"cml_latch"})
    with pytest.raises(ValueError, match="no HBT"):
        cb.inner_devices(cells(), TOP, keep={"cml_mux2"})


def test_the_real_group_tables_hold_every_name_once():
    # each pattern set of the tables: the cells' instance names (cells/*.sch) fall in one group
    names = {"cml_latch": "XQ1 XQ2 XQ3 XQ4 XQ5 XQ6 XQ7 XQR XQD",
             "cml_buf": "XQ1 XQ2 XQ3A XQ3B XQ4 XQ5 XQ6A XQ6B XQ7A XQ7B",
             "dcc_corr": "XQA1 XQTAA XQCN1 XQCP2 XQDN0 XQDP5 XQDPX XQB2 XQTBD XQEP XQSPA XQSNB",
             "bias_gen": "XQR XQF XQDI XQS"}
    import re
    for cell, ns in names.items():
        for n in ns.split():
            hits = [g for g, _, pat in cb.INNER_GROUPS[cell] if re.fullmatch(pat, n, re.I)]
            assert len(hits) == 1, (cell, n, hits)


T = np.linspace(0.0, 4e-9, 4001)


def bump(t0, peak, base=-0.3, width=50e-12):
    return base + (peak - base) * np.clip(1 - np.abs(T - t0) / width, 0, None)


DEVS = {"x1.xq1": ("npn13g2", "cml_latch", "data", "npn13G2"),
        "x2.xq1": ("npn13g2", "cml_latch", "data", "npn13G2"),
        "x1.xq7": ("npn13g2v", "cml_latch", "tail", "npn13G2v_tail")}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_of_each_group_against_its_corner_limit(order):
    waves = {"x1.xq1": bump(1e-9, 0.30), "x2.xq1": bump(3e-9, 0.42), "x1.xq7": bump(2e-9, 0.50)}
    keys = list(DEVS)
    devs = {keys[i]: DEVS[keys[i]] for i in order}
    j = cb.inner_judge(T, waves, devs, "ss_hot")
    dev, v, tw, lim, m = j["groups"]["cml_latch_data"]
    assert dev == "x2.xq1" and v == pytest.approx(0.42) and tw == pytest.approx(3e-9, abs=1e-12)
    assert lim == 0.37 and m == pytest.approx(-0.05)          # 50 mV over at ss_hot
    assert j["groups"]["cml_latch_tail"][3:] == pytest.approx((0.45, -0.05))
    assert j["margin_min"] == pytest.approx(-0.05) and j["ok"] == 0
    # the same waveforms at tt are within 0.55 and 0.57 V
    j = cb.inner_judge(T, waves, devs, "tt")
    assert j["groups"]["cml_latch_data"][4] == pytest.approx(0.13)
    assert j["ok"] == 1


def test_window_and_printed_lines():
    waves = {"x1.xq1": bump(0.2e-9, 0.9) + 0.0, "x2.xq1": bump(3e-9, 0.2), "x1.xq7": bump(2e-9, 0.1)}
    j = cb.inner_judge(T, waves, DEVS, "tt", t_from=1e-9)
    assert j["groups"]["cml_latch_data"][:2] == ("x2.xq1", pytest.approx(0.2))
    lines = cb.inner_lines(j, prefix="op_")
    assert "op_vbci_cml_latch_data_max_v = 0.2" in lines
    assert "op_vbci_cml_latch_data_limit_v = 0.55" in lines
    assert "op_vbci_cml_latch_data_device: x2.xq1" in lines
    assert lines[-1] == "op_inner_vbc_ok = 1"


def test_missing_or_bad_input_fails():
    waves = {"x1.xq1": bump(1e-9, 0.3), "x2.xq1": bump(3e-9, 0.4)}
    with pytest.raises(ValueError, match="no inner-VBC waveform"):
        cb.inner_judge(T, waves, DEVS, "tt")
    waves["x1.xq7"] = bump(2e-9, 0.1)
    with pytest.raises(ValueError, match="corner"):
        cb.inner_judge(T, waves, DEVS, "fs_hot")
    waves["x1.xq7"] = np.full_like(T, np.nan)
    with pytest.raises(ValueError):
        cb.inner_judge(T, waves, DEVS, "tt")


def test_wrdata_lines_and_read_back(tmp_path):
    devs = {f"x{k}.xq1": DEVS["x1.xq1"] for k in range(5)}
    saves, ctl, chunks = cb.inner_wrdata(devs, per_file=2)
    assert saves[0] == ".save all" and saves[1] == ".save @q.x0.xq1.qnpn13g2[vbc]"
    assert len(ctl) == 3 and ctl[2] == "wrdata vbci_2.txt @q.x4.xq1.qnpn13g2[vbc]"
    t = np.array([0.0, 1e-12, 2e-12])
    for fname, part in chunks:
        rows = [" ".join(f"{x:.6e} {0.1 * k + x * 1e10:.6e}" for k, _ in enumerate(part)) for x in t]
        (tmp_path / fname).write_text("\n".join(rows) + "\n")
    w = cb.inner_read(tmp_path, chunks)
    assert list(w)[0] == "time" and set(devs) <= set(w)
    assert w["x1.xq1"][2] == pytest.approx(0.1 + 0.02)
    # a file with another time axis, and a missing file, fail
    (tmp_path / chunks[1][0]).write_text("\n".join(
        f"{x:.6e} 0.0 {x:.6e} 0.0" for x in (0.0, 1e-12, 3e-12)) + "\n")
    with pytest.raises(ValueError, match="time axis"):
        cb.inner_read(tmp_path, chunks)
    (tmp_path / chunks[1][0]).unlink()
    with pytest.raises(ValueError):
        cb.inner_read(tmp_path, chunks)
