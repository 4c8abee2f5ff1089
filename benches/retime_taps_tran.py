#!/usr/bin/env python3
"""retime_taps transient bench: the capture margins of the retiming latches and the
pre, main and post copies, with the real serialisers, clock tree and carving muxes.

Clocks: I and Q at 2.5 GHz, 50 % duty, Q 100 ps after I, at L2 from 50 ohm sources
with 25 ps 10-90 % edges (as dcc_corr delivers them) into the clock tree
(spice/clk_tree.spice, four cml_buf): its retiming outputs clock retime_taps, its
carve outputs clock the three carve_mux4 that retime_taps drives (pre, main and post,
their outputs on 60 fF per side); the I retiming output also clocks a cml_div2 (the
lane's divider, output on 30 fF per side). Data: four cml_ser2 (spice/cml_ser2.spice)
clocked by a cml_div2 through two cml_buf stages, from a copy of the I source
(benches/cml_mux2_front.py: the tree's former two-deep divider path; the present
clk_tree drives the lane's divider from its I retiming buffer, xbir, behind dcc_corr),
with seeded random 1.25 Gb/s inputs from 50 ohm L1
sources. Bias: two 50 uA stand-ins (clock cells, data cells), each into one tail unit
with a follower helper.

The capture latches A0..A3 of retime_taps close at the falling crossing of Q. From the
nominal run the bench prints, at the latches' pins, the smallest setup (closing
crossing less the last data crossing before it) and hold (first data crossing after
it less the closing crossing) over the four streams and every closing edge:
retime_setup_ps, retime_hold_ps, and when the streams change after a rising crossing
of I at the retiming clock pins (stream_change_ps). It then reruns with the divider's
I source and the serialisers' data moved 100 ps later and 100 ps earlier (the streams
move by as much against the retiming clocks): 0 errors at both shifts show that at
least 100 ps of setup and of hold remain with the latches' own aperture.

Errors: every tap is read at the centre of its carve window (a rising crossing of I
at the carve pins plus 100 k + 50 ps for window k) and compared with the serial stream
(bit 4p + j is bit p of serialiser j): main_k the bit of the window, pre_k the next
bit, post_k the previous one, with the latency found on main.

Pattern: NWORDS seeded random words on every serialiser input; in the nominal run (the
first shift) then RUNS / 2 words with a and b both 1 and RUNS / 2 with both 0, so that
every 2.5 Gb/s stream into retime_taps holds 1, then 0, for RUNS symbols (default 16),
then 1, 0 (--runs 0: the random words alone). The shifted runs take the random words.

Inner junction (nominal run): VBIC's vbc (bi to ci) of every HBT of retime_taps (its 22
cml_latch), saved in the transient and judged after SETTLE cycles per device group
against the limit of the corner (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT; an HBT in
no group fails the run): vbci_cml_latch_GROUP_max_v, _limit_v, _margin_v (negative:
over), _at_ns, the device (`vbci_cml_latch_GROUP_device: PATH`), vbci_margin_min_v,
inner_vbc_ok.
Usage: retime_taps_tran.py [--corner tt] [--cells DIR] [--retime FILE] [--rundir DIR]
       [--shifts 0 100 -100] [--runs 16]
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

UI = 100e-12
T0 = 800e-12            # first rising crossing of I at the sources
NWORDS = 9              # 1.25 GHz periods of serialiser input: 18 bits a stream, 72 serial
SEED = 2026
SETTLE = 5              # 2.5 GHz cycles left out of the margins and the compare
MAX_LAG = 48            # latency search, serial bits
RUNS = 16               # symbols of 1, then of 0, on every stream in the nominal run

BIAS = cmlbench.BIAS_N
TAPS = ("pre", "main", "post")


crossings = cmlbench.crossings

def margins(closing: np.ndarray, data: list[np.ndarray], window: float) -> tuple[float, float]:
    """Smallest setup and hold of latches that close at `closing`, with data crossings
    `data` (one array per latch): setup = closing - last data crossing within `window`
    before it, hold = first data crossing within `window` after it - closing.

    Raises ValueError when no closing edge has a data crossing on either side."""
    setups, holds = [], []
    for d in data:
        d = np.sort(np.asarray(d, float))
        for tc in closing:
            before = d[(d <= tc) & (d > tc - window)]
            after = d[(d > tc) & (d < tc + window)]
            if before.size:
                setups.append(tc - before[-1])
            if after.size:
                holds.append(after[0] - tc)
    if not setups or not holds:
        raise ValueError("no data crossing near a closing edge: the streams do not toggle")
    return float(min(setups)), float(min(holds))


def check_taps(taps: dict[str, np.ndarray], serial: np.ndarray, max_lag: int) -> tuple[int, int, int]:
    """Latency, errors and bits compared of the tap copies against the serial stream.

    taps["main"][u] is the bit read in output window u; the offset L is the one that
    makes main[u] = serial[u - L] for the most u (|L| <= max_lag); then pre[u] must
    be serial[u - L + 1] and post[u] serial[u - L - 1]. Raises ValueError on arrays of
    unequal length or too short for the search."""
    main, pre, post = (np.asarray(taps[k], int) for k in ("main", "pre", "post"))
    if not (main.size == pre.size == post.size):
        raise ValueError("the three taps must have one bit per window each")
    serial = np.asarray(serial, int)
    n = main.size
    best = None
    for lag in range(-max_lag, max_lag + 1):
        us = [u for u in range(n) if 1 <= u - lag < serial.size - 1]
        if len(us) < 8:
            continue
        miss = sum(main[u] != serial[u - lag] for u in us)
        if best is None or miss < best[1]:
            best = (lag, miss, us)
    if best is None:
        raise ValueError("too few windows to search the latency")
    lag, _, us = best
    errors = sum(int(main[u] != serial[u - lag]) + int(pre[u] != serial[u - lag + 1])
                 + int(post[u] != serial[u - lag - 1]) for u in us)
    return lag, errors, 3 * len(us)


def deck(corner: str, shift: float, a, b, cells: Path, retime: Path,
         inner: bool = False) -> tuple[str, list[str], dict | None, list]:
    vcc = spicekit.corner(corner)["vcc"]
    hi = vcc - VBE_FOLLOWER[corner]
    lo = hi - 0.3
    tstop = T0 + len(a[0]) * TCK + 200e-12
    built = spicekit.ROOT / "build" / "cells"
    sp = spicekit.ROOT / "spice"
    lines = [
        f"* retime_taps_tran: retiming latches with serialisers, clock tree and carve muxes, "
        f"corner {corner}, data shift {shift * 1e12:.0f} ps",
        spicekit.header(corner),
        f".include {cells / 'cml_latch.spice'}",
        f".include {cells / 'cml_mux2.spice'}",
        f".include {cells / 'carve_mux4.spice'}",
        f".include {built / 'cml_buf.spice'}",
        f".include {sp / 'clk_tree.spice'}",
        f".include {sp / 'cml_div2.spice'}",
        f".include {sp / 'cml_ser2.spice'}",
        f".include {retime}",
        "vcc vcc 0 {vcc}",
        "vmr vcc vccr 0",
        "vdl dlo 0 {vcc-0.3}",
        BIAS.format(n=1, vb="vbc"),
        BIAS.format(n=2, vb="vb"),
        f"viip iips 0 {pulse(lo, hi, T0, PERIOD)}",
        f"viin iins 0 {pulse(hi, lo, T0, PERIOD)}",
        f"vqip qips 0 {pulse(lo, hi, T0 + UI, PERIOD)}",
        f"vqin qins 0 {pulse(hi, lo, T0 + UI, PERIOD)}",
        "riip iips iip 50", "riin iins iin 50", "rqip qips qip 50", "rqin qins qin 50",
        "xtree iip iin qip qin rip rin cip cin rqp rqn cqp cqn vbc vcc 0 clk_tree",
        "ccipw cip 0 30f", "ccinw cin 0 30f", "ccqpw cqp 0 30f", "ccqnw cqn 0 30f",
        # the lane's divider on the I retime net (its two latch clock pairs), output 30 fF
        "xdl rip rin dlp dln vbc vcc 0 cml_div2", "cdlp dlp 0 30f", "cdln dln 0 30f",
    ]
    fl, ic = front(vcc, hi, T0, shift, a, b, [(f"t{j}p", f"t{j}n") for j in range(4)], vbc="vbc")
    lines += fl
    lines.append("xret t0p t0n t1p t1n t2p t2n t3p t3n rip rin rqp rqn "
                 + " ".join(f"{tap}{k}{s}" for tap in ("pr", "mn", "po") for k in range(4) for s in "pn")
                 + " vb vccr 0 retime_taps")
    for tap, name in (("pr", "pre"), ("mn", "main"), ("po", "post")):
        lines.append(f"xc{name} " + " ".join(f"{tap}{k}{s}" for k in range(4) for s in "pn")
                     + f" cip cin cqp cqn {name}p {name}n {name+'p '+name+'n' if name == 'main' else 'vcc vcc'} vb {'vbl' + name + ' ' + ('vbl' + name if name == 'main' else '0')} vcc 0 carve_mux4")
        lines += [f"c{name}p {name}p 0 60f", f"c{name}n {name}n 0 60f"]
    lines.append(ic)
    nodes = ["rip", "rin", "rqp", "rqn", "cip", "cin", "cqp", "cqn"]
    nodes += [f"t{j}{s}" for j in range(4) for s in "pn"]
    nodes += [f"{tap}{k}{s}" for tap in ("pr", "mn", "po") for k in range(4) for s in "pn"]
    t_from = T0 + SETTLE * PERIOD
    devs, wr, chunks = None, [], []
    if inner:
        # the inner junction of every HBT of retime_taps
        devs = cmlbench.inner_for_deck(
            [cells / "cml_latch.spice", retime],
            [ln for ln in lines if ln.startswith("xret ")], keep={"cml_latch"})
        saves, wr, chunks = cmlbench.inner_wrdata(devs)
        lines += saves
    ctl = [
        ".option method=gear pivrel=1e-6",
        ".control",
        "set num_threads=1",
        # a 2 ps largest step: the clock and data edges take 25 to 30 ps
        f"tran 0.5p {tstop:.5e} 0 2p",
        *wr,
        f"meas tran iret avg i(vmr) from={t_from:.5e} to={tstop:.5e}",
        "print iret",
        "wrdata wave.txt " + " ".join(f"v({n})" for n in nodes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + ctl) + "\n", nodes, devs, chunks


def analyse(w: dict[str, np.ndarray], serial: np.ndarray) -> dict[str, float]:
    t = w["time"]
    t_from = T0 + SETTLE * PERIOD
    t_end = t[-1] - 150e-12
    ck_i = crossings(t, w["rip"] - w["rin"], True)            # phi0 opens, retiming pins
    q_fall = crossings(t, w["rqp"] - w["rqn"], False)         # phi1 closes: A latches
    q_fall = q_fall[(q_fall > t_from) & (q_fall < t_end)]
    data = [crossings(t, w[f"t{j}p"] - w[f"t{j}n"]) for j in range(4)]
    setup, hold = margins(q_fall, data, PERIOD)
    # when the streams change after a rising crossing of I at the retiming pins
    ch = []
    for d in data:
        for x in d[(d > t_from) & (d < t_end)]:
            before = ck_i[ck_i <= x]
            if before.size:
                ch.append(x - before[-1])
    if not ch:
        raise ValueError("the serialiser outputs never change")
    # taps read at the centre of their carve window
    ci = crossings(t, w["cip"] - w["cin"], True)
    ci = ci[(ci > t_from) & (ci < t_end - PERIOD)]
    taps = {k: [] for k in TAPS}
    for c in ci:
        for k in range(4):
            ts = c + k * UI + UI / 2
            for tap, name in (("pr", "pre"), ("mn", "main"), ("po", "post")):
                v = np.interp(ts, t, w[f"{tap}{k}p"] - w[f"{tap}{k}n"])
                taps[name].append(int(v > 0))
    # output window u = 4 c + k counts from the first compared cycle; the latency search
    # absorbs the offset to the serial stream's index
    lag, errors, compared = check_taps({k: np.array(v) for k, v in taps.items()}, serial, MAX_LAG)
    return {"setup_ps": setup * 1e12, "hold_ps": hold * 1e12,
            "change_ps_min": min(ch) * 1e12, "change_ps_max": max(ch) * 1e12,
            "lag": lag, "errors": errors, "compared": compared}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=str(spicekit.ROOT / "build" / "cells"),
                    help="folder of the cml_latch, cml_mux2 and carve_mux4 netlists")
    ap.add_argument("--retime", default=str(spicekit.ROOT / "spice" / "retime_taps.spice"))
    ap.add_argument("--rundir", default=None, help="run folder (default build/work/retime_taps/CORNER)")
    ap.add_argument("--shifts", type=float, nargs="+", default=[0.0, 100.0, -100.0],
                    help="data shifts in ps; the first is the nominal run")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"in the nominal run every stream then holds 1, then 0, for this many "
                         f"symbols (even; default {RUNS}; 0: the random words alone)")
    args = ap.parse_args()
    if args.runs != 0 and (args.runs < 16 or args.runs % 2):
        ap.error("--runs must be 0 or an even count of at least 16")
    rng = random.Random(SEED)
    a0 = [[rng.randint(0, 1) for _ in range(NWORDS)] for _ in range(4)]
    b0 = [[rng.randint(0, 1) for _ in range(NWORDS)] for _ in range(4)]
    tail = [1] * (args.runs // 2) + [0] * (args.runs // 2) + [1, 0] if args.runs else []

    def pattern(with_runs: bool):
        a = [x + tail for x in a0] if with_runs else a0
        b = [x + tail for x in b0] if with_runs else b0
        ys = [stream(a[j], b[j]) for j in range(4)]
        return a, b, np.array([ys[j][p] for p in range(len(ys[0])) for j in range(4)])
    base = Path(args.rundir) if args.rundir else spicekit.ROOT / "build" / "work" / "retime_taps" / args.corner
    out: dict[str, float] = {"vcc": spicekit.corner(args.corner)["vcc"]}
    try:
        for i, sh in enumerate(args.shifts):
            a, b, serial = pattern(i == 0)
            text, nodes, devs, chunks = deck(args.corner, sh * 1e-12, a, b,
                                             Path(args.cells).resolve(),
                                             Path(args.retime).resolve(), inner=(i == 0))
            rundir = base / f"shift{sh:+.0f}"
            log = spicekit.run(text, rundir, "retime_taps_tran")
            f = spicekit.figures(log)
            spicekit.need(f, "iret")
            w = lanemeas.read_wrdata(rundir / "wave.txt", nodes)
            r = analyse(w, serial)
            if i == 0:
                wi = cmlbench.inner_read(rundir, chunks)
                if not np.array_equal(wi["time"], w["time"]):
                    raise ValueError("the inner-VBC files and wave.txt have different time axes")
                inner = cmlbench.inner_judge(w["time"], wi, devs, args.corner,
                                             t_from=T0 + SETTLE * PERIOD)
            tag = f"shift{sh:+.0f}".replace("+", "p").replace("-", "m")
            if i == 0:
                out["retime_setup_ps"] = r["setup_ps"]
                out["retime_hold_ps"] = r["hold_ps"]
                out["stream_change_ps_min"] = r["change_ps_min"]
                out["stream_change_ps_max"] = r["change_ps_max"]
                out["retime_supply_ma"] = f["iret"] * 1e3
                out["errors"] = r["errors"]
                out["bits"] = r["compared"]
                out["latency_windows"] = r["lag"]
            else:
                out[f"errors_{tag}"] = r["errors"]
                out[f"bits_{tag}"] = r["compared"]
                out[f"setup_ps_{tag}"] = r["setup_ps"]
                out[f"hold_ps_{tag}"] = r["hold_ps"]
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"retime_taps_tran: {exc}", file=sys.stderr)
        return 1
    out["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    bad = out["errors"] or any(v for k, v in out.items() if k.startswith("errors_"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
