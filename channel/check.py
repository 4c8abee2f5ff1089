"""Check the channel's SPICE export against its scikit-rf S-parameters.

    python3 -m channel.check [--name ch14] [--form fit|ladder] [--timing] [--decay]
                             [--out build/channel/check/NAME]

Writes the SPICE subcircuit of the named parameter set (channel/build.py) into
the run folder and runs ngspice (benches/spicekit.py) on it:

- a 100 ps (1 UI at 10 Gb/s) differential pulse, 1 V open-circuit (+-0.5 V per
  side), 25 ps 10-90 % linear edges, from 50 ohm per side into the channel, 50 ohm
  per side to ground behind it; transient with a 1 ps maximum step;
- an AC point at 5 GHz with the same terminations: loss_5ghz_spice_db and SDD11.

The same pulse through the same terminations is computed from the S-parameters
by FFT (channel.build.pulse_response). Printed, as `name = value`:

    pulse_peak_spice_mv   peak of the far-end differential pulse, ngspice
    pulse_peak_fft_mv     the same from the S-parameters
    pulse_rms_diff_pct    rms of the difference over the main part of the
                          response (5 UI before the FFT peak to 20 UI after it),
                          in % of the FFT peak
    pulse_peak_time_diff_ps   time of the ngspice peak less that of the FFT peak
    loss_5ghz_db          -20 log10 |SDD21| at 5 GHz of the scikit-rf model
    loss_5ghz_spice_db    the same from ngspice's AC analysis of the export
    sdd11_5ghz_re, _im    SDD11 at 5 GHz (100 ohm) of the scikit-rf model
    sdd11_5ghz_spice_re, _im   the same from ngspice's AC analysis: 2 V_in / V_s - 1
                          with the 100 ohm differential source

With --decay it also runs the pulse into 50 ohm and 180 fF per side with fixed
0.05 ps trapezoidal steps (method=trap: no numerical damping) up to 2.8 ns after
the far-end peak, before the first echo, and prints the far end's peak-to-peak
and both ends' high-frequency rms (above a few hundred GHz) over two 0.7 ns
windows (decay_*_late_1, decay_*_late_2): a stable export's far end falls from the
first window to the second, a growing mode's rises (decay_check, decay_figures).

With --timing it also runs a 25 ns transient (250 bits of PRBS7 at 10 Gb/s from a
PWL source with 25 ps edges, 50 ohm in front, 50 ohm to ground behind, 1 ps
maximum step), once with the channel and once without, and prints the CPU
seconds of each ngspice run and their difference (tran_cpu_channel_s,
tran_cpu_bare_s, tran_cpu_added_s).

Exits non-zero when ngspice fails or a figure is missing.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicekit  # noqa: E402  (benches/spicekit.py, the project's ngspice runner)

from channel import build  # noqa: E402
from channel.params import ChannelError, get  # noqa: E402

UI = 100e-12
EDGE_10_90 = 25e-12
T0 = 100e-12
AMPLITUDE = 1.0          # V, differential open-circuit
RS = RL = 50.0
DT = 1e-12
PRE_UI, POST_UI = 5, 20  # the main part of the pulse response


def _pwl(points, scale: float) -> str:
    return " ".join(f"{t:.6g} {v * scale:.6g}" for t, v in points)


def pulse_deck(ch, spice_file: Path, t_stop: float) -> str:
    pts = build.pulse_points(UI, EDGE_10_90 / 0.8, T0, AMPLITUDE / 2)
    return f"""* channel pulse check: {ch.spice_name}
.include {spice_file}
vsp sp 0 pwl({_pwl(pts, 1.0)})
vsn sn 0 pwl({_pwl(pts, -1.0)})
rsp sp inp {RS:g}
rsn sn inn {RS:g}
xch inp inn outp outn {ch.spice_name}
rlp outp 0 {RL:g}
rln outn 0 {RL:g}
.control
set num_threads=1
tran {DT:g} {t_stop:.6g} 0 {DT:g}
set wr_singlescale
wrdata pulse.txt v(outp)-v(outn)
alter vsp ac = 0.5
alter vsn ac = -0.5
ac lin 1 5g 5g
let sdd21 = 2 * mag(v(outp) - v(outn)) / (0.5 - (-0.5))
let lossdb = -20 * log10(sdd21)
echo "loss_5ghz_spice_db = $&lossdb"
let sdd11 = 2 * (v(inp) - v(inn)) / (0.5 - (-0.5)) - 1
let sdd11re = real(sdd11)
let sdd11im = imag(sdd11)
echo "sdd11_5ghz_spice_re = $&sdd11re"
echo "sdd11_5ghz_spice_im = $&sdd11im"
.endc
.end
"""


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """PRBS7 (x^7 + x^6 + 1), fixed seed."""
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def timing_deck(ch, spice_file: Path | None, bits: int = 250) -> str:
    edge = EDGE_10_90 / 0.8
    pts, prev = [(0.0, -0.5)], -0.5
    for i, b in enumerate(prbs7(bits)):
        v = 0.5 if b else -0.5
        if v != prev:
            pts += ([(i * UI, prev)] if i else []) + [(i * UI + edge, v)]
            prev = v
    body = (f".include {spice_file}\nxch inp inn outp outn {ch.spice_name}\n"
            if spice_file else "rthp inp outp 1m\nrthn inn outn 1m\n")
    return f"""* channel timing: {ch.spice_name if spice_file else 'no channel'}, {bits} bits PRBS7
