#!/usr/bin/env python3
"""train_plot: the tap training's trace (the FFE codes the logic holds after each
request and the model's eye height at 1e-12 there) from the model runs of a sign-off
run, one panel a corner. Each run of benches/model.py writes train_trace.txt in its run
folder (build/signoff/quadcarve/spec/model/CORNER/): two comment lines, then one line a
request, "request cmd pre post main eye_height_1e12_mv", request counting from 1, the
first an initialise (cmd 2) and the last done (cmd 3).

Usage: python3 tools/train_plot.py --label "run D" [--run build/signoff/quadcarve/spec/model]
       [--out docs/plots/tap_training.png]
A missing corner or trace, a garbled line, a request out of order, a code outside the
protocol's range (0..8 each, pre + post <= 8, main = 16 - pre - post), an eye height
that is not a finite number, or a trace that does not run from initialise to done fails.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
UNITS = 16
CMD_INITIALISE, CMD_DONE = 2, 3


def read_trace(path: Path) -> dict[str, list]:
    """request, cmd, pre, post, main (ints) and height_mv (floats), checked."""
    if not path.is_file():
        raise SystemExit(f"train_plot: {path} is missing: run `signoff run signoff/quadcarve.toml`")
    cols: dict[str, list] = {k: [] for k in ("request", "cmd", "pre", "post", "main", "height_mv")}
    for k, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 6:
            raise SystemExit(f"train_plot: {path}:{k}: expected 'request cmd pre post main "
                             f"eye_height_1e12_mv', got {line!r}")
        try:
            n, cmd, pre, post, main = (int(p) for p in parts[:5])
            h = float(parts[5])
        except ValueError:
            raise SystemExit(f"train_plot: {path}:{k}: not numbers: {line!r}") from None
        if n != len(cols["request"]) + 1:
            raise SystemExit(f"train_plot: {path}:{k}: request {n} out of order")
        if not 0 <= cmd <= 3:
            raise SystemExit(f"train_plot: {path}:{k}: command {cmd} outside 0..3")
        if not (0 <= pre <= 8 and 0 <= post <= 8 and pre + post <= 8):
            raise SystemExit(f"train_plot: {path}:{k}: codes {pre}/{post} outside the taps' range")
        if main != UNITS - pre - post:
            raise SystemExit(f"train_plot: {path}:{k}: main {main} is not {UNITS} - pre - post")
        if not math.isfinite(h):
            raise SystemExit(f"train_plot: {path}:{k}: eye height {parts[5]!r} is not finite")
        for key, v in zip(cols, (n, cmd, pre, post, main, h)):
            cols[key].append(v)
    if len(cols["request"]) < 2:
        raise SystemExit(f"train_plot: {path} holds fewer than two requests")
    if cols["cmd"][0] != CMD_INITIALISE or cols["cmd"][-1] != CMD_DONE:
        raise SystemExit(f"train_plot: {path}: the trace does not run from initialise to done")
    return cols


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--label", required=True, help="the sign-off run the traces belong to")
    ap.add_argument("--run", type=Path, default=ROOT / "build/signoff/quadcarve/spec/model")
    ap.add_argument("--out", type=Path, default=ROOT / "docs/plots/tap_training.png")
    a = ap.parse_args(argv)
    traces = [(c, read_trace(a.run / c / "train_trace.txt")) for c in CORNERS]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.2), sharex=False)
    for ax, (corner, t) in zip(axes.flat, traces):
        n = t["request"]
        ax.step(n, t["pre"], where="post", color="C0", label="pre")
        ax.step(n, t["post"], where="post", color="C1", label="post")
        ax.step(n, t["main"], where="post", color="C2", label="main")
        ax.set_ylim(0, UNITS)
        ax.set_ylabel("code (units)", fontsize=7)
        ax.set_xlabel("request", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.xaxis.set_major_locator(MaxNLocator(integer=True))
        ax.grid(alpha=0.3)
        ax2 = ax.twinx()
        ax2.plot(n, t["height_mv"], "k.-", lw=0.8, ms=3, label="eye height")
        ax2.set_ylabel("model eye at 1e-12 (mV)", fontsize=7)
        ax2.tick_params(labelsize=7)
        ax.set_title(f"{corner}: {len(n)} requests, ends {t['pre'][-1]}/{t['post'][-1]}, "
                     f"{t['height_mv'][-1]:.1f} mV", fontsize=8)
        if corner == CORNERS[0]:
            h1, l1 = ax.get_legend_handles_labels()
            h2, l2 = ax2.get_legend_handles_labels()
            ax.legend(h1 + h2, l1 + l2, fontsize=6, loc="center right")
    fig.suptitle("tap training: model/partner.py through the logic (rtl/, Icarus) on the "
                 f"model's block runs, 14 dB\nbenches/model.py, {a.label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=100)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
