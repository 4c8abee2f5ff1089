"""Tests of the channel builder (channel/build.py), its parameter sets and its check.

One test runs ngspice (the pulse through the SPICE export, about 10 s); the rest
are Python only. The whole file takes about 20 s.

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
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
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
    rundir = ROOT / "build" / "work" / "channel" / "test"
    figs = check.pulse_check("ch14", rundir)
    assert figs["pulse_rms_diff_pct"] < RMS_BOUND_PCT
    assert figs["pulse_peak_spice_mv"] == pytest.approx(figs["pulse_peak_fft_mv"], rel=0.01)
    assert abs(figs["loss_5ghz_spice_db"] - figs["loss_5ghz_db"]) < LOSS_AGREEMENT_DB
    assert abs(figs["loss_5ghz_db"] - 14.0) <= 0.2
    text = (rundir / "channel14.spice").read_text()
    assert re.search(r"^\.subckt channel14 inp inn outp outn\s*$", text, re.M)
    for line in text.splitlines():
        if line and line[0] in "RCLGFVTX":
            assert "eq" not in line.split()[1:5]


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
