#!/usr/bin/env python3
"""Power-up bench: the whole transistor lane from the supplies' ramp through the
release of div_rst to the first clk312 edge, with the bias lines' settling.

The deck is benches/lane.py's deck() (used as it is, as lane.power_up() calls it):
every supply ramps from 0 over lane.T_RAMP with all nodes at 0 V (uic), the I and Q
clocks run from the start, div_rst is high from the start and falls at --t-rel with a
100 ps edge through 1 kohm, and the one transient stops --after later (no stop at the
first clk312 edge). The lane's input duty of the corner (clocksrc.lane_duty) and its
FFE, duty and capture codes (--codes, --cap-sel) are given as in a lane run by hand.
This bench adds to the deck's text only what it saves: a second wrdata of the nodes
below (the deck's own lane.txt is read for div_rst, clk312, the I clock and the three
bias_gen lines).

Lines judged (LINES): vb_clk, vb_dat and vb_drv (bias_gen); the lines fed from them
that are on in the run: bias_sw's vb_pre and vb_post when the tap's code is 1 or more
(their carve_mux4 is powered), carve_mux4's local lines vblpre (likewise), vblmain and
vblpost; and the tails of the divider's two latches (cml_latch's tail Q7 on vb over
its 250 ohm emitter rppd: its emitter node es carries the tail current, I = v(es) /
250 ohm) and, for comparison, one latch of cml_ser2 (xs0.xla) and one of retime_taps
(xret.xa0). vb_det and vb_dcc are off in the lane's run (cap_det_en and dcc_det_en
low) and are not judged.

Figures (name = value), per run (one corner):
  sim_ns, t_rel_ns           the run's length and the release (div_rst's vdd / 2
                             crossing), from the start of the supply ramp
  LINE_v                     the line's settled value: its mean over the last
                             AVG_WINDOW (one 2.5 GHz period) of the run
  LINE_end_drift_pct         how much the line's AVG_WINDOW running mean moves over
                             the last END_WINDOW of the run, in % of the settled value
                             (the run is long enough when this is well under SETTLE_PCT)
  LINE_ripple_mv             peak-to-peak of the raw line over the last END_WINDOW
  LINE_settle_ns             the last time the running mean is more than SETTLE_PCT
                             of the settled value away from it (from the ramp's start)
  LINE_settled               1 when that time lies at least END_WINDOW before the run's
                             end (the run shows the line settled), else 0; all_settled
                             for the bias and local lines (the bench fails without it),
                             tails_settled for the tails' emitter nodes (reported only:
                             after the release the running cells move their mean)
  LINE_excursion_pct         the largest distance of the running mean from the settled
                             value after LINE_settle_ns, in % (at most SETTLE_PCT by
                             definition) and LINE_excursion_after_release_pct, the same
                             from the release on
  settle_max_ns, settle_max_line   the latest of the bias and local lines (the
                             release rule); tail_settle_max_ns the latest of the tails'
                             emitter nodes (their current within SETTLE_PCT: a rule ten
                             times tighter than SETTLE_PCT of a line, whose 2 % moves a
                             tail's current by about 17 %)
  release_after_settle_ns    t_rel less settle_max (negative: released before every
                             line had settled)
  earliest_release_ns        the first release slot (lane.T_REL's phase against the I
                             clock, RELEASE_PHASE + k lane.T_CLK, the div_rst ramp's
                             start) at or after settle_max
  hold_mp_mn_v, hold_sp_sn_v, hold_dv_v   means over HOLD_WINDOW before the release of
                             the divider's master (mp - mn), slave (sp - sn) and output
                             (dvp - dvn); _min_abs_v the smallest |value| there
  vbci_DEV_v, vbci_DEV_limit_v, vbci_DEV_margin_v   the most forward inner
                             base-collector voltage (VBIC's vbc, benches/hbtjunction.py)
                             of each of the divider latches' data and hold transistors
                             (INNER) over the same window while div_rst holds the
                             divider, against the npn13G2 limit of the corner
                             (benches/cmlbench.py INNER_LIMIT, docs/architecture.md)
  release_to_i_rise_ps       the release to the next rising crossing of I at the divider
  first_clk312_ns            the release to the first rising vdd / 2 crossing of clk312
  first_wclk_ns              the same for wclk, the logic's word clock
  clk312_rises, wclk_rises   rising crossings of each after the release, to the run's end
  en_min_after_ramp_v        the lowest en from 0.5 ns after the supplies' ramp on: en
                             stands as qc_logic gives it in reset and out of it (high)
  cpu_s                      CPU seconds of the ngspice run
It exits non-zero when ngspice fails, a waveform is missing or garbled, clk312 or wclk
rises while the divider is held, either does not rise after the release, or a line is
not shown settled (all_settled 0: the figures are printed first).
Usage: power_up.py --corner C [--t-rel NS] [--after NS] [--codes P,Q,I,Q] [--cap-sel 0|1]
Runs (schematic cells, the extracted driver, carve_mux4 and pads as the lane has them, the
default codes, cap_sel 0; five of them with bias_gen's RB at 33.5 kohm, before the mirror's
retune, two with the cell as it is): release at 8.268 ns, 4 ns more, at the four corners
(404 / 346 / - / 476 CPU s: ss_cold stopped on its tails' settled check, analysed from its
files); at each corner's earliest slot, tt 7.468, ss_hot 9.868, ss_cold 9.468 (5 ns more),
ff_cold 5.468 ns (354 / 404 / 528 / 397 CPU s); with the cell as it is, tt at 7.468 and ss_hot at
9.868 ns (304 / 341 CPU s). Figures in cells/cml_divrst.sch and spice/capture.spice. The
logic's clocks with en high as out of reset: tt, the default release (9.868 ns), --after 20
(419 CPU s; docs/datasheet.md, Start-up and wake). At about 14 to 35 CPU s a simulated ns,
one thread, on this machine.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import clocksrc  # noqa: E402
import cmlbench  # noqa: E402
import hbtjunction  # noqa: E402
import lane  # noqa: E402
import lanemeas  # noqa: E402
import spicekit  # noqa: E402

# the settling measurements are benches/lanemeas.py's (the lane checks its lines too)
from lanemeas import (SETTLE_PCT, AVG_WINDOW, END_WINDOW, _check,  # noqa: E402,F401
                      running_mean, settled_value, settle_time)
HOLD_WINDOW = 1.0e-9      # held state: the last ns before the release
HOLD_GUARD = 50e-12       # ... ending this long before the release
RELEASE_PHASE = lane.T_REL - round(lane.T_REL / lane.T_CLK - 0.5) * lane.T_CLK
T_REL_PU = 9.868e-9       # default release (the ramp's start): the latest of the four corners'
                          # earliest slots (7.468 tt, 9.868 ss_hot, 9.468 ss_cold, 5.468 ff_cold
                          # ns: cells/cml_divrst.sch), the lines waiting for ffe_driver's start
T_AFTER = 4.0e-9          # simulated after the release: the first clk312 edge comes
                          # 2.4 to 3.2 ns after it (capture's ckswitch, cap_sel 0)
CODES = (0, 5, 32, 32)    # pre, post, dcc_i, dcc_q, as lane.power_up

# the divider's latches: cml_div2r xdiv in qc_tx, master xm and slave xs (cml_latch)
DIV = "xdut.xdiv"
INNER = {f"{lat}_{q}": f"{DIV}.{lat}.x{q}" for lat in ("xs", "xm") for q in
         ("q1", "q2", "q3", "q4")}
HOLD_DEVICES = ("xs_q3", "xs_q4", "xm_q3", "xm_q4")


def lines(pre: int, post: int) -> dict[str, str]:
    """{name: vector} of the lines judged; the pre and post taps' lines only when their
    carve_mux4 is on (code 1 or more)."""
    out = {"vb_clk": "v(xdut.vb_clk)", "vb_dat": "v(xdut.vb_dat)",
           "vb_drv": "v(xdut.vb_drv)", "vblmain": "v(xdut.vblmain)"}
    if pre >= 1:
        out["vb_pre"] = "v(xdut.vb_pre)"
        out["vblpre"] = "v(xdut.vblpre)"
    if post >= 1:
        out["vb_post"] = "v(xdut.vb_post)"
        out["vblpost"] = "v(xdut.vblpost)"
    out.update({"div_m_tail": f"v({DIV}.xm.es)", "div_s_tail": f"v({DIV}.xs.es)",
                "ser2_tail": "v(xdut.xs0.xla.es)", "retime_tail": "v(xdut.xret.xa0.es)"})
    return out


def extra_vectors(pre: int, post: int) -> tuple[list[str], list[str]]:
    """(names, vectors) this bench writes to power_up.txt, in wrdata's order."""
    names, vecs = [], []
    for n, v in lines(pre, post).items():
        names.append(n)
        vecs.append(v)
    for n, v in (("mp", f"v({DIV}.mp)"), ("mn", f"v({DIV}.mn)"), ("sp", "v(xdut.sp)"),
                 ("sn", "v(xdut.sn)"), ("wclk", "v(wclk)"), ("en", "v(en)")):
        names.append(n)
        vecs.append(v)
    for n, path in INNER.items():
        names.append(f"vbci_{n}")
        vecs.append(hbtjunction.vector_name(path, "npn13G2"))
    return names, vecs


