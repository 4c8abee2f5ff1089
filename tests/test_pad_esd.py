"""Tests of pad_esd's own extraction (layout/pad_esd_extract.py) and of its AC bench's netlist check.

They read fixed texts in the forms that the kit's KLayout LVS deck and Magic write; no tool runs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import pad_esd_extract as ex  # noqa: E402
import pad_esd_ac  # noqa: E402
import spicekit  # noqa: E402

DECK = """* Extracted by KLayout with SG13G2 LVS runset on : 19/12/2026 10:39

.SUBCKT pad_esd vss vcc pad
D$1 vss vcc pad diodevdd_2kv m=1
D$2 vcc vss pad diodevss_2kv m=1
.ENDS pad_esd
"""


def test_deck_terminals_are_put_in_the_models_order():
    assert ex.deck_devices(DECK) == ["Xesd1 vcc pad vss diodevdd_2kv m=1", "Xesd2 vcc pad vss diodevss_2kv m=1"]


def test_an_unlabelled_net_in_the_deck_is_an_error():
    with pytest.raises(ex.ExtractError, match="no port"):
        ex.deck_devices(DECK.replace("D$2 vcc vss pad", "D$2 vcc vss net7"))


def test_a_missing_diode_or_a_foreign_device_is_an_error():
    with pytest.raises(ex.ExtractError, match="no diodevss_2kv"):
        ex.deck_devices(DECK.replace("D$2 vcc vss pad diodevss_2kv m=1\n", ""))
    with pytest.raises(ex.ExtractError, match="does not hold"):
        ex.deck_devices(DECK + "R$3 pad vss rppd w=0.5u l=2u\n")


def test_magic_capacitors_are_read_with_their_units():
    text = "* NGSPICE file created from pad_esd.ext\n.subckt pad_esd\nC0 vcc pad 13.8515f\nC1 pad vss 0.11819p\n.ends\n"
    caps = ex.magic_capacitors(text)
    assert [(a, b) for a, b, _ in caps] == [("vcc", "pad"), ("pad", "vss")]
    assert caps[0][2] == pytest.approx(13.8515e-15)
    assert caps[1][2] == pytest.approx(118.19e-15)


def test_magic_capacitor_to_an_unknown_net_is_an_error():
    with pytest.raises(ex.ExtractError, match="no port"):
        ex.magic_capacitors("C0 pad a_10_20# 1f\n")
    with pytest.raises(ex.ExtractError, match="no wiring"):
        ex.magic_capacitors("* nothing\n")


def test_the_bench_refuses_a_netlist_that_is_no_pad_esd(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt pad_esd vcc pad vss\n.ends\n")
    with pytest.raises(spicekit.SpiceError, match="pad vcc vss"):
        pad_esd_ac.deck("tt", other)
    with pytest.raises(spicekit.SpiceError, match="missing"):
        pad_esd_ac.deck("tt", tmp_path / "absent.spice")
