"""Tests of the capture run (benches/capture_run.py): the sequencer's rule on late-read
counts (rtl/qc_logic.sv, capture step), the reads of cap_late at the detector's clock,
and the deck's text (cap_sel static, the divider held, one transient). No simulator
runs."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import capture_run as cr  # noqa: E402
import lane  # noqa: E402


# ------------------------------------------------------------------- the rule

def test_no_late_read_keeps_the_first_phase_and_reads_no_other():
    for first in (0, 1):
        r = cr.sequencer(0, None, 8, first)
        assert r == {"cap_sel": first, "cap_both": 0, "cap_tout": 0, "other_read": 0}


@pytest.mark.parametrize("first", [0, 1])
def test_fewer_late_reads_win_in_either_order(first):
    # first phase 6 late, other 2: the other is kept; 2 against 6: the first is kept
    assert cr.sequencer(6, 2, 8, first)["cap_sel"] == 1 - first
    assert cr.sequencer(2, 6, 8, first)["cap_sel"] == first
    # late reads on both phases are flagged, either way
    assert cr.sequencer(6, 2, 8, first)["cap_both"] == 1
    assert cr.sequencer(2, 6, 8, first)["cap_both"] == 1


def test_a_tie_keeps_the_first_phase():
    # as the RTL does (the lane used to keep the second on a tie)
    assert cr.sequencer(3, 3, 8, 0)["cap_sel"] == 0
    assert cr.sequencer(3, 3, 8, 1)["cap_sel"] == 1
    assert cr.sequencer(1, 1, 8, 0)["cap_sel"] == 0


def test_one_clean_phase_is_kept_without_a_flag():
    r = cr.sequencer(1, 0, 8, 0)
    assert r["cap_sel"] == 1 and r["cap_both"] == 0 and r["cap_tout"] == 0


def test_all_late_keeps_the_first_and_sets_both_flags():
    r = cr.sequencer(8, 8, 8, 0)
    assert r == {"cap_sel": 0, "cap_both": 1, "cap_tout": 1, "other_read": 1}
    assert cr.sequencer(8, 7, 8, 0)["cap_tout"] == 0


def test_bad_counts_raise():
    with pytest.raises(ValueError):
        cr.sequencer(None, None)
    with pytest.raises(ValueError):
        cr.sequencer(2, None)              # late first phase: the other must be read
    with pytest.raises(ValueError):
        cr.sequencer(0, 3)                 # a clean first phase: no other read
    with pytest.raises(ValueError):
        cr.sequencer(9, 0, 8)
    with pytest.raises(ValueError):
        cr.sequencer(1, 0, 0)
    with pytest.raises(ValueError):
        cr.sequencer(True, 0)


# ------------------------------------------------------------------- the reads

def _waves(late_at, period=0.8e-9, t_end=20e-9, vdd=1.2):
    """xc a 50 % square wave rising at 0.3 ns + k period; cap_late changes 150 ps after
    the edges listed in late_at (a dict: edge index -> new level 0/1), 40 ps ramps."""
    t = np.arange(0, t_end, 1e-12)
    ph = np.mod(t - 0.3e-9, period)
    xc = np.where((t >= 0.3e-9) & (ph < period / 2), vdd, 0.0)
    level, pts = 0, [(0.0, 0.0)]
    for k in sorted(late_at):
        tk = 0.3e-9 + k * period + 150e-12
        pts += [(tk, level * vdd), (tk + 40e-12, late_at[k] * vdd)]
        level = late_at[k]
    pts.append((t_end, level * vdd))
    pt, pv = np.array(pts).T
    return t, np.interp(t, pt, pv), xc


def test_decisions_are_cap_late_just_before_each_detector_edge():
    t, late, xc = _waves({3: 1, 5: 0, 8: 1})
    # reads at 2.0, 2.8, ... : each takes cap_late 50 ps before the next rising edge
    times = 2.0e-9 + np.arange(8) * 0.8e-9
    got = cr.decisions(t, late, xc, 1.2, times)
    # edges at 0.3 + 0.8 k; after 2.0 ns the next is k = 3 (2.7 ns), read at 2.65 ns:
    # cap_late rose at k = 3 + 150 ps, so the read before edge 3 is 0, before edge 4 is 1
    assert got == [0, 1, 1, 0, 0, 0, 1, 1]
    assert cr.decisions(t, 1.2 - late, xc, 1.2, times) == [1 - g for g in got]


def test_two_reads_of_one_decision_raise():
    t, late, xc = _waves({3: 1})
    with pytest.raises(ValueError, match="closer than its clock"):
        cr.decisions(t, late, xc, 1.2, [2.0e-9, 2.3e-9])


def test_a_read_on_an_edge_of_cap_late_or_without_a_clock_raises():
    t, late, xc = _waves({3: 1})
    # cap_late changing exactly at the read instant (edge 4 at 3.5 ns, read at 3.45 ns)
    late2 = np.interp(t, [0, 3.43e-9, 3.47e-9, 12e-9], [0, 0, 1.2, 1.2])
    with pytest.raises(ValueError, match="no decision"):
        cr.decisions(t, late2, xc, 1.2, [3.0e-9])
    with pytest.raises(ValueError, match="no rising edge"):
        cr.decisions(t, late, np.zeros_like(t), 1.2, [3.0e-9])
    with pytest.raises(ValueError):
        cr.decisions(t, late[:-1], xc, 1.2, [3.0e-9])


# --------------------------------------------------------------------- the deck

HEADER = "* corner header stand-in\n.param vdd=1.2\n.param vcc=2.5\n"


@pytest.mark.parametrize("cap_sel", [0, 1])
def test_the_deck_holds_cap_sel_and_releases_the_divider_once(cap_sel):
    text = cr.deck(HEADER, "* cells\n", cap_sel, 1.2, Path("/nonexistent/x.txt"))
    (sel,) = [l for l in text.splitlines() if l.startswith("vcapsel ")]
    assert sel == f"vcapsel scapsel 0 pwl(0 0 {lane.T_RAMP:g} {cap_sel * 1.2:g})"
    (rst,) = [l for l in text.splitlines() if l.startswith("vrst ")]
    pts = re.search(r"pwl\((.*)\)", rst).group(1).split()
    assert pts[3] == "{vdd}" and float(pts[4]) == pytest.approx(lane.T_REL)
    assert pts[-1] == "0" and len(pts) == 8
    ctl = text[text.index(".control"):]
    trans = [l for l in ctl.splitlines() if l.startswith("tran ")]
    assert len(trans) == 1 and trans[0].endswith(" uic")
    assert "alter" not in ctl
    # one stop at the first clk312 edge, then the reads and one more detector decision
    assert ctl.index("stop when v(clk312) > 0.6") < ctl.index("tran ")
    after = float(re.search(r"let t_end = t_edge \+ (\S+)", ctl).group(1))
    assert after > cr.read_times(0.0)[-1] + 0.8e-9
    assert ctl.count("resume") == 1
    with pytest.raises(ValueError):
        cr.deck(HEADER, "", 2, 1.2, Path("/x"))


def test_read_times_are_n_reads_one_step_apart_after_the_first_clk312_edge():
    times = cr.read_times(9.0e-9)
    assert len(times) == cr.N_READS == 8
    assert times[0] == pytest.approx(9.0e-9 + cr.T_READ0)
    assert np.allclose(np.diff(times), cr.T_READ_STEP)
