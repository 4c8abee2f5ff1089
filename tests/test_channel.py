"""Tests of the channel builder (channel/build.py), its parameter sets and its check.

Two tests run ngspice: the pulse and an AC point through the SPICE export (about
10 CPU s), and the decay of the export's response into 50 ohm and 180 fF per side
with 0.05 ps trapezoidal steps (70 to 90 CPU s); the rest are Python only.

The pulse agreement is held to 1 % rms (of the peak, over 5 UI before to 20 UI
after it); the export meets it with 0.02 %. The bound catches what an export
error does to the same metric (computed from the S-parameters): a wrong sign
gives 43 %, a factor of 2 in amplitude 21 % (0.5: 11 %), a factor of 2 in the
skin resistance 9.6 %, in the loss tangent 5.3 %, in the connector's length
7.6 %, in its pad capacitance 1.3 %, a delay off by 5 ps 1.2 %. A factor of 2 in
the small DC resistance (0.6 % rms) is caught by the loss agreement instead
(0.25 dB against a 0.1 dB bound).
"""
from __future__ import annotations

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

# the vector fits on one thread (channel/__init__.py): set before numpy is loaded
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "tests" / "channel"
sys.path.insert(0, str(ROOT))

from channel import build, check  # noqa: E402
from channel.params import CH14, CHANNELS, Channel, ChannelError, get  # noqa: E402

RMS_BOUND_PCT = 1.0
LOSS_AGREEMENT_DB = 0.1


@pytest.mark.parametrize("name, target", [("ch14", 14.0), ("ch18", 18.0)])
def test_loss_at_5ghz(name, target):
    assert abs(build.loss_db(name, 5e9) - target) <= 0.2


def test_loss_rises_with_frequency_and_length():
    f = [1e9, 5e9, 10e9]
    for name in CHANNELS:
        losses = [build.loss_db(name, x) for x in f]
        assert losses == sorted(losses) and losses[0] > 0
    assert build.loss_db("ch18") > build.loss_db("ch14") + 3


def test_pulse_response_known_answers():
    t, v = build.pulse_response("ch14", ui=100e-12, dt=1e-12)
    # the pulse's area goes through at DC: rl / (rs + rl + R_dc of both sections)
    r = CH14.r_dc * (CH14.trace_length_m + CH14.conn_length_m)
    area = np.sum(v) * 1e-12
    assert area == pytest.approx(50 / (100 + r) * 1.0 * 100e-12, rel=1e-3)
    # the peak arrives after the line's delay (2.0 ns of trace, from t0 = 100 ps),
    # not before it and not a period later
    assert 2.0e-9 < t[np.argmax(v)] - 100e-12 < 2.4e-9
    # a heavier load (25 ohm per side) gives a smaller response
    _, v25 = build.pulse_response("ch14", rl=25.0)
    assert v25.max() < 0.8 * v.max()


def test_rms_metric_catches_sign_and_scale():
    t, v = build.pulse_response("ch14")
    assert check.rms_diff_pct(t, v, v) == 0.0
    assert check.rms_diff_pct(t, v, -v) > 20 * RMS_BOUND_PCT
    assert check.rms_diff_pct(t, v, 2 * v) > 10 * RMS_BOUND_PCT
    assert check.rms_diff_pct(t, v, 0.5 * v) > 5 * RMS_BOUND_PCT
    late = np.interp(t - 5e-12, t, v)
    assert check.rms_diff_pct(t, v, late) > RMS_BOUND_PCT


def test_spice_export_agrees_with_s_parameters():
    rundir = RUN / "test"
    figs = check.pulse_check("ch14", rundir)
    assert figs["pulse_rms_diff_pct"] < RMS_BOUND_PCT
    assert figs["pulse_peak_spice_mv"] == pytest.approx(figs["pulse_peak_fft_mv"], rel=0.01)
    assert abs(figs["loss_5ghz_spice_db"] - figs["loss_5ghz_db"]) < LOSS_AGREEMENT_DB
    assert abs(figs["loss_5ghz_db"] - 14.0) <= 0.2
    # the export holds the connector too: its SDD11 at 5 GHz against the closed form
    s11 = complex(figs["sdd11_5ghz_spice_re"], figs["sdd11_5ghz_spice_im"])
    assert abs(s11 - S11_CONNECTOR_5GHZ) <= S11_TOLERANCE
    text = (rundir / "channel14.spice").read_text()
    assert re.search(r"^\.subckt channel14 inp inn outp outn\s*$", text, re.M)
    for line in text.splitlines():
        if line and line[0] in "RCLGFVTX":
            assert "eq" not in line.split()[1:5]


