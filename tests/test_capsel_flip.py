"""Tests of the cap_sel flip bench (benches/capsel_flip.py): its figures on synthetic
waveforms of a clock switch with known answers (the break-before-make switch, and a
static multiplexer that makes a runt), and its deck's text. No simulator."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import capsel_flip as cf  # noqa: E402

VDD = 1.2
T = 800e-12
DT = 1e-12
T_REL = cf.lane.T_REL
T_START = T_REL + 0.9e-9        # the divider's first edge (a rises)
TCQ = 100e-12                   # the enables' clock to q
D_MUX = 130e-12                 # the switch's delay to ck1g


def _square_a(t):
    """a: low until T_START, then high for T/2 from T_START + k T."""
    ph = np.mod(t - T_START, T)
    return (t >= T_START) & (ph < T / 2)


def _toggle(t, clk):
    """A divider by two: toggles at each rising edge of clk (a boolean array)."""
    rise = np.nonzero(~clk[:-1] & clk[1:])[0] + 1
    out = np.zeros(t.shape, dtype=int)
    for k in rise:
        out[k:] ^= 1
    return out.astype(bool)


def waves(switch=True, flips=(cf.T_FLIP[0], cf.T_FLIP[1]), icc=5e-3, idd=1e-3):
    """Waveforms as the bench reads them: the break-before-make switch (switch=True,
    two flops a chain, falling edges) or a static multiplexer (switch=False)."""
    t = np.arange(0.0, cf.T_STOP, DT)
    a = _square_a(t)
    b = ~a & (t >= T_START) | (t < T_START)
    sel = np.zeros(t.shape, dtype=bool)
    for k, tf in enumerate(flips):
        sel = np.where(t >= tf, k % 2 == 0, sel)
    if switch:
        fall_a = T_START + T / 2 + T * np.arange(int((cf.T_STOP - T_START) / T) + 1)
        fall_b = T_START + T * np.arange(int((cf.T_STOP - T_START) / T) + 1)
        events = sorted([(x, "a") for x in fall_a] + [(x, "b") for x in fall_b])
        f = {"a1": 0, "a2": 0, "b1": 0, "b2": 0}
        ena = np.zeros(t.shape, dtype=bool)
        enb = np.zeros(t.shape, dtype=bool)

        def sel_at(x):
            return bool(sel[min(int(round((x - 50e-12) / DT)), t.size - 1)])
        for x, which in events:
            if which == "a":
                d = (not sel_at(x)) and not f["b2"]
                f["a2"], f["a1"] = f["a1"], int(d)
                ena = np.where(t >= x + TCQ, bool(f["a2"]), ena)
            else:
                d = sel_at(x) and not f["a2"]
                f["b2"], f["b1"] = f["b1"], int(d)
                enb = np.where(t >= x + TCQ, bool(f["b2"]), enb)
        y = a & ena | b & enb
    else:
        ena, enb = ~sel, sel
        y = np.where(sel, b, a) & (t >= T_START)
    n = int(round(D_MUX / DT))
    y = np.concatenate([np.zeros(n, dtype=bool), y[:-n]])
    ck625 = _toggle(t, y)
    clk312 = _toggle(t, ck625)
    wclk = _toggle(t, clk312)
    rst = t < T_REL
    f = lambda x: VDD * x.astype(float)  # noqa: E731
    return {"time": t, "ck1g": f(y), "clk312": f(clk312), "wclk": f(wclk),
            "cap_sel": f(sel), "div_rst": f(rst), "cka": f(a), "ckb": f(b),
            "ena": f(ena), "enb": f(enb), "icc": np.full(t.shape, icc),
            "idd": np.full(t.shape, idd)}


@pytest.fixture(scope="module")
def switch_figs():
    return cf.analyse(waves(), VDD)


def test_the_switch_keeps_every_phase_whole(switch_figs):
    f = switch_figs
    for k in (1, 2):
        assert f[f"flip{k}_ck1g_high_min_ps"] == pytest.approx(400, abs=1.5)
        assert f[f"flip{k}_ck1g_low_min_ps"] == pytest.approx(400, abs=1.5)
        assert f[f"flip{k}_ck1g_low_max_ps"] == pytest.approx(1600, abs=1.5)
        assert f[f"flip{k}_ck1g_rise_gap_cycles"] == pytest.approx(2.5, abs=0.01)
        assert f[f"flip{k}_clk312_high_min_ns"] >= 1.598
        assert f[f"flip{k}_clk312_low_min_ns"] >= 1.598
        # the one stretched phase of clk312 and wclk: 1.5 periods of ck1g longer
        assert max(f[f"flip{k}_clk312_high_max_ns"],
                   f[f"flip{k}_clk312_low_max_ns"]) == pytest.approx(2.8, abs=0.003)
        assert max(f[f"flip{k}_wclk_high_max_ns"],
                   f[f"flip{k}_wclk_low_max_ns"]) == pytest.approx(4.4, abs=0.003)
        assert f[f"flip{k}_runts"] == 0
        assert f[f"flip{k}_sel_to_restart_ns"] - f[f"flip{k}_sel_to_stop_ns"] == \
            pytest.approx(1.6, abs=0.003)
    assert f["pulse_min_ratio"] == pytest.approx(1.0, abs=0.004)


def test_the_start_and_the_enables(switch_figs):
    f = switch_figs
    # ck1g follows a's third rising edge: two rises of a pass before it
    assert f["first_ck1g_after_cka_rises"] == 2
    t_rel = T_REL + DT / 2          # div_rst's step lies between two samples
    assert f["first_ck1g_ns"] == pytest.approx((T_START + 2 * T + D_MUX - t_rel) * 1e9, abs=0.002)
    assert f["en_margin_ps"] == pytest.approx(400 - 100, abs=1.5)
    assert f["ena_fall_after_cka_fall_ps"] == pytest.approx(100, abs=1.5)
    assert f["enb_rise_after_ckb_fall_ps"] == pytest.approx(100, abs=1.5)
    assert f["ckswitch_delay_a_ps"] == pytest.approx(130, abs=1.5)
    assert f["ckswitch_delay_b_ps"] == pytest.approx(130, abs=1.5)
    assert f["capture_vcc_ma"] == pytest.approx(5.0)
    assert f["capture_vdd_ma"] == pytest.approx(1.0)


def test_a_static_multiplexer_shows_its_runt():
    # cap_sel changes 200 ps into a high phase of a: the static multiplexer ends that
    # high phase at once and b (low then) follows: a 200 ps high phase, half nominal
    t_f1 = T_START + 16 * T + 200e-12 + 1e-13
    t_f2 = t_f1 + 16 * T + 300e-12
    w = waves(switch=False, flips=(t_f1, t_f2))
    figs = cf.analyse(w, VDD)
    assert figs["flip1_ck1g_high_min_ps"] == pytest.approx(200, abs=1.5)
    assert figs["pulse_min_ratio"] < 0.6


def test_garbled_or_missing_input_raises():
    w = waves()
    bad = dict(w)
    bad["cap_sel"] = np.zeros_like(w["cap_sel"])          # cap_sel never flips
    with pytest.raises(ValueError):
        cf.analyse(bad, VDD)
    bad = dict(w)
    bad["ck1g"] = np.zeros_like(w["ck1g"])                # the switch passes nothing
    with pytest.raises(ValueError):
        cf.analyse(bad, VDD)
    bad = dict(w)
    bad["div_rst"] = np.zeros_like(w["div_rst"])          # no release
    with pytest.raises(ValueError):
        cf.analyse(bad, VDD)
    bad = dict(w)
    del bad["ena"]
    with pytest.raises(KeyError):
        cf.analyse(bad, VDD)


def test_the_deck_flips_cap_sel_twice_and_gives_capture_div_rst():
    text = cf.deck("* header\n", "* cells\n", "tt", 1.2, Path("/nonexistent/x.txt"))
    sel = [ln for ln in text.splitlines() if ln.startswith("vcapsel ")]
    assert len(sel) == 1
    pts = [float(x) for x in sel[0].split("pwl(")[1].rstrip(")").split()]
    levels = pts[1::2]
    assert levels == [0, 0, 1.2, 1.2, 0]                  # 0 -> 1 -> 0
    assert pts[2] == pytest.approx(cf.T_FLIP[0]) and pts[6] == pytest.approx(cf.T_FLIP[1])
    xcap = [ln for ln in text.splitlines() if ln.startswith("xcap ")]
    assert xcap == ["xcap dvp dvn sp sn qr cap_sel div_rst ck1g cap_late vb_dat vcc_cap "
                    "vdd_cap 0 capture"]
    assert "set num_threads=1" in text
    with pytest.raises(ValueError):
        cf.deck("", "", "tt", 2.5, Path("/x"))             # not a 1.2 V supply
    with pytest.raises(ValueError):
        cf.deck("", "", "nokit_corner", 1.2, Path("/x"))  # no such corner
