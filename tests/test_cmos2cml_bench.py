"""benches/cmos2cml_tran.py without a simulator: its PRBS7, the deck's source, load and
bit count, the lv-device measurement lines, and the cell's tail written as whole bias
units (tail devices and emitter resistors in step)."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cmos2cml_tran as cc  # noqa: E402

NETLIST = ROOT / "build" / "cells" / "cmos2cml.spice"


def test_prbs7_is_maximal_and_starts_from_its_seed():
    bits = cc.prbs7(254)
    assert bits[:127] == bits[127:]                      # period 127
    # and no shorter one
    assert all(bits[:127] != bits[k:k + 127] for k in range(1, 127))
    assert sum(bits[:127]) == 64                         # 64 ones, 63 zeros
    assert bits[:7] == [1] * 7                           # seed 1111111 comes out first
    # known answer: x^7 + x^6 + 1 from all ones (each bit the XOR of the bits 7 and 6 back)
    assert "".join(map(str, bits[:40])) == "1111111000000100000110000101000111100100"
    assert cc.prbs7(10, seed=0x01)[:7] == [0] * 6 + [1]


def _need_netlists() -> None:
    missing = [c for c in ("cmos2cml", "cml_latch") if not (NETLIST.parent / f"{c}.spice").is_file()]
    if missing:
        pytest.fail(f"leaf netlists missing ({', '.join(missing)}): run `make netlists`")


def test_deck_drives_through_50_ohm_into_a_latch_load():
    _need_netlists()
    text, bits, _, _ = cc.deck("tt")
    assert len(bits) == cc.NBITS + 2 * cc.RUNS + 4
    assert bits[cc.NBITS:cc.NBITS + cc.RUNS] == [1] * cc.RUNS
    assert bits[cc.NBITS + cc.RUNS:cc.NBITS + 2 * cc.RUNS] == [0] * cc.RUNS
    assert "ra ag a 50" in text.splitlines()
    assert re.search(r"^xdut a yp yn vb vcc vdd 0 cmos2cml$", text, re.M)
    assert re.search(r"^xlat yp yn \S+ \S+ qp qn vb vccl 0 cml_latch$", text, re.M)
    assert "cwp yp 0 5f" in text and "cwn yn 0 5f" in text
    # one sample per compared bit, and the error count over exactly those
    assert len(re.findall(r"^meas tran sp\d+ find v\(yp\)", text, re.M)) == len(bits) - cc.SKIP
    assert cc.deck("tt", runs=0)[1] == cc.prbs7(cc.NBITS)


def test_lv_lines_cover_every_device_and_terminal_pair():
    lines = cc.lv_lines(1e-9, 2e-9)
    meas = [ln for ln in lines if ln.startswith("meas tran m")]
    assert len(meas) == 4 * len(cc.LV) == 32
    # a node at ground is written 0, not v(0)
    assert "let w_m1ds = abs(v(xdut.x) - 0)" in lines
    assert lines[-1] == "let lv_device_max_v = lv_max"


def test_tail_is_whole_bias_units():
    _need_netlists()
    text = NETLIST.read_text()
    q3 = re.search(r"^XQ3 ce vb te vss npn13G2v Nx=(\d+) El=1$", text, re.M)
    r7 = re.search(r"^XR7 te vss vss rppd w=0.5e-6 l=3.62e-6 m=(\d+) b=0$", text, re.M)
    assert q3 and r7, "tail device or its emitter resistor not found"
    # N units of 50 uA: N devices over N parallel 2 kohm unit resistors
    assert q3.group(1) == r7.group(1)
    loads = re.findall(r"^XR[56] vcc (yp|yn) vss rppd w=(\S+) l=(\S+) m=1 b=0$", text, re.M)
    assert sorted(x[0] for x in loads) == ["yn", "yp"] and loads[0][1:] == loads[1][1:]