def add_saves(text: str, vectors: list[str], out: Path) -> str:
    """The lane deck with `vectors` saved and written to `out` after the deck's own
    wrdata. The deck must have exactly one .save line and one wrdata line."""
    lines_ = text.split("\n")
    save = [k for k, ln in enumerate(lines_) if ln.startswith(".save ")]
    wr = [k for k, ln in enumerate(lines_) if ln.startswith("wrdata ")]
    if len(save) != 1 or len(wr) != 1:
        raise ValueError(f"the lane deck has {len(save)} .save and {len(wr)} wrdata lines, "
                         "not one of each")
    if not vectors:
        raise ValueError("no vectors to add")
    lines_[save[0]] += " " + " ".join(vectors)
    lines_.insert(wr[0] + 1, f"wrdata {out} " + " ".join(vectors))
    return "\n".join(lines_)


# ----------------------------------------------------------------- measurements

def excursion_pct(t, v, t_from: float, window: float = AVG_WINDOW) -> float:
    """The largest |running mean - settled value| from t_from on, in % of the settled
    value."""
    tc, m = running_mean(t, v, window)
    sel = tc >= t_from
    if not sel.any():
        raise ValueError(f"no running-mean sample after {t_from:.4e} s")
    end = m[-1]
    return float(np.max(np.abs(m[sel] - end)) / abs(end) * 100)


