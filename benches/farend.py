"""The far end of the lane from the pads: the channel driven by the pad voltages.

The lane deck (benches/lane.py) simulates the whole transmitter with the channel and the
far end's terminations connected to its pads, so the driver sees the channel's real
input impedance; it stops once the last compared bit has left the pads. The channel and
its terminations are linear and passive, so the far end is fully given by the voltages
at the channel's input: this module writes a second, small ngspice deck in which the
same channel subcircuit, with the same far-end load (50 ohm per side to the termination
supply and 180 fF per side), is driven at its input by the pad voltages the lane
recorded (piecewise linear between the lane's own time points), and returns the far
end. What the lane then compares is that far end.

The replay differs from the far end of the same transient only by the piecewise-linear
reading of the pads between the lane's time points: the lane prints the rms and the
largest difference over the time both cover (replay_rms_mv, replay_max_mv, from
compare()) and fails above REPLAY_RMS_MAX_MV.

Every bad input raises ValueError: unequal or too short arrays, times that do not
increase, values that are not finite, an end before the last pad sample.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

R_TERM = 50.0            # far-end termination per side, to the termination supply
C_FAR = "180f"           # far-end load per side
REPLAY_TMAX = 2e-12      # the replay deck's largest step
REPLAY_RMS_MAX_MV = 3.0  # the replay must match the lane's own far end within this rms:
                         # at the lane's tolerances (reltol 2e-3) its own far end carries
                         # the Newton iteration's error, 1.2 mV rms against the replay at
                         # tt (about 0.6 ps of time shift); a wrong channel, load or sign
                         # gives tens of mV
PER_LINE = 6             # PWL points per continuation line


def _pads(t, vp, vn) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if t.ndim != 1 or vp.shape != t.shape or vn.shape != t.shape:
        raise ValueError(f"time and the two pad voltages must be 1-D arrays of equal length "
                         f"(got {t.shape}, {vp.shape}, {vn.shape})")
    if t.size < 3:
        raise ValueError(f"the pad waveforms need at least 3 samples, not {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vp)) and np.all(np.isfinite(vn))):
        raise ValueError("a pad waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the times of the pad waveforms do not strictly increase")
    return t, vp, vn


def _pwl(name: str, node: str, t: np.ndarray, v: np.ndarray) -> str:
    pts = [f"{a:.9e} {b:.7f}" for a, b in zip(t, v)]
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(pts), PER_LINE):
        lines.append("+ " + " ".join(pts[k:k + PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines)


def replay_deck(t, vp, vn, vterm: float, t_end: float, channel_include: Path,
                channel: str, out: Path, tmax: float = REPLAY_TMAX) -> str:
    """The replay deck: `channel` (a subcircuit inp inn outp outn of channel_include)
    driven at its input by vp and vn (V against node 0, PWL between the samples t,
    held at their last value after it), its outputs into R_TERM per side to vterm (V)
    and C_FAR per side, from 0 to t_end (s); writes time, v(farp), v(farn) to `out`."""
    t, vp, vn = _pads(t, vp, vn)
    vterm = float(vterm)
    if not np.isfinite(vterm):
        raise ValueError(f"the termination supply must be a number, not {vterm!r}")
    t_end = float(t_end)
    if not t_end >= t[-1]:
        raise ValueError(f"the replay must run to at least the last pad sample "
                         f"({t[-1]:.4e} s), not {t_end:.4e} s")
    if not 0 < tmax <= 10e-12:
        raise ValueError(f"largest step {tmax} s lies outside 0..10 ps")
    return "\n".join([
        "* far-end replay: the lane's channel driven by the lane's pad voltages (benches/farend.py)",
        f".include {Path(channel_include).resolve()}",
        _pwl("vtxp", "txp", t, vp),
        _pwl("vtxn", "txn", t, vn),
        f"vterm vterm 0 {vterm:.6g}",
        f"xch txp txn farp farn {channel}",
        f"rtp farp vterm {R_TERM:g}", f"rtn farn vterm {R_TERM:g}",
        f"cfp farp 0 {C_FAR}", f"cfn farn 0 {C_FAR}",
        ".options method=gear reltol=1e-4",
        ".control", "set num_threads=1",
        f"tran {tmax:g} {t_end:.9e} 0 {tmax:g}",
        f"wrdata {Path(out).resolve()} v(farp) v(farn)",
        "quit", ".endc", ".end", ""])


def read_far(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """The replay deck's output (wrdata of v(farp) v(farn)): (time, farp - farn). ngspice
    writes a time point twice at a breakpoint of the PWL sources; of such rows the last
    is kept. A missing or garbled file, or times that go back, raise."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no far-end file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path} is not a wrdata table: {exc}") from exc
    if data.shape[1] != 4 or data.shape[0] < 3:
        raise ValueError(f"{path} holds {data.shape} numbers, not rows of time, farp, time, farn")
    t = data[:, 0]
    if not np.array_equal(t, data[:, 2]):
        raise ValueError(f"{path}: the time columns differ")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: the times go back")
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], data[keep, 1] - data[keep, 3]


def compare(t_lane, vdiff_lane, t_far, vdiff_far, t_from: float, t_to: float) -> dict:
    """The replayed far end against the lane's own over [t_from, t_to] (both on the
    lane's time points): rms and largest difference in mV."""
    t_lane, vdiff_lane, _ = _pads(t_lane, vdiff_lane, vdiff_lane)
    t_far, vdiff_far, _ = _pads(t_far, vdiff_far, vdiff_far)
    if not t_from < t_to:
        raise ValueError(f"the span {t_from} .. {t_to} s is empty")
    sel = (t_lane >= t_from) & (t_lane <= t_to)
    if np.count_nonzero(sel) < 3 or t_far[0] > t_from or t_far[-1] < t_to:
        raise ValueError("the span to compare is not covered by both waveforms")
    d = np.interp(t_lane[sel], t_far, vdiff_far) - vdiff_lane[sel]
    return {"replay_rms_mv": float(np.sqrt(np.mean(d ** 2))) * 1e3,
            "replay_max_mv": float(np.max(np.abs(d))) * 1e3}
