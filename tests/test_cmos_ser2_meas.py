"""Tests of the measurement code of benches/cmos_ser2_tran.py on synthetic waveforms with
known answers (an ideal 2:1 stage); no simulator."""
import random
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmos_ser2_tran as cs  # noqa: E402

VDD = 1.2
P = 1.6e-9                 # 625 MHz
RAMP = 40e-12              # 0-100 % ramps of the synthetic waveforms
DLY = 100e-12              # the ideal cell's ck-to-y delay (ramp start to ramp start)
BN_DLY = 90e-12            # b to bn


def _wave(t, edges, levels):
    """0/VDD waveform: levels[0] before edges[0], levels[k] after edges[k-1] (ramps of RAMP)."""
    v = np.full_like(t, VDD * levels[0])
    for te, lo, hi in zip(edges, levels, levels[1:]):
        if lo != hi:
            x = np.clip((t - te) / RAMP, 0.0, 1.0)
            v = np.where(t >= te, VDD * (lo + (hi - lo) * x), v)
    return v


def _ideal(order="ab"):
    rng = random.Random(7)
    n = cs.CYCLES
    a = [rng.randint(0, 1) for _ in range(n)]
    b = [rng.randint(0, 1) for _ in range(n)]
    t = np.arange(0.0, cs.T0 + (n + 1) * P, 1e-12)
    # ck falls (ramp start) at T0 + k P, rises at T0 + (k + 1/2) P
    ck_edges, ck_lev = [], [1]
    for k in range(n + 1):
        ck_edges += [cs.T0 + k * P, cs.T0 + (k + 0.5) * P]
        ck_lev += [0, 1]
    ck = _wave(t, ck_edges, ck_lev)
    d_edges = [cs.T0 + k * P + 60e-12 for k in range(1, n)]
    va, vb = _wave(t, d_edges, a), _wave(t, d_edges, b)
    bn = _wave(t, [e + BN_DLY for e in d_edges], [1 - x for x in b])
    first, second = (a, b) if order == "ab" else (b, a)
    y_edges, y_lev = [], [0]
    for k in range(n):
        y_edges += [cs.T0 + (k + 0.5) * P + DLY, cs.T0 + (k + 1) * P + DLY]
        y_lev += [first[k], second[k]]
    y = _wave(t, y_edges, y_lev)
    data = {"time": t, "v(ck)": ck, "v(a)": va, "v(b)": vb, "v(y)": y, "v(xdut.bn)": bn,
            "i(vvddd)": np.full_like(t, -35e-6), "i(vvdd)": np.full_like(t, -0.3e-3)}
    return data, {"vdd": VDD, "period": P, "a": a, "b": b}


def test_tran_analyse_ideal_cell_known_answers():
    data, meta = _ideal()
    f = cs.tran_analyse(data, meta)
    assert f["bit_errors"] == 0
    assert f["bits"] == 2 * (cs.CYCLES - 1) - 2 * cs.SKIP
    assert f["y_glitches"] == 0
    # ck and y have the same ramps, so ck to y at vdd/2 is the ramp-start delay
    assert f["ck_to_y_min_ps"] == pytest.approx(DLY * 1e12, abs=1.0)
    assert f["ck_to_y_max_ps"] == pytest.approx(DLY * 1e12, abs=1.0)
    assert f["y_rise_ps"] == pytest.approx(0.8 * RAMP * 1e12, abs=1.0)
    assert f["cell_current_ua"] == pytest.approx(35.0, rel=1e-6)
    assert f["vdd_current_ua"] == pytest.approx(300.0, rel=1e-6)
    # a changes 60 ps after ck falls: setup P/2 - 60 ps to the rising edge, hold P/2 + 60 ps
    assert f["a_setup_ps"] == pytest.approx((P / 2 - 60e-12) * 1e12, abs=1.0)
    assert f["a_hold_ps"] == pytest.approx((P / 2 + 60e-12) * 1e12, abs=1.0)
    # bn changes 60 + 90 ps after ck falls: B2's hold 150 ps, setup P - 150 ps
    assert f["b2_hold_ps"] == pytest.approx(150.0, abs=1.0)
    assert f["b2_setup_ps"] == pytest.approx((P - 150e-12) * 1e12, abs=1.0)


