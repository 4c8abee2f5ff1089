"""What the HBT CML block benches share: the clock sources' L2 levels, the edge ramp,
the bias stand-in and a PWL formatter.

Used by cml_latch_tran, cml_buf_tran, cml_div2_tran and cml_ser2_tran; BIAS_N and
crossings by cml_mux2_tran, retime_taps_tran and carve_mux4_tran (BIAS_N).
"""
from __future__ import annotations

import numpy as np

# VBE of an npn13G2 Nx=1 follower at 1.5 mA (the output followers of cml_buf), from an
# operating-point run of the kit's model at each corner: sets the L2 level of the clock
# sources (L2 high = vcc - VBE, low 0.3 V below).
VBE_FOLLOWER = {"tt": 0.891, "ss_hot": 0.856, "ss_cold": 0.930, "ff_cold": 0.893}
RAMP = 25e-12 / 0.8     # linear ramp whose 10-90 % time is 25 ps

BIAS = """* bias stand-in: 50 uA reference (1 Mohm output resistance) into one tail unit
iref vcc bref 50u
rref vcc bref 1meg
xqr bref vb er 0 npn13G2v Nx=1 El=1
xrr er 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xqh vcc bref vb 0 npn13G2v Nx=1 El=1
xrh vb 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0
xcvb vb 0 cap_cmim w=20e-6 l=20e-6 m=1
"""


def pwl(times_levels: list[tuple[float, float]]) -> str:
    """ngspice PWL points from (time, level) pairs."""
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in times_levels)


# The bias stand-in as a template for benches that need several: {n} names the copy,
# {vb} its bias line; the 40 x 40 um MIM on bref holds the reference node.
BIAS_N = """* bias stand-in {n}: 50 uA reference (1 Mohm output resistance) into one tail unit
iref{n} vcc bref{n} 50u
rref{n} vcc bref{n} 1meg
xqr{n} bref{n} {vb} er{n} 0 npn13G2v Nx=1 El=1
xrr{n} er{n} 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xqh{n} vcc bref{n} {vb} 0 npn13G2v Nx=1 El=1
xrh{n} {vb} 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0
xcvb{n} {vb} 0 cap_cmim w=20e-6 l=20e-6 m=1
xcbr{n} bref{n} 0 cap_cmim w=40e-6 l=40e-6 m=1
"""


def crossings(t: np.ndarray, v: np.ndarray, rising: bool | None = None) -> np.ndarray:
    """Zero crossings of v (rising, falling or both when None), linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings needs two equal-length arrays of at least two points")
    s = v > 0
    up, down = ~s[:-1] & s[1:], s[:-1] & ~s[1:]
    sel = up if rising is True else down if rising is False else (up | down)
    i = np.nonzero(sel)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

