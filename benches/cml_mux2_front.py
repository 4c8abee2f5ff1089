"""The serialiser front end of the retiming latches, for the cml_mux2 and retime_taps
benches: the divider chain and the cml_ser2 that make the 2.5 Gb/s streams, as qc_tx
has them, with bench sources for the 1.25 Gb/s data.

The divider path: a 2.5 GHz I clock at L2 from 50 ohm sources (25 ps 10-90 % edges)
into a cml_buf like the former two-deep clk_tree's xbi0 (loaded, like it was, by three
cml_buf inputs), then a cml_buf like xbid, then cml_div2 (spice/cml_div2.spice), whose
output (30 fF of wire per side and one latch clock pair for cml2cmos) clocks the
cml_ser2 inverted (dvn on ckp), as qc_tx does. In qc_tx the divider sits one buffer
(clk_tree's xbid) behind dcc_corr, so this path has one cml_buf more than qc_tx's.
The divider's start state is set by .ic so that its output falls after
the first rising crossing of I. The cml_ser2 inputs come from 50 ohm L1 sources with
25 ps edges (as cmos2cml delivers them) and change 300 ps after each rising crossing of
the serialiser clock (dvn - dvp) as estimated from the source times. `shift` moves the
divider's I source and the data sources together: the 2.5 Gb/s streams move by the
same time against any other clock of the bench while the serialisers see their data
where they always do.

Stream j of NSER serialisers: a_j[k] is sent over [T_k, T_k + 400 ps) and b_j[k] over
[T_k + 400 ps, T_k + 800 ps), T_k the k-th rising crossing of dvn - dvp.
"""
from __future__ import annotations

RAMP = 25e-12 / 0.8       # linear ramp whose 10-90 % time is 25 ps
TCK = 800e-12             # 1.25 GHz divider output
PERIOD = 400e-12          # 2.5 GHz I clock
# Estimated delay from a rising I crossing at the source to the divider output's
# crossing (two cml_buf and cml_div2, about 65 ps): used only to place the data
# sources' changes, which have 300 ps of margin on either side.
DIV_DELAY = 65e-12


def pwl_bits(bits: list[int], hi: float, lo: float, t_first: float, step: float) -> tuple[str, str]:
    """PWL of p and n: bit k holds from t_first + (k - 1) * step to t_first + k * step
    (changes cross mid-level there); bit 0 holds from time 0."""
    if not bits:
        raise ValueError("pwl_bits needs at least one bit")
    p, n = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        t = t_first + (k - 1) * step
        a, b = (lo, hi) if bits[k] else (hi, lo)
        p += [(t - RAMP / 2, a), (t + RAMP / 2, b)]
        n += [(t - RAMP / 2, b), (t + RAMP / 2, a)]
    fmt = lambda pts: " ".join(f"{t:.5e} {v:.4f}" for t, v in pts)  # noqa: E731
    return fmt(p), fmt(n)


def pulse(lo: float, hi: float, t_cross_up: float, period: float) -> str:
    """Square wave, 50 % duty, crossing its mid-level upward at t_cross_up + k * period."""
    return (f"pulse({lo:.4f} {hi:.4f} {t_cross_up - RAMP / 2:.5e} {RAMP:.5e} {RAMP:.5e} "
            f"{period / 2 - RAMP:.5e} {period:.5e})")


def front(vcc: float, ck_hi: float, t0: float, shift: float,
          a: list[list[int]], b: list[list[int]], outs: list[tuple[str, str]],
          vbc: str = "vb") -> tuple[list[str], str]:
    """Netlist lines of the divider path and len(a) cml_ser2 whose outputs are `outs`.

    t0: first rising crossing of the divider's I source before the shift; vbc the bias
    line of the clock cells (vb_clk), the serialisers take vb (vb_dat). Returns the
    lines and the .ic line that sets the divider's start state."""
    if not (len(a) == len(b) == len(outs)) or not a:
        raise ValueError("front needs one a stream, one b stream and one output per serialiser")
    ck_lo = ck_hi - 0.3
    t_i = t0 + shift
    lines = [
        "* divider path: I source, cml_buf (like xbi0, three buffer loads), cml_buf (like xbid), cml_div2",
        f"vdip divps 0 {pulse(ck_lo, ck_hi, t_i, PERIOD)}",
        f"vdin divns 0 {pulse(ck_hi, ck_lo, t_i, PERIOD)}",
        "rdip divps divip 50",
        "rdin divns divin 50",
        f"xdb0 divip divin dv0p dv0n {vbc} vcc 0 cml_buf",
        f"xdbd dv0p dv0n dv1p dv1n {vbc} vcc 0 cml_buf",
        f"xdbx1 dv0p dv0n dx1p dx1n {vbc} vcc 0 cml_buf",
        f"xdbx2 dv0p dv0n dx2p dx2n {vbc} vcc 0 cml_buf",
        "cdx1p dx1p 0 30f", "cdx1n dx1n 0 30f", "cdx2p dx2p 0 30f", "cdx2n dx2n 0 30f",
        f"xdiv dv1p dv1n dvp dvn {vbc} vcc 0 cml_div2",
        "cdvp dvp 0 30f", "cdvn dvn 0 30f",
        "vdlof dlof 0 {vcc-0.3}",
        f"xc2c vcc dlof dvp dvn c2cp c2cn {vbc} vcc 0 cml_latch",
    ]
    # The divider output falls after the first rising I crossing (t_i), so the
    # serialiser clock dvn - dvp rises at T_k = t_i + DIV_DELAY + k * TCK.
    t_k0 = t_i + DIV_DELAY
    for j, (aj, bj, (yp, yn)) in enumerate(zip(a, b, outs)):
        # a_j[k], b_j[k] valid from T_(k-1) + 300 ps to T_k + 300 ps
        ap, an = pwl_bits(aj, vcc, vcc - 0.3, t_k0 + 300e-12, TCK)
        bp, bn = pwl_bits(bj, vcc, vcc - 0.3, t_k0 + 300e-12, TCK)
        lines += [
            f"vs{j}ap s{j}aps 0 pwl({ap})", f"vs{j}an s{j}ans 0 pwl({an})",
            f"vs{j}bp s{j}bps 0 pwl({bp})", f"vs{j}bn s{j}bns 0 pwl({bn})",
            f"rs{j}ap s{j}aps s{j}ap 50", f"rs{j}an s{j}ans s{j}an 50",
            f"rs{j}bp s{j}bps s{j}bp 50", f"rs{j}bn s{j}bns s{j}bn 50",
            f"xser{j} s{j}ap s{j}an s{j}bp s{j}bn dvn dvp {yp} {yn} vb vcc 0 cml_ser2",
        ]
    hi, lo = vcc, vcc - 0.3
    # master high and slave (transparent at t = 0, I low) following it: the master
    # takes the inverted slave output at the first rising crossing and falls.
    ic = (f".ic v(xdiv.mp)={hi:.4f} v(xdiv.mn)={lo:.4f} "
          f"v(xdiv.sp)={hi:.4f} v(xdiv.sn)={lo:.4f}")
    return lines, ic


def stream(a: list[int], b: list[int]) -> list[int]:
    """The 2.5 Gb/s stream of one serialiser: a[0], b[0], a[1], b[1], ..."""
    if len(a) != len(b):
        raise ValueError("a and b must have the same length")
    out = []
    for x, y in zip(a, b):
        out += [x, y]
    return out