# SDD11 at 5 GHz of the connector, in closed form: per line, the 65 ohm pin of 5 mm at
# eps_eff 4 (beta l = 2 pi 5 GHz x 5 mm x 2 / c = 60.0 degrees, lossless), then the
# 0.2 pF pad in parallel with 50 ohm (the trace behind it, matched):
#   Z_L = 50 || 1/(j w 0.2 pF) = 45.5 - j14.3 ohm,
#   Z_in = 65 (Z_L + j65 tan 60.0) / (65 + j Z_L tan 60.0) = 53.9 + j23.9 ohm,
#   S11 = (Z_in - 50) / (Z_in + 50) = 0.086 + j0.210 (|S11| 0.227 at 67.7 degrees).
# The closed form leaves out the trace's own impedance at 5 GHz, 51.3 - j0.1 ohm
# (its skin and dielectric loss), which moves S11 by about 0.011; the pin's loss and the
# far end's echo (28 dB down) are smaller. Hence 0.02 on the complex distance. Without
# the connector the model's SDD11 is 0.012 (0.22 away), without the pad
# 0.202 + j0.104 (0.16 away), with a 50 ohm pin -0.103 + j0.095 (0.22 away).
S11_CONNECTOR_5GHZ = complex(0.086, 0.210)
S11_TOLERANCE = 0.02


def test_connector_s11_at_5ghz_model():
    for name in CHANNELS:              # the same connector on both sets
        s11 = build.sdd(name, [5e9]).s[0, 0, 0]
        assert abs(s11 - S11_CONNECTOR_5GHZ) <= S11_TOLERANCE, (name, s11)
    # the same figure per line (the lines are uncoupled, 50 ohm ports)
    s11_line = build.single_line("ch14", [5e9]).s[0, 0, 0]
    assert abs(s11_line - S11_CONNECTOR_5GHZ) <= S11_TOLERANCE
    # and the bound is tight enough to see the connector go
    bare = dataclasses.replace(CH14, conn_length_m=1e-9, conn_shunt_c=0.0)
    assert abs(build.sdd(bare, [5e9]).s[0, 0, 0] - S11_CONNECTOR_5GHZ) > 5 * S11_TOLERANCE


def test_passivity_check_known_answers():
    # Blocks that are ideal 50 ohm thrus (S = [[0, 1], [1, 0]], no pole) between the
    # lossless T lines make a lossless line: every singular value is 1 at every
    # frequency. A gain of 1.1 in each of the 5 blocks (near, 3 mid, far) gives 1.1^5.
    def thru(gain):
        return {"poles": np.array([], dtype=complex), "residues": np.zeros((4, 0), complex),
                "constants": np.array([0.0, gain, gain, 0.0])}
    f = build.passivity_grid("ch14")
    for gain, expected in ((1.0, 1.0), (1.1, 1.1 ** 5), (0.9, 0.9 ** 5)):
        fit = {"near": thru(gain), "mid": thru(gain), "far": thru(gain), "tau": 0.48e-9,
               "pieces": 4}
        sv, _ = build.max_singular(fit, f[::50])
        assert sv == pytest.approx(expected, rel=1e-9)
    # the grid: DC, a log grid up to 100 THz, the T lines' ripple resolved below 400 GHz
    assert f[0] == 0.0 and f[-1] == pytest.approx(100e12)
    assert np.all(np.diff(f) > 0)
    low = f[(f > 1e9) & (f < 400e9)]
    assert np.diff(low).max() <= CH14.fit_df / 8 * 1.0001


@pytest.mark.parametrize("name", ["ch14", "ch18"])
def test_export_is_passive_to_100_thz(name):
    fit = build.vector_fit(name)
    e = fit["errors"]
    assert e["max_singular"] <= 1.0
    # no pole of the export above fit_pole_f_max, none unstable
    for label in ("near", "mid", "far"):
        p = fit[label]["poles"]
        assert np.all(p.real < 0)
        assert np.all(np.abs(p) <= 2 * np.pi * get(name).fit_pole_f_max)
    # and the check sees a non-passive fit: the far block's S21 constant up by 0.5
    bad = dict(fit)
    bad["far"] = {**fit["far"], "constants": fit["far"]["constants"] + [0, 0.5, 0.5, 0]}
    assert build.max_singular(bad, build.passivity_grid(name))[0] > 1.0


