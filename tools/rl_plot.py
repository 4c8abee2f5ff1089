#!/usr/bin/env python3
"""rl_plot: the differential return loss of the drawn driver with its pads against
frequency, one curve per corner, from a sign-off run of signoff/driver.toml (each
corner's benches/rl.sp run writes rl_curve.txt in its run folder: frequency, RL in dB).

Usage: python3 tools/rl_plot.py [--run build/signoff/driver/spec/rl] [--out docs/plots/return_loss.png]
A missing corner or a garbled curve fails.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LIMIT_DB = 8.0


def curve(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise SystemExit(f"rl_plot: {path} is missing: run `signoff run signoff/driver.toml`")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 2 or len(d) < 10 or not np.all(np.isfinite(d[:, :2])):
        raise SystemExit(f"rl_plot: {path} is not a curve of frequency and dB")
    f, rl = d[:, 0], d[:, 1]
    if np.any(np.diff(f) <= 0):
        raise SystemExit(f"rl_plot: {path}: frequencies do not rise")
    return f, rl


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "build/signoff/driver/spec/rl")
    ap.add_argument("--out", type=Path, default=ROOT / "docs/plots/return_loss.png")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        f, rl = curve(a.run / c / "rl_curve.txt")
        ax.plot(f / 1e9, rl, label=f"{c} (worst {rl.min():.2f} dB)")
    ax.axhline(LIMIT_DB, color="k", ls="--", lw=0.8, label="limit 8 dB")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential return loss (dB)")
    ax.set_title("ffe_driver with pad_esd, extracted, FFE off (benches/rl.sp)", fontsize=9)
    ax.set_ylim(0, 40)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out, dpi=100)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
