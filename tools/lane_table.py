#!/usr/bin/env python3
"""lane_table: the README's per-lane-run table from one sign-off run.

Each lane run of `signoff run signoff/quadcarve.toml` leaves the bench's printout in
quadcarve/spec/lane/RUN/command.log (RUN = tt, tt_sample_1 .. 5, ss_hot, ss_cold,
ff_cold): lines `name = number`. This script copies the figures named in COLUMNS into a
table, one line a run; it computes nothing but the model's eye height, which the log
gives as model_eye_height_mv, and the sum pre/post, I/Q of the codes. A run folder that
is missing, a log without one of the figures, or a figure that is not a number fails.
The table goes between the README's marker lines `<!-- lane table -->` and
`<!-- end of lane table -->`; the first line inside says which script and run wrote it.

Usage: python3 tools/lane_table.py --run DIR --label TEXT [--readme README.md]
DIR is build/signoff of the run (it holds quadcarve/spec/lane/).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from markers import replace_between  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ["tt"] + [f"tt_sample_{k}" for k in range(1, 6)] + ["ss_hot", "ss_cold", "ff_cold"]
START, END = "<!-- lane table -->", "<!-- end of lane table -->"
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

def reads(n: float) -> str:
    """Late reads of a capture phase; the lane prints -1 for a phase it did not read."""
    return "not read" if n < 0 else f"{n:.0f}"


# (heading, format of the cell from the figures f)
COLUMNS = [
    ("errors / bits", lambda f: f"{f['errors']:.0f} / {f['bits']:.0f}"),
    ("eye height mVppd", lambda f: f"{f['eye_height_mv']:.1f}"),
    ("eye width UI", lambda f: f"{f['eye_width_ui']:.3f}"),
    ("energy pJ/bit", lambda f: f"{f['energy_pj_per_bit']:.2f}"),
    ("model eye mVppd (error %)", lambda f: f"{f['model_eye_height_mv']:.1f} ({f['model_eye_error_pct']:.2f})"),
    ("latency UI", lambda f: f"{f['latency_ui']:.2f}"),
    ("capture setup / hold ps", lambda f: f"{f['capture_setup_ps']:.0f} / {f['capture_hold_ps']:.0f}"),
    ("cap_sel (late reads 0 / 1)", lambda f: f"{f['cap_sel']:.0f} ({reads(f['cap_late_reads_0'])} / {reads(f['cap_late_reads_1'])})"),
    ("windows 0 / 1 / 2 / 3 ps", lambda f: " / ".join(f"{f[f'window{k}_ps']:.1f}" for k in range(4))),
    ("duty in %, window duty error %", lambda f: f"{f['duty_in_pct']:g}, {f['win_duty_error_pct']:.3f}"),
    ("I / Q duty % at the clock pins; at the main carve_mux4's gates",
     lambda f: f"{f['win_duty_i_pct']:.2f} / {f['win_duty_q_pct']:.2f}; "
               f"{f['gate_duty_i_pct']:.2f} / {f['gate_duty_q_pct']:.2f}"),
    ("codes pre/post, dcc I/Q", lambda f: f"{f['ffe_pre']:.0f}/{f['ffe_post']:.0f}, {f['dcc_code_i']:.0f}/{f['dcc_code_q']:.0f}"),
    ("sim ns", lambda f: f"{f['sim_ns']:.1f}"),
    ("CPU s deck / all", lambda f: f"{f['cpu_lane_s']:.0f} / {f['cpu_s']:.0f}"),
]


def figures(log: Path) -> dict[str, float]:
    """The `name = number` lines of a lane run's printout; the last one of a name wins
    (the lane prints first_clk312_ns twice, the power-up's and the lane's)."""
    if not log.is_file():
        raise SystemExit(f"lane_table: {log} is missing")
    out: dict[str, float] = {}
    for ln in log.read_text().splitlines():
        m = LINE.match(ln.strip())
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise SystemExit(f"lane_table: {log}: {ln.strip()!r} is not a number") from None
    return out


def row(run: str, f: dict[str, float], log: Path) -> str:
    cells = [run]
    for head, fmt in COLUMNS:
        try:
            cells.append(fmt(f))
        except KeyError as exc:
            raise SystemExit(f"lane_table: {log} has no figure {exc} (column {head!r})") from None
    return "| " + " | ".join(cells) + " |"


def build(run_dir: Path, label: str) -> str:
    lines = [f"<!-- written by tools/lane_table.py from {label}; do not edit by hand -->",
             "| run | " + " | ".join(h for h, _ in COLUMNS) + " |",
             "|" + "---|" * (len(COLUMNS) + 1)]
    for run in RUNS:
        log = run_dir / "quadcarve" / "spec" / "lane" / run / "command.log"
        lines.append(row(run, figures(log), log))
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, required=True)
    ap.add_argument("--label", required=True, help="which run: written into the table")
    ap.add_argument("--readme", type=Path, default=ROOT / "README.md")
    a = ap.parse_args(argv)
    a.readme.write_text(replace_between(a.readme.read_text(), START, END, build(a.run, a.label),
                                        f"lane_table: {a.readme}"))
    print(f"wrote the lane table into {a.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