def test_export_decays_into_50_ohm_and_180_ff():
    # Before its poles were held to the band, the export's tail into this load grew
    # (high-frequency rms at the far end 0.15 then 0.82 uV over the two windows, 3x a ns)
    # where the fixed export's falls (0.040 then 0.016 uV; ch18, by hand: 0.050 then
    # 0.021 uV).
    figs = check.decay_check("ch14", RUN / "decay_test")
    assert figs["decay_peak_mv"] == pytest.approx(203.4, abs=2.0)
    assert figs["decay_far_pp_late_2_uv"] < figs["decay_far_pp_late_1_uv"]
    late_1, late_2 = figs["decay_far_hf_late_1_uv"], figs["decay_far_hf_late_2_uv"]
    assert late_2 < late_1
    assert late_2 < 1e-6 * figs["decay_peak_mv"] * 1e3          # under 1 ppm of the peak
    # the near end's windows hold the far end's reflection (printed, not judged here)
    assert figs["decay_near_hf_late_2_uv"] < 1e3
    assert figs["decay_cpu_s"] > 0


def test_decay_figures_see_growth_and_refuse_garbage():
    # A decaying and a growing 1 THz ripple on a slow tail: the high-frequency rms
    # falls in the one and rises in the other, whatever the tail does.
    t = np.arange(0, 6e-9, check.DECAY_STEP)
    tail = 0.2 * np.exp(-(t - 2e-9) ** 2 / (0.2e-9) ** 2)
    ripple = 1e-6 * np.sin(2 * np.pi * 1e12 * t)
    t_peak = 2e-9
    down = check.decay_figures(t, tail + ripple * np.exp(-t / 1e-9), tail, t_peak)
    up = check.decay_figures(t, tail + ripple * np.exp(t / 1e-9), tail, t_peak)
    assert down["decay_far_hf_late_2_uv"] < down["decay_far_hf_late_1_uv"]
    assert up["decay_far_hf_late_2_uv"] > up["decay_far_hf_late_1_uv"]
    # e^(0.7 ns / 1 ns) = 2.01 between the windows
    assert up["decay_far_hf_late_2_uv"] / up["decay_far_hf_late_1_uv"] == pytest.approx(
        math.exp(0.7), rel=0.05)
    assert down["decay_peak_mv"] == pytest.approx(200.0, rel=1e-3)
    with pytest.raises(ValueError):
        check.decay_figures(t[:1000], tail[:1000], tail[:1000], t_peak)   # stops too soon
    bad = tail.copy()
    bad[5000] = np.inf
    with pytest.raises(ValueError):
        check.decay_figures(t, bad, tail, t_peak)
    with pytest.raises(ValueError):
        check.decay_figures(t, tail[:-1], tail, t_peak)


def test_ladder_form_has_ten_sections_per_wavelength():
    ch = dataclasses.replace(CH14, spice_form="ladder")
    text = build.spice_text(ch)
    per_line = len(re.findall(r"^Rp\d+dc ", text, re.M))
    delay = (ch.trace_length_m + ch.conn_length_m) * math.sqrt(ch.eps_eff) / build.C_LIGHT
    assert per_line >= 10 * 20e9 * delay
    assert re.search(r"^\.subckt channel14 inp inn outp outn\s*$", text, re.M)


def test_unknown_or_garbled_parameter_sets_raise():
    with pytest.raises(ChannelError):
        get("ch15")
    with pytest.raises(ChannelError):
        build.loss_db("")
    good = CH14.as_dict()
    assert Channel.from_dict(good) == CH14
    missing = dict(good)
    del missing["r_skin"]
    with pytest.raises(ChannelError, match="missing"):
        Channel.from_dict(missing)
    with pytest.raises(ChannelError, match="unknown"):
        Channel.from_dict({**good, "r_skn": 1.0})
    for key, bad in [("r_skin", float("nan")), ("trace_length_m", -0.3), ("tan_delta", "0.02"),
                     ("eps_eff", 0.5), ("spice_form", "ltra"), ("spice_name", "eq"),
                     ("skin_branches", 2.5), ("fit_f_lo", 30e9)]:
        with pytest.raises(ChannelError):
            Channel.from_dict({**good, key: bad})
    with pytest.raises(ChannelError):
        build.write_spice({**good, "conn_z0_odd": 0.0}, "unused.spice")
    with pytest.raises(ChannelError):
        get(["ch14"])


def test_bad_inputs_to_the_measurements_raise():
    t, v = build.pulse_response("ch14")
    with pytest.raises(ValueError):
        build.pulse_response("ch14", dt=0.0)
    with pytest.raises(ValueError):
        build.pulse_response("ch14", ui=100e-12, dt=50e-12)
    with pytest.raises(ValueError):
        check.rms_diff_pct(t, v, v[:-1])
    with pytest.raises(ValueError):
        check.rms_diff_pct(t, -np.abs(v), v)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        check.rms_diff_pct(t, v, bad)