def test_tran_analyse_catches_the_swapped_order():
    # b before a: a transition the order a-first expects does not come (the run fails),
    # or the samples differ from the bits sent
    data, meta = _ideal(order="ba")
    try:
        f = cs.tran_analyse(data, meta)
    except ValueError:
        return
    assert f["bit_errors"] > 10


def test_tran_analyse_fails_on_missing_or_stopped_inputs():
    data, meta = _ideal()
    del data["v(xdut.bn)"]
    with pytest.raises(ValueError):
        cs.tran_analyse(data, meta)
    data, meta = _ideal()
    data["v(ck)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        cs.tran_analyse(data, meta)


def _still_figs(meta, vdd, off=None, currents=None):
    figs = {}
    for k, (ck, av, bv) in enumerate(meta["points"]):
        want = {"an": 1 - av, "bn": 1 - bv, "b2": bv, "b2n": 1 - bv, "y": av if ck else bv}
        for node, bit in want.items():
            figs[f"s{k}_{node}"] = vdd * bit
        figs[f"s{k}_i"] = 1e-9
    if off:
        figs.update(off)
    if currents:
        figs.update(currents)
    return figs


def test_still_analyse_known_answer_and_both_orders():
    meta = {"vdd": VDD, "points": [(ck, a, b) for ck in (0, 1) for a in (0, 1) for b in (0, 1)]}
    f = cs.still_analyse(_still_figs(meta, VDD), meta)
    assert f["still_worst_dev_mv"] == pytest.approx(0.0)
    assert f["still_current_na_max"] == pytest.approx(1.0)
    # y of point 5 (ck high, a = 0, b = 1) should be 0: 0.3 V off is 300 mV
    f = cs.still_analyse(_still_figs(meta, VDD, off={"s5_y": 0.3}), meta)
    assert f["still_worst_dev_mv"] == pytest.approx(300.0)
    # unequal currents in both orders give the same largest
    for c in ({"s1_i": 5e-6, "s6_i": 2e-6}, {"s1_i": 2e-6, "s6_i": 5e-6}):
        assert cs.still_analyse(_still_figs(meta, VDD, currents=c), meta)[
            "still_current_na_max"] == pytest.approx(5000.0)
    figs = _still_figs(meta, VDD)
    del figs["s3_b2"]
    with pytest.raises(ValueError):
        cs.still_analyse(figs, meta)


def test_hold_analyse_droop_and_beyond_rail():
    t = np.linspace(0.0, 53.5e-9, 53501)
    cases = {"ah1": ("ckh", None, None, "an", 1), "bl0": ("ckl", None, None, "b2", 0)}
    # an held high: kicked 40 mV above vdd at 1 ns, then falling 1 mV/ns from 3.5 ns;
    # b2 held low: 30 mV below vss at 2 ns, rising 2 mV/ns from 3.5 ns
    an = np.where(t < 1e-9, VDD, VDD + 0.04)
    an = np.where(t > 3.5e-9, VDD + 0.04 - 1e6 * (t - 3.5e-9), an)
    b2 = np.where(t < 2e-9, 0.0, -0.03)
    b2 = np.where(t > 3.5e-9, -0.03 + 2e6 * (t - 3.5e-9), b2)
    data = {"time": t, "v(xah1.an)": an, "v(xbl0.b2)": b2}
    f = cs.hold_analyse(data, {"vdd": VDD, "cases": cases, "t_stop": t[-1]})
    assert f["ah1_droop_1p6ns_mv"] == pytest.approx(1.6, abs=0.01)
    assert f["bl0_droop_1p6ns_mv"] == pytest.approx(3.2, abs=0.01)
    assert f["ah1_beyond_rail_mv"] == pytest.approx(40.0, abs=0.01)
    assert f["bl0_beyond_rail_mv"] == pytest.approx(30.0, abs=0.01)
    assert f["beyond_rail_mv_max"] == pytest.approx(40.0, abs=0.01)
    # 1 mV/ns: vdd/2 = 600 mV in 600 ns
    assert f["ah1_to_half_ns"] == pytest.approx(600.0, rel=1e-3)
    # a node that was never set to its stored value fails the run
    data["v(xah1.an)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        cs.hold_analyse(data, {"vdd": VDD, "cases": cases, "t_stop": t[-1]})
