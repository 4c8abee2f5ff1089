"""Check the channel's SPICE export against its scikit-rf S-parameters.

    python3 -m channel.check [--name ch14] [--form fit|ladder] [--timing]
                             [--out build/work/channel/check]

Writes the SPICE subcircuit of the named parameter set (channel/build.py) into
the run folder and runs ngspice (benches/spicekit.py) on it:

- a 100 ps (1 UI at 10 Gb/s) differential pulse, 1 V open-circuit (+-0.5 V per
  side), 25 ps 10-90 % linear edges, from 50 ohm per side into the channel, 50 ohm
  per side to ground behind it; transient with a 1 ps maximum step;
- an AC point at 5 GHz with the same terminations: loss_5ghz_spice_db.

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
    rundir = Path(rundir or ROOT / "build" / "work" / "channel" / "check" / ch.name)
    rundir.mkdir(parents=True, exist_ok=True)
    spice_file = build.write_spice(ch, rundir / f"{ch.spice_name}.spice")
    t_ref, v_ref = build.pulse_response(ch, ui=UI, dt=DT, rs=RS, rl=RL, edge_10_90=EDGE_10_90,
                                        t0=T0, amplitude=AMPLITUDE)
    i_peak = int(np.argmax(v_ref))
    t_stop = t_ref[i_peak] + (POST_UI + 2) * UI
    log = spicekit.run(pulse_deck(ch, spice_file.resolve(), t_stop), rundir, "pulse")
    figs = spicekit.figures(log)
    (loss_spice,) = spicekit.need(figs, "loss_5ghz_spice_db")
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
    return {
        "pulse_peak_spice_mv": float(v_sp_i.max() * 1e3),
        "pulse_peak_fft_mv": float(v_cmp.max() * 1e3),
        "pulse_rms_diff_pct": rms_diff_pct(t_cmp, v_cmp, v_sp_i),
        "pulse_peak_time_diff_ps": float((t_cmp[np.argmax(v_sp_i)] - t_cmp[np.argmax(v_cmp)]) * 1e12),
        "loss_5ghz_db": build.loss_db(ch),
        "loss_5ghz_spice_db": loss_spice,
    }


def timing_check(name="ch14", rundir: Path | None = None) -> dict[str, float]:
    """CPU seconds of a 25 ns PRBS transient with and without the channel."""
    ch = get(name)
    rundir = Path(rundir or ROOT / "build" / "work" / "channel" / "check" / ch.name)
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
    ap.add_argument("--out", default=None, help="run folder (default build/work/channel/check/NAME)")
    args = ap.parse_args(argv)
    try:
        ch = get(args.name)
        if args.form:
            ch = dataclasses.replace(ch, spice_form=args.form)
        out = Path(args.out) if args.out else None
        figs = pulse_check(ch, out)
        if args.timing:
            figs.update(timing_check(ch, out))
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