def end_drift_pct(t, v, span: float = END_WINDOW, window: float = AVG_WINDOW) -> float:
    """How much the running mean moves (max - min) over the run's last `span`, in % of
    the settled value."""
    tc, m = running_mean(t, v, window)
    sel = tc >= tc[-1] - span
    if sel.sum() < 2:
        raise ValueError("the run is too short for its end window")
    return float(np.ptp(m[sel]) / abs(m[-1]) * 100)


def ripple_mv(t, v, span: float = END_WINDOW) -> float:
    """Peak-to-peak of the raw line over the run's last `span`, mV."""
    t, v = _check(t, v)
    sel = t >= t[-1] - span
    if sel.sum() < 2:
        raise ValueError("the run is too short for its end window")
    return float(np.ptp(v[sel]) * 1e3)


def held(t, x, t_rel: float, window: float = HOLD_WINDOW, guard: float = HOLD_GUARD
         ) -> tuple[float, float]:
    """(mean, smallest |x|) of x over [t_rel - guard - window, t_rel - guard]."""
    t, x = _check(t, x)
    if t_rel - guard - window < t[0] or t_rel > t[-1]:
        raise ValueError(f"the held window before {t_rel:.4e} s lies outside the run")
    sel = (t >= t_rel - guard - window) & (t <= t_rel - guard)
    if sel.sum() < 2:
        raise ValueError(f"no samples in the held window before {t_rel:.4e} s")
    return float(np.mean(x[sel])), float(np.min(np.abs(x[sel])))


