#!/usr/bin/env python3
"""duty_plot: the duty loop's training trace (the I and Q DAC codes the logic holds
after each comparator decision) from dcc runs of a sign-off run. Each run of
benches/dcc.py writes trace.txt in its run folder: one line a decision, "n code_i
code_q", n counting from 1.

Usage: python3 tools/duty_plot.py --label "run D" RUN_DIR[=TITLE] ... [--out docs/plots/duty_training.png]
Each RUN_DIR is a dcc run folder holding trace.txt; TITLE names its curve (default: the
folder's name). A missing trace, a garbled line, a decision out of order or a code
outside the 6-bit DAC's 0..63 fails.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODE_MAX = 63


def read_trace(path: Path) -> tuple[list[int], list[int], list[int]]:
    """Decision numbers and the two codes, checked: n runs 1, 2, 3, ... and the codes
    are DAC codes."""
    if not path.is_file():
        raise SystemExit(f"duty_plot: {path} is missing")
    ns, ci, cq = [], [], []
    for k, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 3:
            raise SystemExit(f"duty_plot: {path}:{k}: expected 'n code_i code_q', got {line!r}")
        try:
            n, a, b = (int(p) for p in parts)
        except ValueError:
            raise SystemExit(f"duty_plot: {path}:{k}: not integers: {line!r}") from None
        if n != len(ns) + 1:
            raise SystemExit(f"duty_plot: {path}:{k}: decision {n} out of order")
        for c in (a, b):
            if not 0 <= c <= CODE_MAX:
                raise SystemExit(f"duty_plot: {path}:{k}: code {c} outside 0..{CODE_MAX}")
        ns.append(n)
        ci.append(a)
        cq.append(b)
    if not ns:
        raise SystemExit(f"duty_plot: {path} holds no decision")
    return ns, ci, cq


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", help="dcc run folder, optionally =TITLE")
    ap.add_argument("--label", required=True, help="the sign-off run the folders belong to")
    ap.add_argument("--out", type=Path, default=ROOT / "docs/plots/duty_training.png")
    a = ap.parse_args(argv)
    curves = []
    for spec in a.runs:
        folder, _, title = spec.partition("=")
        d = Path(folder)
        curves.append((title or d.name, read_trace(d / "trace.txt")))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for k, (title, (ns, ci, cq)) in enumerate(curves):
        color = f"C{k}"
        ax.step(ns, ci, where="post", color=color, label=f"{title}: I, ends {ci[-1]}")
        ax.step(ns, cq, where="post", color=color, ls="--", label=f"{title}: Q, ends {cq[-1]}")
    ax.set_xlabel("comparator decision")
    ax.set_ylabel("DAC code")
    ax.set_ylim(0, CODE_MAX)
    ax.set_title(f"duty loop (rtl/, Icarus) on the transistor corrector, benches/dcc.py, {a.label}",
                 fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(a.out, dpi=100)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
