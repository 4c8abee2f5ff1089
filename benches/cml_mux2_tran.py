#!/usr/bin/env python3
"""cml_mux2 transient bench: the selector of cml_ser2, selected by the real divider and
driven by the real input latches, into a retiming latch.

Front end (benches/cml_mux2_front.py): a 2.5 GHz I clock at L2 from 50 ohm sources with
25 ps edges, two cml_buf as in the clock tree, cml_div2, whose 1.25 GHz output (30 fF
per side and one latch clock pair for cml2cmos) clocks four cml_ser2 inverted, as in
qc_tx; each takes seeded random 1.25 Gb/s L1 inputs from 50 ohm sources. Serialiser 0
is the one measured: its selector (a cml_mux2, x..xmux) takes a from the latch xla and
b from xlb2, and drives a retiming capture latch (cml_latch on phase phi1, Q from a
cml_buf) through 5 fF of wire; the other three serialisers load the divider as in
qc_tx. Bias: two 50 uA stand-ins (clock cells, data cells), each into one tail unit
with a follower helper.

Prints: errors over the bits compared (each read at the middle of its 400 ps), the
select-to-output delay (select crossing at the serialiser's clock pins to the output
crossing; rising select: a, falling: b), the output high, low, peaks and swing
(single-ended), the select levels at the serialiser's clock pins, and the largest VCE
and forward VBC of every HBT of the selector over the run, with the check against the
ratings of docs/architecture.md (terminal VBC against the former 0.4 V rule). The bench
measures no supply current.

Pattern: NWORDS seeded random words on every serialiser input, then RUNS words with a
and b both 1 and RUNS with both 0 (runs of at least 16 equal symbols on every data input
of the selectors, 2 x RUNS at their outputs), then 1, 0; --runs 0: the random words alone.

Inner junction: VBIC's vbc (bi to ci) of every HBT of the four selectors (xserJ.xmux),
saved in the transient and judged after SETTLE divider periods per device group against
the limit of the corner (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT; an HBT in no
group fails the run): vbci_cml_mux2_GROUP_max_v, _limit_v, _margin_v (negative: over),
_at_ns, the device (`vbci_cml_mux2_GROUP_device: PATH`), vbci_margin_min_v, inner_vbc_ok.
Usage: cml_mux2_tran.py [--corner tt] [--cells DIR] [--rundir DIR] [--runs 16]
"""
from __future__ import annotations

import argparse
import random
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402
import spicekit  # noqa: E402
import cmlbench  # noqa: E402
from cmlbench import VBE_FOLLOWER  # noqa: E402
from cml_mux2_front import PERIOD, TCK, front, pulse, stream  # noqa: E402

T0 = 800e-12            # first rising crossing of the I source
NWORDS = 16             # 1.25 GHz periods of input: 32 output bits
SEED = 7
SETTLE = 3              # divider periods left out of the figures
RUNS = 16               # then a and b hold 1, then 0, for this many words

BIAS = cmlbench.BIAS_N
M = "xser0.xmux"
# The selector's HBTs, name: (collector, base, emitter, model); m1-m4 the data pairs,
# m5 m6 the select pair, m7 the tail (8 units on vb over its 250 ohm emitter rppd).
DEVICES = {
    "m1": ("y0n", "xser0.a1p", f"{M}.ea", "npn13G2"), "m2": ("y0p", "xser0.a1n", f"{M}.ea", "npn13G2"),
    "m3": ("y0n", "xser0.b2p", f"{M}.eb", "npn13G2"), "m4": ("y0p", "xser0.b2n", f"{M}.eb", "npn13G2"),
    "m5": (f"{M}.ea", "dvn", f"{M}.ec", "npn13G2"), "m6": (f"{M}.eb", "dvp", f"{M}.ec", "npn13G2"),
    "m7": (f"{M}.ec", "vb", f"{M}.es", "npn13G2v"),
}
RATING_VCE = {"npn13G2": 1.4, "npn13G2v": 2.2}
RATING_VBC = 0.4


crossings = cmlbench.crossings