vsp sp 0 pwl({_pwl(pts, 1.0)})
vsn sn 0 pwl({_pwl(pts, -1.0)})
rsp sp inp {RS:g}
rsn sn inn {RS:g}
{body}rlp outp 0 {RL:g}
rln outn 0 {RL:g}
.control
set num_threads=1
tran {DT:g} {bits * UI:.6g} 0 {DT:g}
let vd = v(outp) - v(outn)
meas tran vpp pp vd
echo "vpp_out = $&vpp"
.endc
.end
"""


DECAY_STEP = 0.05e-12    # s: fixed trapezoidal step of the decay check
DECAY_CL = 180e-15       # F per side at the far end: the specification's receiver load
DECAY_WINDOW = 0.7e-9    # s: length of each window whose tail is compared
DECAY_SMOOTH = 2e-12     # s: span of the moving average that high_frequency_part takes out


def decay_deck(ch, spice_file: Path, t_stop: float, step: float = DECAY_STEP,
               cl: float = DECAY_CL) -> str:
    """The 100 ps pulse of pulse_deck from 50 ohm per side into the channel and, at the
    far end, 50 ohm and `cl` per side; trapezoidal integration at a fixed step (the
    maximum step equals it), no numerical damping from the integration method."""
    pts = build.pulse_points(UI, EDGE_10_90 / 0.8, T0, AMPLITUDE / 2)
    return f"""* channel decay check: {ch.spice_name}, 50 ohm and {cl * 1e15:g} fF per side
.include {spice_file}
vsp sp 0 pwl({_pwl(pts, 1.0)})
vsn sn 0 pwl({_pwl(pts, -1.0)})
rsp sp inp {RS:g}
rsn sn inn {RS:g}
xch inp inn outp outn {ch.spice_name}
rlp outp 0 {RL:g}
rln outn 0 {RL:g}
clp outp 0 {cl:g}
cln outn 0 {cl:g}
.options method=trap
.control
set num_threads=1
tran {step:g} {t_stop:.6g} 0 {step:g}
set wr_singlescale
wrdata decay.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
"""


def high_frequency_part(t: np.ndarray, v: np.ndarray, step: float = DECAY_STEP,
                        span: float = DECAY_SMOOTH) -> tuple[np.ndarray, np.ndarray]:
    """v less its moving average over `span`, on a uniform grid of `step` (v linearly
    interpolated onto it). The average's first null is at 1 / span (500 GHz for 2 ps):
    what is left lies above a few hundred GHz, where the channel's own response is
    over 100 dB down, so it is the export's own fast dynamics (a growing mode of a
    non-passive fit) or numerical noise. Returns (grid, residual); the grid's first
    and last span / 2 are dropped (the average is not defined there)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    tu = np.arange(t[0], t[-1], step)
    k = max(2, int(round(span / step)))
    if len(tu) < 4 * k:
        raise ValueError("the waveform is too short for its high-frequency part")
    vu = np.interp(tu, t, v)
    smooth = np.convolve(vu, np.ones(k) / k, mode="same")
    return tu[k:-k], (vu - smooth)[k:-k]


