"""benches/nearend.py's measurement: known waveforms in, known figures out.

Each waveform is drawn here from the bench's own sequence (the settling bits, the
measured PRBS7 period, the runs of 31): a level per bit, linear edges of a known
length centred a known delay after the sources' bit boundaries, a known common-mode
tone, known base-bus and supply columns. No ngspice run.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import nearend as ne  # noqa: E402

UI = ne.UI
VCC = 2.5
A = 0.45                 # run level a side of zero, volts
DELAY = 20e-12           # source boundary to pad crossing
EDGE = 30e-12            # full length of a linear edge: 20-80 % is 0.6 of it


def wave(name="off", a=A, iso=1.0, droop1=0.0, droop0=0.0, delay=DELAY, edge=EDGE,
         cm_tone=0.0, vbc=0.2, icc=0.0187, dt=0.5e-12):
    """The bench's columns for run `name`: isolated bits at iso x the run level, the
    run of 31 ones falling linearly by droop1 volts from symbol 3 to symbol 30 (and
    the zeros' magnitude by droop0), a common-mode sine of amplitude cm_tone at 5 GHz."""
    bits, first, run = ne.sequence(name == "off")
    lv = np.where(np.array(bits) == 1, a, -a).astype(float)
    for n in range(1, len(bits) - 1):
        if bits[n - 1] != bits[n] and bits[n + 1] != bits[n]:
            lv[n] *= iso
    if run >= 0:
        for k in range(ne.RUN31):
            f = min(max((k - 2) / 27.0, 0.0), 1.0)      # 0 at symbol 3, 1 at symbol 30
            lv[run + k] = a - droop1 * f
            lv[run + ne.RUN31 + k] = -(a - droop0 * f)
    tb, vb = [0.0], [lv[0]]
    for n in range(len(bits)):
        t0 = ne.T0 + n * UI + delay
        tb += [t0 + edge / 2, t0 + UI - edge / 2]
        vb += [lv[n], lv[n]]
    t = np.arange(0.0, ne.T0 + len(bits) * UI, dt)
    vd = np.interp(t, tb, vb)
    vcm = VCC - 0.25 + cm_tone * np.sin(2 * np.pi * 5e9 * t)
    w = {"t": t, "txp": vcm + vd / 2, "txn": vcm - vd / 2}
    for b, c in ne.VBC_PAIRS:
        w[b] = w[c] + vbc
    w["i(vdrv)"] = np.full_like(t, icc)
    return w


def test_flat_wave_reads_its_levels_delay_and_edges():
    f = ne.measure(wave(), "off", None)
    assert f["delay_ps"] == pytest.approx(DELAY * 1e12, abs=0.05)
    assert f["run_mvppd"] == pytest.approx(2 * A * 1e3, abs=0.05)
    assert f["iso_mvppd"] == pytest.approx(2 * A * 1e3, abs=0.05)
    assert f["deemph_db"] == pytest.approx(0.0, abs=1e-3)
    assert f["droop_mv"] == pytest.approx(0.0, abs=0.01)
    assert f["transition_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.1)
    assert f["edges"] == 64
    assert f["ac_cm_mvrms"] == pytest.approx(0.0, abs=1e-6)
    assert f["jitter_pp_ps"] == pytest.approx(0.0, abs=0.01)
    assert f["vbc_max_v"] == pytest.approx(0.2, abs=1e-9)
    assert f["icc_ma"] == pytest.approx(18.7, abs=1e-6)


def test_isolated_bits_below_the_runs_read_negative_de_emphasis():
    f = ne.measure(wave(iso=0.5), "off", None)
    assert f["deemph_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)   # -6.02 dB
    f = ne.measure(wave(iso=2.0), "off", None)
    assert f["deemph_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("d1, d0", [(0.010, 0.004), (0.004, 0.010)])
def test_droop_is_the_worse_run_in_either_order(d1, d0):
    f = ne.measure(wave(droop1=d1, droop0=d0), "off", None)
    assert f["droop1_mv"] == pytest.approx(d1 * 1e3, abs=0.02)
    assert f["droop0_mv"] == pytest.approx(d0 * 1e3, abs=0.02)
    assert f["droop_mv"] == pytest.approx(max(d1, d0) * 1e3, abs=0.02)
    assert f["droop_pct"] == pytest.approx(100 * max(d1, d0) / A, abs=0.01)


def test_common_mode_tone_reads_its_rms():
    f = ne.measure(wave(cm_tone=0.010), "off", None)
    assert f["ac_cm_mvrms"] == pytest.approx(10 / math.sqrt(2), rel=0.01)


def test_post7_run_takes_the_given_delay_and_has_no_droop():
    f = ne.measure(wave("post7", delay=35e-12), "post7", 35e-12)
    assert f["delay_ps"] == pytest.approx(35.0)
    assert f["run_mvppd"] == pytest.approx(2 * A * 1e3, abs=0.05)
    assert "droop_mv" not in f


def test_a_late_delay_is_measured_not_assumed():
    f = ne.measure(wave(delay=45e-12), "off", None)
    assert f["delay_ps"] == pytest.approx(45.0, abs=0.05)
    assert f["deemph_db"] == pytest.approx(0.0, abs=1e-3)


def test_figures_pick_the_worse_run_in_either_order():
    off = ne.measure(wave(edge=30e-12, cm_tone=0.004), "off", None)
    p7 = ne.measure(wave("post7", edge=50e-12, cm_tone=0.002), "post7", DELAY)
    figs = ne.figures({"off": off, "post7": p7})
    assert figs["transition_ps"] == pytest.approx(30.0, abs=0.1)
    assert figs["ac_common_mode_mvrms"] == pytest.approx(4 / math.sqrt(2), rel=0.01)
    off = ne.measure(wave(edge=50e-12, cm_tone=0.002), "off", None)
    p7 = ne.measure(wave("post7", edge=30e-12, cm_tone=0.004), "post7", DELAY)
    figs = ne.figures({"off": off, "post7": p7})
    assert figs["transition_ps"] == pytest.approx(30.0, abs=0.1)
    assert figs["ac_common_mode_mvrms"] == pytest.approx(4 / math.sqrt(2), rel=0.01)


def test_a_stopped_driver_fails():
    w = wave(a=0.0)
    with pytest.raises((ne.BenchError, ValueError)):
        ne.measure(w, "off", None)


def test_swapped_outputs_fail():
    w = wave()
    w["txp"], w["txn"] = w["txn"], w["txp"]
    with pytest.raises((ne.BenchError, ValueError)):
        ne.measure(w, "off", None)


def _write(path, w, names=None):
    cols = ["t"] + ne.COLS
    head = names or (["time"] + ne.VECTORS)
    data = np.column_stack([w[c] for c in cols])
    path.write_text(" ".join(head) + "\n"
                    + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data[:50]) + "\n")


def test_read_wave_round_trip(tmp_path):
    w = wave()
    _write(tmp_path / "w.txt", w)
    r = ne.read_wave(tmp_path / "w.txt")
    assert np.allclose(r["txp"], w["txp"][:50])


def test_read_wave_refuses_missing_wrong_and_garbled(tmp_path):
    with pytest.raises(ne.BenchError, match="missing"):
        ne.read_wave(tmp_path / "none.txt")
    w = wave()
    _write(tmp_path / "cols.txt", w, names=["time", "v(txn)", "v(txp)"] + ["x"] * (len(ne.COLS) - 2))
    with pytest.raises(ne.BenchError, match="columns"):
        ne.read_wave(tmp_path / "cols.txt")
    _write(tmp_path / "bad.txt", w)
    text = (tmp_path / "bad.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ne.BenchError, match="not numbers"):
        ne.read_wave(tmp_path / "bad.txt")


def test_sequence_holds_the_measured_period_and_the_runs():
    bits, first, run = ne.sequence(True)
    assert bits[first:first + 127] == ne.PRBS
    assert bits[:first] == ne.PRBS[-ne.N_SETTLE:]
    assert bits[run:run + 31] == [1] * 31 and bits[run + 31:run + 62] == [0] * 31
    bits7, first7, run7 = ne.sequence(False)
    assert run7 == -1 and bits7[first7:first7 + 127] == ne.PRBS


def test_taps_follow_main_one_bit_apart():
    taps = ne.tap_bits([1, 0, 0, 1, 1])
    assert taps["pre"] == [0, 0, 1, 1, 1]
    assert taps["post"] == [1, 1, 0, 0, 1]


def test_sources_start_balanced_and_step_at_the_boundaries():
    w = ne.pwl([1, 1, 0], 0.0, -0.3)
    pts = w[4:-1].split()
    got = [(float(pts[i][:-1]) * 1e-12, float(pts[i + 1])) for i in range(0, len(pts), 2)]
    assert got[0] == (0.0, -0.15) and got[1][1] == -0.15          # the midpoint until T0
    assert got[2] == (pytest.approx(ne.T0 + ne.RAMP / 4, abs=0.01e-12), 0.0)
    t2 = ne.T0 + 2 * ne.UI                                         # falls into bit 2
    assert got[3] == (pytest.approx(t2 - ne.RAMP / 2, abs=0.01e-12), 0.0)
    assert got[4] == (pytest.approx(t2 + ne.RAMP / 2, abs=0.01e-12), -0.3)
    plain = ne.pwl([0, 1], 0.0, -0.3, balanced=False)
    assert plain.startswith("pwl(0.00p -0.3 ")