def earliest_release(settle_max: float, phase: float = RELEASE_PHASE,
                     period: float = lane.T_CLK) -> float:
    """The first release slot phase + k period (k >= 0) at or after settle_max."""
    if not (np.isfinite(settle_max) and settle_max >= 0):
        raise ValueError(f"bad settling time {settle_max!r}")
    if not 0 <= phase < period:
        raise ValueError(f"phase {phase} s lies outside one period")
    k = max(0, int(np.ceil((settle_max - phase) / period - 1e-9)))
    return float(phase + k * period)


def first_after(edges, t_rel: float) -> float:
    """The first of `edges` after t_rel, less t_rel; raises when there is none."""
    e = np.asarray(edges, dtype=float)
    e = e[e > t_rel]
    if len(e) == 0:
        raise ValueError("no edge after the release")
    return float(e[0] - t_rel)


# ------------------------------------------------------------------------- run

def analyse(w: dict, x: dict, vdd: float, corner: str, pre: int, post: int) -> dict:
    """Figures from the deck's waveforms w (lane.WAVES) and this bench's x (on the same
    time axis)."""
    t = w["time"]
    if not np.array_equal(t, x["time"]):
        raise ValueError("the two wrdata files have different time axes")
    t_rel = lane.release_time(t, w["div_rst"], vdd)
    f = {"sim_ns": t[-1] * 1e9, "t_rel_ns": t_rel * 1e9}
    settle = {}
    for name in lines(pre, post):
        v = w[name] if name in w else x[name]
        f[f"{name}_v"] = settled_value(t, v)
        f[f"{name}_end_drift_pct"] = end_drift_pct(t, v)
        f[f"{name}_ripple_mv"] = ripple_mv(t, v)
        settle[name] = settle_time(t, v, strict=False)
        f[f"{name}_settle_ns"] = settle[name] * 1e9
        f[f"{name}_settled"] = int(settle[name] <= t[-1] - AVG_WINDOW / 2 - END_WINDOW)
        f[f"{name}_excursion_pct"] = excursion_pct(t, v, settle[name])
        f[f"{name}_excursion_after_release_pct"] = excursion_pct(t, v, t_rel)
    f["all_settled"] = int(all(f[f"{n}_settled"] for n in settle if not n.endswith("_tail")))
    f["tails_settled"] = int(all(f[f"{n}_settled"] for n in settle if n.endswith("_tail")))
    # the release rule: the bias lines and the local lines within SETTLE_PCT; the tails'
    # emitter nodes (their current) are reported beside it
    bias = {n: v for n, v in settle.items() if not n.endswith("_tail")}
    worst = max(bias, key=bias.get)
    f["settle_max_ns"] = bias[worst] * 1e9
    f["settle_max_line"] = worst
    tails = {n: v for n, v in settle.items() if n.endswith("_tail")}
    f["tail_settle_max_ns"] = max(tails.values()) * 1e9
    f["release_after_settle_ns"] = (t_rel - bias[worst]) * 1e9
    f["earliest_release_ns"] = earliest_release(bias[worst]) * 1e9
    for key, a, b in (("mp_mn", x["mp"], x["mn"]), ("sp_sn", x["sp"], x["sn"]),
                      ("dv", w["dvp"], w["dvn"])):
        mean, least = held(t, a - b, t_rel)
        f[f"hold_{key}_v"] = mean
        f[f"hold_{key}_min_abs_v"] = least
    lo, hi = t_rel - HOLD_GUARD - HOLD_WINDOW, t_rel - HOLD_GUARD
    res = hbtjunction.worst_forward(t, {n: x[f"vbci_{n}"] for n in INNER}, lo, hi)
    lim = cmlbench.INNER_LIMIT["npn13G2"][corner]
    for n, (v, _tw) in res["devices"].items():
        f[f"vbci_{n}_v"] = v
        f[f"vbci_{n}_limit_v"] = lim
        f[f"vbci_{n}_margin_v"] = lim - v
    tr = lane.rising(t, w["clk312"], vdd / 2)
    if np.any((tr > lane.T_RAMP) & (tr < t_rel)):
        raise ValueError("clk312 rose while div_rst held the dividers")
    f["first_clk312_ns"] = first_after(tr, t_rel) * 1e9
    # the logic's clocks: en is what the logic gives out of reset (high, following
    # vdd up), so wclk must run once div_rst is released
    trw = lane.rising(t, x["wclk"], vdd / 2)
    if np.any((trw > lane.T_RAMP) & (trw < t_rel)):
        raise ValueError("wclk rose while div_rst held the dividers")
    f["first_wclk_ns"] = first_after(trw, t_rel) * 1e9
    f["clk312_rises"] = int(np.sum(tr > t_rel))
    f["wclk_rises"] = int(np.sum(trw > t_rel))
    f["en_min_after_ramp_v"] = float(np.min(x["en"][t >= lane.T_RAMP + 0.5e-9]))
    f["release_to_i_rise_ps"] = first_after(lane.rising(t, w["rip"] - w["rin"]), t_rel) * 1e12
    return f


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, help="tt, ss_hot, ss_cold or ff_cold")
    ap.add_argument("--t-rel", type=float, default=T_REL_PU * 1e9,
                    help=f"div_rst's release (its ramp's start), ns (default {T_REL_PU * 1e9:.3f})")
    ap.add_argument("--after", type=float, default=T_AFTER * 1e9,
                    help=f"simulated after the release, ns (default {T_AFTER * 1e9:.1f})")
    ap.add_argument("--codes", default=",".join(map(str, CODES)),
                    help="PRE,POST,DCC_I,DCC_Q (default %(default)s)")
    ap.add_argument("--cap-sel", type=int, choices=(0, 1), default=0)
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"))
    ap.add_argument("--dir", help="run folder (default build/power_up/CORNER)")
    args = ap.parse_args(argv)
    try:
        codes = tuple(int(c) for c in args.codes.split(","))
        if len(codes) != 4:
            raise ValueError
    except ValueError:
        ap.error(f"--codes takes four integers, not {args.codes!r}")
    pre, post, dcc_i, dcc_q = codes
    try:
        c = spicekit.corner(args.corner)
        vdd = float(c["vdd"])
        header = spicekit.header(args.corner)
        netlist = "\n".join(spicekit.leaf_netlist(n, Path(args.cells)).read_text()
                            for n in lane.CELLS)
        run_dir = (Path(args.dir) if args.dir else ROOT / "build" / "power_up" / args.corner).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        t_rel = args.t_rel * 1e-9
        text = lane.deck(header, netlist, pre, post, dcc_i, dcc_q, args.cap_sel, run_dir, vdd,
                         t_rel=t_rel, t_stop=t_rel + args.after * 1e-9,
                         duty_in=clocksrc.lane_duty(args.corner))
        names, vecs = extra_vectors(pre, post)
        text = add_saves(text, vecs, run_dir / "power_up.txt")
        cpu0 = spicekit.child_cpu_s()
        spicekit.run(text, run_dir, name="power_up", timeout_s=4 * 3600)
        cpu = spicekit.child_cpu_s() - cpu0
        w = lanemeas.read_wrdata(run_dir / "lane.txt", [n for n, _ in lane.WAVES])
        x = lanemeas.read_wrdata(run_dir / "power_up.txt", names)
        f = analyse(w, x, vdd, args.corner, pre, post)
    except (spicekit.SpiceError, ValueError, OSError) as exc:
        print(f"power_up: {exc}", file=sys.stderr)
        return 1
    print(f"# power_up corner {args.corner}, codes {codes}, cap_sel {args.cap_sel}")
    for k, v in f.items():
        print(f"{k} = {v}" if isinstance(v, str) else f"{k} = {v:.5g}")
    print(f"cpu_s = {cpu:.1f}")
    if not f["all_settled"]:
        print("power_up: a line settles within the run's last "
              f"{END_WINDOW * 1e9:.1f} ns: run longer (--after)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
