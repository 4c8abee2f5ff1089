"""Check of the model's block-run method on one corner (a make-time check, not a
sign-off bench): PRBS7 bits through the transistor blocks of benches/pulse_blocks.py
run 1, but over channel14 into the far end (50 ohm per side to vcc, 180 fF per side)
in the transient itself, against the model's superposition of the per-unit far-end
responses that pulse_blocks.run gives at the same corner (pads' records carried to
the far end by the AC runs).

The bits: 40 bits of PRBS7 (seed 0x5B) on the taps as the lane sends them (pre the
next bit, post the previous one), codes pre 0 / post 5, every tap at 0 before and
after. Compared: the far-end differential voltage on a 1 ps grid from 12 UI after
the first bit's slot to 10 UI after the last one's.
Prints (name = value): far_pp_mv and model_pp_mv (peak-to-peak over that window),
err_mean_mv (transistors minus model, mean: the model's responses stop where
pulse_blocks' ISI record ends them, so the tail of the long run of 0s before the bits
beyond that is missing from it),
err_rms_mv and err_max_mv (about that mean), prbs_tran_cpu_s, blocks_cpu_s.
Usage: python3 benches/pulse_check.py --corner tt   (about 4 CPU minutes)
"""
from __future__ import annotations

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import spicekit  # noqa: E402
import lanemeas  # noqa: E402
import pulse_blocks as pb  # noqa: E402

PRE, POST = 0, 5
NBITS = 40
SEED = 0x5B
FIRST = 7               # slot of the first bit, from pulse_blocks.T0


def _model_bench():
    spec = importlib.util.spec_from_file_location("bench_model_check", HERE / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def deck(header: str, netlist: str, vcc: float, bits: np.ndarray, out: Path) -> tuple[str, float]:
    """Run 1's deck at codes PRE / POST, its data sources carrying `bits` and its
    load replaced by channel14 and the far end."""
    saved = pb.REF_PRE, pb.REF_POST
    pb.REF_PRE, pb.REF_POST = PRE, POST
    try:
        text, _ = pb.transient_deck(header, netlist, spicekit.esd_include(), vcc, out)
    finally:
        pb.REF_PRE, pb.REF_POST = saved
    t_stop = pb.T0 + (FIRST + len(bits) + 30) * pb.UI

    def sym(n: int) -> int:
        k = n - FIRST
        return int(bits[k]) if 0 <= k < len(bits) else 0

    slot_bit = {"main": sym, "pre": lambda n: sym(n + 1), "post": lambda n: sym(n - 1)}
    lines = []
    for line in text.splitlines():
        m = re.match(r"vd(pre|main|post)(\d)([pn]) ", line)
        if m:
            tap, k, pol = m.group(1), int(m.group(2)), m.group(3)
            hi, lo = (0.0, -0.3) if pol == "p" else (-0.3, 0.0)
            pts, prev = [(0.0, lo)], 0
            for n in range(k, FIRST + len(bits) + 8, 4):
                b = slot_bit[tap](n)
                if b != prev:
                    ta = pb.T0 + (n - 3) * pb.UI
                    pts += [(ta - pb.RAMP / 2, hi if prev else lo),
                            (ta + pb.RAMP / 2, hi if b else lo)]
                    prev = b
            lines.append(f"vd{tap}{k}{pol} sd{tap}{k}{pol} vcc pwl({pb._pwl(pts)})")
        elif re.match(r"(rtp txp|rtn txn|cfp txp|cfn txn) ", line):
            continue
        elif line.startswith("* ---- load"):
            lines += ["* ---- channel14 and the far end: 50 ohm per side to vcc, 180 fF per side",
                      f".include {ROOT / 'build/channel/channel14.spice'}",
                      "xch txp txn farp farn channel14",
                      "rtp farp vterm 50", "rtn farn vterm 50", "cfp farp 0 180f",
                      "cfn farn 0 180f"]
        elif line.startswith("tran "):
            lines.append(f"tran {pb.T_MAX_STEP / 2:.3e} {t_stop:.5e} 0 {pb.T_MAX_STEP:.3e}")
        elif line.startswith("wrdata"):
            lines.append(f"wrdata {out} v(farp) v(farn)")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", t_stop


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    c = spicekit.corner(args.corner)
    vcc = float(c["vcc"])
    header = spicekit.header(args.corner)
    netlist = "\n".join(spicekit.leaf_netlist(x, ROOT / "build" / "cells").read_text()
                         for x in pb.CELLS)
    run_dir = ROOT / "build" / "work" / "model" / "check" / args.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    bits = lanemeas.prbs7(NBITS, SEED)
    text, t_stop = deck(header, netlist, vcc, bits, run_dir / "far.txt")
    cpu0 = pb.cpu_seconds_children()
    spicekit.run(text, run_dir, name="prbs_far", timeout_s=7200)
    cpu_tr = pb.cpu_seconds_children() - cpu0
    w = lanemeas.read_wrdata(run_dir / "far.txt", ["farp", "farn"])
    blocks = pb.run(header, netlist, vcc, run_dir / "blocks")
    mb = _model_bench()
    resp = mb.responses(blocks, "ch14")
    h = mb.effective_pulse(resp, PRE, POST)
    grid = np.arange(0.0, t_stop, pb.DT)
    vt = np.interp(grid, w["time"], w["farp"] - w["farn"])
    vm = np.zeros_like(grid)
    n_rec = int(np.ceil((resp.t[-1] - resp.t[0]) / pb.UI)) + 2   # earlier symbols end before it
    for n in range(-n_rec, FIRST + NBITS + 30):
        k = n - FIRST
        a = 2 * int(bits[k]) - 1 if 0 <= k < NBITS else -1
        vm += np.interp(grid, pb.T0 + n * pb.UI + resp.t, a * h, left=0.0, right=0.0)
    i0 = int(round((pb.T0 + (FIRST + 12) * pb.UI) / pb.DT))
    i1 = int(round((pb.T0 + (FIRST + NBITS + 10) * pb.UI) / pb.DT))
    err = vt[i0:i1] - vm[i0:i1]
    e0 = err - err.mean()
    print(f"far_pp_mv = {1e3 * np.ptp(vt[i0:i1]):.1f}")
    print(f"model_pp_mv = {1e3 * np.ptp(vm[i0:i1]):.1f}")
    print(f"err_mean_mv = {1e3 * err.mean():.2f}")
    print(f"err_rms_mv = {1e3 * np.sqrt(np.mean(e0 ** 2)):.2f}")
    print(f"err_max_mv = {1e3 * np.max(np.abs(e0)):.2f}")
    print(f"prbs_tran_cpu_s = {cpu_tr:.1f}")
    print(f"blocks_cpu_s = {blocks.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"pulse_check: {exc}", file=sys.stderr)
        sys.exit(1)
