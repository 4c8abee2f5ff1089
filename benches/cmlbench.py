"""What the HBT CML block benches share: the clock sources' L2 levels, the edge ramp,
the bias stand-in and a PWL formatter.

Used by cml_latch_tran, cml_buf_tran, cml_div2_tran and cml_ser2_tran.
"""
from __future__ import annotations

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