def decay_figures(t: np.ndarray, v_far: np.ndarray, v_near: np.ndarray,
                  t_peak: float, window: float = DECAY_WINDOW) -> dict[str, float]:
    """The pulse's far-end peak and, over two windows after it, the peak-to-peak of the
    far end and the rms of the high-frequency part (high_frequency_part) of both ends.

    late_1 = [t_peak + 2 window, t_peak + 3 window], late_2 the window after it; both
    lie before the far end's first echo (one round trip, twice the line's delay,
    after the peak). A stable export's tail decays there from late_1 to late_2, and
    so does its high-frequency part; a growing mode makes the latter rise. The near
    end's figures are printed, not judged: the far end's reflection reaches the near
    end one line delay after the far-end peak, inside these windows (ch14: at the
    end of late_1; ch18: in late_2).
    """
    t, v_far, v_near = (np.asarray(x, dtype=float) for x in (t, v_far, v_near))
    if not (t.ndim == 1 and t.shape == v_far.shape == v_near.shape and len(t) > 10):
        raise ValueError("the decay waveform must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v_far)) and np.all(np.isfinite(v_near))):
        raise ValueError("the decay waveform holds non-finite values (it blew up)")
    if not np.all(np.diff(t) > 0):
        raise ValueError("the decay waveform's time is not increasing")
    out = {"decay_peak_mv": float(v_far.max() * 1e3)}
    hf = {end: high_frequency_part(t, v) for end, v in (("far", v_far), ("near", v_near))}
    for k, label in ((2, "late_1"), (3, "late_2")):
        a, b = t_peak + k * window, t_peak + (k + 1) * window
        if b > hf["far"][0][-1]:
            raise ValueError(f"the decay run stops at {t[-1]:.4g} s, before {b:.4g} s")
        m = (t >= a) & (t <= b)
        if m.sum() < 10:
            raise ValueError("too few samples in a decay window")
        out[f"decay_far_pp_{label}_uv"] = float(np.ptp(v_far[m]) * 1e6)
        for end, (tu, r) in hf.items():
            mu = (tu >= a) & (tu <= b)
            out[f"decay_{end}_hf_{label}_uv"] = float(np.sqrt(np.mean(r[mu] ** 2)) * 1e6)
    return out


def decay_check(name="ch14", rundir: Path | None = None, step: float = DECAY_STEP,
                cl: float = DECAY_CL) -> dict[str, float]:
    """Run decay_deck on the export of `name` up to the end of the second late window
    (the first echo arrives later) and return decay_figures and the run's CPU seconds."""
    ch = get(name)
    rundir = Path(rundir or ROOT / "build" / "channel" / "decay" / ch.name)
    rundir.mkdir(parents=True, exist_ok=True)
    spice_file = build.write_spice(ch, rundir / f"{ch.spice_name}.spice")
    t_ref, v_ref = build.pulse_response(ch, ui=UI, dt=DT, rs=RS, rl=RL, cl=cl,
                                        edge_10_90=EDGE_10_90, t0=T0, amplitude=AMPLITUDE)
    t_peak = float(t_ref[int(np.argmax(v_ref))])
    t_stop = t_peak + 4 * DECAY_WINDOW + 2 * DECAY_SMOOTH
    round_trip = 2 * (t_peak - T0)
    if t_stop > t_peak + round_trip:
        raise ValueError("the decay windows reach the first echo: shorten DECAY_WINDOW")
    log, cpu = _run_cpu(decay_deck(ch, spice_file.resolve(), t_stop, step, cl), rundir, "decay")
    path = rundir / "decay.txt"
    if not path.is_file():
        raise spicekit.SpiceError(f"ngspice wrote no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 100:
        raise spicekit.SpiceError(f"{path} holds no waveform")
    figs = decay_figures(data[:, 0], data[:, 1], data[:, 2], t_peak)
    figs["decay_cpu_s"] = cpu
    return figs


def _run_cpu(deck: str, rundir: Path, name: str) -> tuple[str, float]:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spicekit.run(deck, rundir, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def rms_diff_pct(t: np.ndarray, v_ref: np.ndarray, v: np.ndarray, ui: float = UI) -> float:
    """rms of (v - v_ref) over PRE_UI before to POST_UI after v_ref's peak, in % of that peak."""
    t, v_ref, v = (np.asarray(x, dtype=float) for x in (t, v_ref, v))
    if not (t.shape == v_ref.shape == v.shape) or t.ndim != 1 or len(t) < 3:
        raise ValueError("t, v_ref and v must be 1-D arrays of one length")
    if not (np.all(np.isfinite(v_ref)) and np.all(np.isfinite(v))):
        raise ValueError("the responses hold non-finite values")
    i = int(np.argmax(v_ref))
    peak = v_ref[i]
    if not peak > 0:
        raise ValueError("the reference response has no positive peak")
    win = (t >= t[i] - PRE_UI * ui) & (t <= t[i] + POST_UI * ui)
    if t[i] - PRE_UI * ui < t[0] or t[i] + POST_UI * ui > t[-1]:
        raise ValueError("the responses do not cover the main part of the pulse")
    return float(np.sqrt(np.mean((v[win] - v_ref[win]) ** 2)) / peak * 100)


def pulse_check(name="ch14", rundir: Path | None = None) -> dict[str, float]:
    """Run the pulse and AC decks on the export of `name`; return the figures."""
    ch = get(name)
    rundir = Path(rundir or ROOT / "build" / "channel" / "check" / ch.name)
    rundir.mkdir(parents=True, exist_ok=True)
    spice_file = build.write_spice(ch, rundir / f"{ch.spice_name}.spice")
    t_ref, v_ref = build.pulse_response(ch, ui=UI, dt=DT, rs=RS, rl=RL, edge_10_90=EDGE_10_90,
                                        t0=T0, amplitude=AMPLITUDE)
    i_peak = int(np.argmax(v_ref))
    t_stop = t_ref[i_peak] + (POST_UI + 2) * UI
    log = spicekit.run(pulse_deck(ch, spice_file.resolve(), t_stop), rundir, "pulse")
    figs = spicekit.figures(log)
    loss_spice, s11_re, s11_im = spicekit.need(figs, "loss_5ghz_spice_db", "sdd11_5ghz_spice_re",
                                               "sdd11_5ghz_spice_im")
    path = rundir / "pulse.txt"
    if not path.is_file():
        raise spicekit.SpiceError(f"ngspice wrote no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise spicekit.SpiceError(f"{path} holds no waveform")
    t_sp, v_sp = data[:, 0], data[:, 1]
    keep = t_ref <= t_sp[-1]
    t_cmp, v_cmp = t_ref[keep], v_ref[keep]
    v_sp_i = np.interp(t_cmp, t_sp, v_sp)
    s11_model = build.sdd(ch, [5e9]).s[0, 0, 0]
    return {
        "pulse_peak_spice_mv": float(v_sp_i.max() * 1e3),
        "pulse_peak_fft_mv": float(v_cmp.max() * 1e3),
        "pulse_rms_diff_pct": rms_diff_pct(t_cmp, v_cmp, v_sp_i),
        "pulse_peak_time_diff_ps": float((t_cmp[np.argmax(v_sp_i)] - t_cmp[np.argmax(v_cmp)]) * 1e12),
        "loss_5ghz_db": build.loss_db(ch),
        "loss_5ghz_spice_db": loss_spice,
        "sdd11_5ghz_re": float(s11_model.real),
        "sdd11_5ghz_im": float(s11_model.imag),
        "sdd11_5ghz_spice_re": s11_re,
        "sdd11_5ghz_spice_im": s11_im,
    }


def timing_check(name="ch14", rundir: Path | None = None) -> dict[str, float]:
    """CPU seconds of a 25 ns PRBS transient with and without the channel."""
    ch = get(name)
    rundir = Path(rundir or ROOT / "build" / "channel" / "check" / ch.name)
    rundir.mkdir(parents=True, exist_ok=True)
    spice_file = build.write_spice(ch, rundir / f"{ch.spice_name}.spice")
    log_ch, cpu_ch = _run_cpu(timing_deck(ch, spice_file.resolve()), rundir, "timing")
    log_bare, cpu_bare = _run_cpu(timing_deck(ch, None), rundir, "timing_bare")
    spicekit.need(spicekit.figures(log_ch), "vpp_out")
    spicekit.need(spicekit.figures(log_bare), "vpp_out")
    return {"tran_cpu_channel_s": cpu_ch, "tran_cpu_bare_s": cpu_bare,
            "tran_cpu_added_s": cpu_ch - cpu_bare}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m channel.check", description=__doc__.split("\n")[0])
    ap.add_argument("--name", default="ch14", help="parameter set (channel/params.py)")
    ap.add_argument("--form", choices=("fit", "ladder"), default=None,
                    help="SPICE form to check (default: the set's own)")
    ap.add_argument("--timing", action="store_true", help="also time a 25 ns transient")
    ap.add_argument("--decay", action="store_true",
                    help="also run the pulse into 50 ohm and 180 fF per side with 0.05 ps "
                         "trapezoidal steps (about a CPU minute)")
    ap.add_argument("--out", default=None, help="run folder (default build/channel/check/NAME)")
    args = ap.parse_args(argv)
    try:
        ch = get(args.name)
        if args.form:
            ch = dataclasses.replace(ch, spice_form=args.form)
        out = Path(args.out) if args.out else None
        figs = pulse_check(ch, out)
        if args.timing:
            figs.update(timing_check(ch, out))
        if args.decay:
            figs.update(decay_check(ch, out))
    except (ChannelError, spicekit.SpiceError, ValueError) as exc:
        print(f"channel.check: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        if not math.isfinite(v):
            print(f"channel.check: {k} is not a number", file=sys.stderr)
            return 1
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
