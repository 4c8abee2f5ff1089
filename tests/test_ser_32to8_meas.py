"""Tests of the measurement code of benches/ser_32to8_tran.py (also used by
benches/cmos_ser2_tran.py), on signals with known answers; no simulator."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ser_32to8_tran as st  # noqa: E402


def test_prbs7_period_and_known_start():
    s = st.prbs7(254)
    assert s[:127] == s[127:]                       # period 127
    assert sum(s[:127]) == 64                       # 64 ones, 63 zeros
    assert s[:10] == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0]  # seed 0x7F: seven ones, then x^7 + x^6 + 1
    with pytest.raises(ValueError):
        st.prbs7(10, seed=0)


def test_prbs7_is_capture_trans_sequence():
    import capture_tran
    assert st.prbs7(300) == capture_tran.prbs7(300)


def test_words_carry_the_serial_order():
    ser = st.prbs7(64)
    w = st.words_of(2)
    assert [(w[1] >> k) & 1 for k in range(32)] == ser[32:64]
    assert (w[0] & 1) == ser[0]


def test_crossings_level_direction_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert np.allclose(st.crossings(t, v, 0.6, +1), [0.5])
    assert np.allclose(st.crossings(t, v, 0.6, -1), [2.5])
    assert np.allclose(st.crossings(t, v, 0.6, 0), [0.5, 2.5])
    # a swapped sign swaps the edges
    assert np.allclose(st.crossings(t, -v, -0.6, -1), [0.5])
    # a level a factor of 2 off moves the answer
    assert np.allclose(st.crossings(t, v, 0.3, +1), [0.25])


def test_crossings_rejects_garbled_input():
    with pytest.raises(ValueError):
        st.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        st.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        st.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(ValueError):
        st.crossings([0.0, 1.0], [0.0, 1.0], 0.5, direction=2)


def test_latch_margins_known_answer():
    # closing edges at 10, 20, 30; input changes at 7 and 23: setup 3 (7 -> 10), hold 3
    # (20 -> 23); the edge at 30 has setup 7 (23 -> 30) and no change after it
    s, h, ns, nh = st.latch_margins([10.0, 20.0, 30.0], [7.0, 23.0], window=10.0)
    assert (s, h) == pytest.approx((3.0, 3.0))
    # 10 <- 7 (3) and 30 <- 23 (7) have setups, 20 -> 23 (3) a hold; 7 -> 20 and 10 -> 23
    # (13) lie beyond the window
    assert (ns, nh) == (2, 1)
    s, h, _, _ = st.latch_margins([10.0, 20.0, 30.0], [4.0, 26.0], window=10.0)
    assert (s, h) == pytest.approx((4.0, 6.0))     # 26 -> 30 setup 4; 20 -> 26 hold 6


def test_latch_margins_setup_and_hold_not_swapped_and_order_free():
    edges = [100.0, 200.0]
    changes = [70.0, 190.0]            # setup 30 and 10; hold 90 (100 -> 190)
    s, h, _, _ = st.latch_margins(edges, changes, window=100.0)
    assert (s, h) == pytest.approx((10.0, 90.0))
    # unequal values given in the other order give the same worst
    s2, h2, _, _ = st.latch_margins(edges[::-1], changes[::-1], window=100.0)
    assert (s2, h2) == pytest.approx((s, h))
    # a change exactly at the edge is a hold of 0, not a setup of 0
    s3, h3, _, _ = st.latch_margins([100.0], [60.0, 100.0], window=100.0)
    assert (s3, h3) == pytest.approx((40.0, 0.0))


def test_latch_margins_fails_on_nothing_to_measure():
    with pytest.raises(ValueError):
        st.latch_margins([], [1.0], window=1.0)
    with pytest.raises(ValueError):
        st.latch_margins([10.0], [], window=5.0)           # the input never changes
    with pytest.raises(ValueError):
        st.latch_margins([10.0], [1.0], window=5.0)        # only an old change: no hold, no setup
    with pytest.raises(ValueError):
        st.latch_margins([10.0], [8.0, 12.0], window=0.0)
    with pytest.raises(ValueError):
        st.latch_margins([10.0], [8.0, np.nan], window=5.0)


def test_first_after_and_last_before():
    assert np.allclose(st.first_after([1.0, 5.0], [2.0, 5.5, 9.0], within=2.0), [1.0, 0.5])
    with pytest.raises(ValueError):
        st.first_after([1.0], [4.0], within=2.0)           # the change came too late
    assert np.allclose(st.last_before([3.0, 10.0], [1.0, 2.0, 9.0]), [2.0, 9.0])
    with pytest.raises(ValueError):
        st.last_before([0.5], [1.0])


def test_read_wrdata_names_and_garbled(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) i(vvdd)\n 0.0 0.1 -1e-3\n 1e-9 1.1 -2e-3\n")
    d = st.read_wrdata(p)
    assert list(d) == ["time", "v(a)", "i(vvdd)"]
    assert np.allclose(st.col(d, "a"), [0.1, 1.1])
    assert np.allclose(st.col(d, "i(vvdd)"), [-1e-3, -2e-3])
    with pytest.raises(ValueError):
        st.col(d, "b")
    p.write_text(" time v(a)\n 0.0 0.1\n 1e-9\n")
    with pytest.raises(ValueError):
        st.read_wrdata(p)
    with pytest.raises(ValueError):
        st.read_wrdata(tmp_path / "none.txt")


def test_analyse_rejects_a_run_without_the_clock():
    data = {"time": np.linspace(0, 1e-9, 11), "ck312": np.zeros(11)}
    meta = {"vdd": 1.2, "words": st.words_of(st.NWORDS), "e_nom": [0.0] * 8,
            "ref": "ck1250", "ref_level": 0.6, "b2_node": "bn"}
    with pytest.raises(ValueError):
        st.analyse(data, meta)


def test_glitches_counts_extra_crossings_only():
    ts = [1.0, 2.0, 3.0, 4.0]
    bits = [0, 1, 1, 0]                     # two changes: near 1.5 and 3.5
    assert st.glitches([1.5, 3.5], ts, bits) == 0
    assert st.glitches([1.5, 2.4, 2.6, 3.5], ts, bits) == 2      # a runt inside the third bit
    assert st.glitches([0.5, 1.5, 3.5, 4.5], ts, bits) == 0      # outside the samples: not counted
    with pytest.raises(ValueError):
        st.glitches([1.5], ts, bits)                             # a change that never came
    with pytest.raises(ValueError):
        st.glitches([1.5, 3.5], [2.0, 1.0], [0, 1])              # samples out of order
    with pytest.raises(ValueError):
        st.glitches([1.5], [1.0], [0])