def delays(sel: np.ndarray, out: np.ndarray, limit: float) -> np.ndarray:
    """For each select crossing, the delay to the first output crossing within `limit`
    after it (select crossings with no output change within `limit` are skipped)."""
    out = np.sort(np.asarray(out, float))
    d = []
    for s in sel:
        later = out[(out > s) & (out < s + limit)]
        if later.size:
            d.append(later[0] - s)
    return np.array(d)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=str(spicekit.ROOT / "build" / "cells"),
                    help="folder of the cml_latch and cml_mux2 netlists (default build/cells)")
    ap.add_argument("--rundir", default=None, help="run folder (default build/work/cml_mux2/CORNER)")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"after the random words, a and b hold 1 then 0 for this many words "
                         f"(default {RUNS}; 0: the random words alone)")
    args = ap.parse_args()
    if args.runs != 0 and args.runs < 16:
        ap.error("--runs must be 0 or at least 16")
    corner = args.corner
    rng = random.Random(SEED)
    a = [[rng.randint(0, 1) for _ in range(NWORDS)] for _ in range(4)]
    b = [[rng.randint(0, 1) for _ in range(NWORDS)] for _ in range(4)]
    if args.runs:
        tail = [1] * args.runs + [0] * args.runs + [1, 0]
        a = [x + tail for x in a]
        b = [x + tail for x in b]
    nwords = len(a[0])
    vcc = spicekit.corner(corner)["vcc"]
    hi = vcc - VBE_FOLLOWER[corner]
    lo = hi - 0.3
    cells = Path(args.cells).resolve()
    built = spicekit.ROOT / "build" / "cells"
    sp = spicekit.ROOT / "spice"
    tstop = T0 + nwords * TCK + 100e-12
    lines = [
        f"* cml_mux2_tran: the selector of cml_ser2 with its real neighbours, corner {corner}",
        spicekit.header(corner),
        f".include {cells / 'cml_latch.spice'}",
        f".include {cells / 'cml_mux2.spice'}",
        f".include {built / 'cml_buf.spice'}",
        f".include {sp / 'cml_div2.spice'}",
        f".include {sp / 'cml_ser2.spice'}",
        "vcc vcc 0 {vcc}",
        BIAS.format(n=1, vb="vbc"),
        BIAS.format(n=2, vb="vb"),
        f"vqp qps 0 {pulse(lo, hi, T0 + 100e-12, PERIOD)}",
        f"vqn qns 0 {pulse(hi, lo, T0 + 100e-12, PERIOD)}",
        "rqp qps qip 50", "rqn qns qin 50",
        "xbq qip qin rqp rqn vbc vcc 0 cml_buf",
        "crqp rqp 0 30f", "crqn rqn 0 30f",
    ]
    outs = [(f"y{j}p", f"y{j}n") for j in range(4)]
    fl, ic = front(vcc, hi, T0, 0.0, a, b, outs, vbc="vbc")
    lines += fl
    for j in range(4):
        lines += [f"cy{j}p y{j}p 0 5f", f"cy{j}n y{j}n 0 5f",
                  f"xl{j} y{j}p y{j}n rqp rqn l{j}p l{j}n vb vcc 0 cml_latch"]
    lines.append(ic)
    nodes = ["dvp", "dvn", "y0p", "y0n", "vb"]
    nodes += sorted({n for c, bb, e, _ in DEVICES.values() for n in (c, bb, e) if n != "0"} - set(nodes))
    t_from = T0 + SETTLE * TCK
    try:
        devs = cmlbench.inner_for_deck([cells / "cml_latch.spice", cells / "cml_mux2.spice",
                                        built / "cml_buf.spice", sp / "cml_div2.spice",
                                        sp / "cml_ser2.spice"], lines, keep={"cml_mux2"})
    except ValueError as exc:
        print(f"cml_mux2_tran: {exc}", file=sys.stderr)
        return 1
    saves, wr, chunks = cmlbench.inner_wrdata(devs)
    lines += saves
    lines += [
        ".option method=gear pivrel=1e-6",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {tstop:.5e} 0 1p",
        "wrdata wave.txt " + " ".join(f"v({n})" for n in nodes),
        *wr,
        "quit",
        ".endc",
        ".end",
    ]
    rundir = Path(args.rundir) if args.rundir else spicekit.ROOT / "build" / "work" / "cml_mux2" / corner
    try:
        spicekit.run("\n".join(lines) + "\n", rundir, "cml_mux2_tran")
        w = lanemeas.read_wrdata(rundir / "wave.txt", nodes)
        t = w["time"]
        sel = w["dvn"] - w["dvp"]               # the serialisers' ckp - ckn
        vy = w["y0p"] - w["y0n"]
        rise = crossings(t, sel, True)
        fall = crossings(t, sel, False)
        rise = rise[(rise > t_from) & (rise < t[-1] - TCK)]
        if rise.size < 4:
            raise ValueError("the divider output does not toggle")
        # the k-th rising select crossing sends a[k], the falling one after it b[k]; find k
        # of the first compared edge from the first rising crossing after the start
        first = crossings(t, sel, True)
        errors, bits = 0, 0
        ys = stream(a[0], b[0])
        best = None
        for off in range(0, 4):
            e = 0
            for i, tr in enumerate(rise):
                k = int(np.searchsorted(first, tr)) - off
                if not 0 <= k < nwords:
                    continue
                e += int((np.interp(tr + 200e-12, t, vy) > 0) != bool(a[0][k]))
                e += int((np.interp(tr + 600e-12, t, vy) > 0) != bool(b[0][k]))
            if best is None or e < best[0]:
                best = (e, off)
        errors, off = best
        bits = 2 * sum(1 for tr in rise if 0 <= int(np.searchsorted(first, tr)) - off < nwords)
        ycross = crossings(t, vy)
        d_a = delays(rise, ycross, 60e-12)
        d_b = delays(fall[(fall > t_from)], ycross, 60e-12)
        if d_a.size == 0 or d_b.size == 0:
            raise ValueError("the output never follows the select")
        settled = t >= t_from
        hiy = float(np.max(w["y0p"][settled]))
        loy = float(np.min(w["y0p"][settled]))
        # settled levels: the output read at the middle of each bit
        mids = np.concatenate([rise + 200e-12, rise + 600e-12])
        lv = np.interp(mids, t, w["y0p"])
        hi_s = float(np.mean(lv[lv > vcc - 0.15]))
        lo_s = float(np.mean(lv[lv < vcc - 0.15]))
        wi = cmlbench.inner_read(rundir, chunks)
        if not np.array_equal(wi["time"], t):
            raise ValueError("the inner-VBC files and wave.txt have different time axes")
        inner = cmlbench.inner_judge(t, wi, devs, corner, t_from=t_from)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cml_mux2_tran: {exc}", file=sys.stderr)
        return 1
    out = {
        "vcc": vcc,
        "errors": errors,
        "bits": bits,
        "start_offset": off,
        "delay_a_ps": float(np.mean(d_a)) * 1e12,
        "delay_b_ps": float(np.mean(d_b)) * 1e12,
        "delay_ps_max": float(max(d_a.max(), d_b.max())) * 1e12,
        "y_high_v": hi_s,
        "y_low_v": lo_s,
        "swing_mv": (hi_s - lo_s) * 1e3,
        "y_peak_max_v": hiy,
        "y_peak_min_v": loy,
        "select_high_v": float(np.max(w["dvp"][settled])),
        "select_low_v": float(np.min(w["dvp"][settled])),
    }
    v = {n: w[n][settled] for n in nodes}
    v["0"] = np.zeros(int(settled.sum()))
    ok = 1
    for n, (c, bb, e, model) in DEVICES.items():
        vce = v[c] - v[e]
        vbc = v[bb] - v[c]
        out[f"vce_{n}_max_v"] = float(vce.max())
        out[f"vce_{n}_min_v"] = float(vce.min())
        out[f"vbc_{n}_max_v"] = float(vbc.max())
        ok &= vce.max() <= RATING_VCE[model] and vbc.max() <= RATING_VBC
    out["vbc_max_v"] = max(out[f"vbc_{n}_max_v"] for n in DEVICES)
    out["ratings_ok"] = int(ok)
    out["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for k, val in out.items():
        print(f"{k} = {val:.4g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    return 0 if errors == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
