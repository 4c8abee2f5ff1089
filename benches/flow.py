#!/usr/bin/env python3
"""flow: qc_logic through the stock OpenROAD flow on IHP SG13G2, as a signoff command bench.

Runs flow/run.sh (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2,
flow/config.mk and flow/qc_logic.sdc) in the work folder, then reads the flow's
own reports and prints, as `name = number`:
  route_violations      detailed-routing violations left: the `violation type:`
                        blocks of reports/.../5_route_drc.rpt, which must agree
                        with the last DRT-0199 line of logs/.../5_2_route.log
  antenna_violations    nets with an antenna violation after routing: the last
                        ANT-0002 line of 5_2_route.log (antenna_pin_violations:
                        the last ANT-0001 line)
  derate_pct            the smaller of the early and late derates, in %, from the
                        constraints as the final timing session held them
                        (results/.../6_qc_loaded.sdc, written back by write_sdc
                        in flow/final_corners.tcl)
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                        the worst slack of every path group at that corner alone,
                        routed and extracted (reports/.../6_qc_corners.rpt)
  cell_count, area_um2  cells of the routed block (fill cells aside) and their
                        area (reports/.../6_qc_block.rpt)
  cpu_s                 CPU seconds of the flow (every child process)

It exits non-zero with a message when the flow fails, a report is missing, a
section or line does not parse, or two reports disagree: never a zero in place of
a figure. The flow times its own slow and fast corners; it runs once, and the
corner variables of signoff are not used.
Work folder (the flow's WORK_HOME): $SIGNOFF_DIR, else build/flow.
  python3 benches/flow.py [--reuse]   --reuse: read the reports of a finished run
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SH = ROOT / "flow" / "run.sh"
DESIGN, PLATFORM, VARIANT = "qc_logic", "ihp-sg13g2", "base"
CORNERS = ("slow", "fast")
KINDS = {"setup": "max", "hold": "min"}


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or does not parse."""


# ---------------------------------------------------------------- parsers
_DRT_0199 = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_VIOLATION_TYPE = re.compile(r"^\s*violation type:\s*(\S.*)$")
_ANT = re.compile(r"\[INFO ANT-000([12])\]\s+Found (\d+) (net|pin) violations\.?\s*$")


def parse_route_violations(drc_rpt: str, route_log: str) -> int:
    """Violations left after detailed routing.

    drc_rpt is 5_route_drc.rpt (one block per `violation type:` line, empty when
    clean); route_log is 5_2_route.log, whose last DRT-0199 line must give the
    same count. Raises FlowError when the log has no DRT-0199 line, a non-empty
    report has no violation block, or the two counts differ.
    """
    counts = [int(m[1]) for line in route_log.splitlines() if (m := _DRT_0199.search(line))]
    if not counts:
        raise FlowError("5_2_route.log has no DRT-0199 line (detailed routing did not finish)")
    blocks = [line for line in drc_rpt.splitlines() if _VIOLATION_TYPE.match(line)]
    if drc_rpt.strip() and not blocks:
        raise FlowError("5_route_drc.rpt is not empty but has no `violation type:` block")
    if len(blocks) != counts[-1]:
        raise FlowError(f"5_route_drc.rpt lists {len(blocks)} violations, the last DRT-0199 "
                        f"line of 5_2_route.log says {counts[-1]}")
    return len(blocks)


def parse_antenna(route_log: str) -> tuple[int, int]:
    """(net violations, pin violations) from the last ANT-0002 and ANT-0001 lines."""
    last: dict[str, int] = {}
    for line in route_log.splitlines():
        if m := _ANT.search(line):
            code, count, what = m[1], int(m[2]), m[3]
            if (code, what) not in (("2", "net"), ("1", "pin")):
                raise FlowError(f"antenna line with an unexpected code: {line.strip()!r}")
            last[what] = count
    for what, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        if what not in last:
            raise FlowError(f"5_2_route.log has no {code} line (the antenna check did not run)")
    if (last["net"] == 0) != (last["pin"] == 0):
        raise FlowError(f"antenna counts disagree: {last['net']} nets, {last['pin']} pins")
    return last["net"], last["pin"]


_DERATE = re.compile(r"^\s*set_timing_derate\s+(.*)$")
_NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


def parse_derate(sdc: str) -> float:
    """The on-chip variation derate in %: the smaller of (1 - early) and (late - 1).

    Every set_timing_derate line counts (object-specific ones too, so a smaller one
    anywhere lowers the figure). Raises FlowError when there is no early or no late
    derate, or a line does not parse.
    """
    early, late = [], []
    for raw in sdc.splitlines():
        m = _DERATE.match(raw)
        if not m:
            continue
        words = m[1].split()
        side = [w for w in words if w in ("-early", "-late")]
        numbers = [w for w in words if _NUMBER.match(w)]
        if len(side) != 1 or not numbers:
            raise FlowError(f"set_timing_derate line not understood: {raw.strip()!r}")
        factor = float(numbers[0])
        (early if side[0] == "-early" else late).append(factor)
    if not early or not late:
        raise FlowError("the loaded constraints have no early or no late set_timing_derate")
    pct = min(min((1.0 - f) * 100.0 for f in early), min((f - 1.0) * 100.0 for f in late))
    return round(pct, 6)


_SECTION = re.compile(r"^=== QC (setup|hold) corner (\w+)\s*$")
_SECTION_END = re.compile(r"^=== QC end (setup|hold) corner (\w+)\s*$")
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_PATH_TYPE = re.compile(r"^Path Type:\s*(\w+)\s*$")
_CORNER = re.compile(r"^Corner:\s*(\w+)\s*$")


def parse_corner_slacks(text: str) -> dict[tuple[str, str], float]:
    """Worst slack of each (kind, corner) section of 6_qc_corners.rpt.

    A section runs from `=== QC KIND corner C` to `=== QC end KIND corner C` and
    holds one path per path group; its worst (least) slack is taken. Every path's
    `Path Type:` must be the kind's (max for setup, min for hold) and its `Corner:`
    the section's; a path's slack sign must agree with MET or VIOLATED. Raises
    FlowError on a section that is missing, repeated, unclosed or has no path.
    """
    out: dict[tuple[str, str], float] = {}
    current = None
    slacks: list[float] = []
    path_types: list[str] = []
    corners: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if m := _SECTION.match(line):
            if current is not None:
                raise FlowError(f"section {current} is not closed before {line!r}")
            current = (m[1], m[2])
            if current in out:
                raise FlowError(f"section {current} appears twice")
            slacks, path_types, corners = [], [], []
            continue
        if m := _SECTION_END.match(line):
            if current != (m[1], m[2]):
                raise FlowError(f"{line!r} closes no open section (open: {current})")
            kind, corner = current
            if not slacks:
                raise FlowError(f"no path with a slack in the {kind} section at {corner}")
            if len(path_types) != len(slacks) or len(corners) != len(slacks):
                raise FlowError(f"{kind} at {corner}: {len(slacks)} slacks but "
                                f"{len(path_types)} Path Type and {len(corners)} Corner lines")
            if any(t != KINDS[kind] for t in path_types):
                raise FlowError(f"{kind} at {corner}: a path of type {path_types} (wanted "
                                f"{KINDS[kind]})")
            if any(c != corner for c in corners):
                raise FlowError(f"{kind} at {corner}: a path of corner {corners}")
            out[current] = min(slacks)
            current = None
            continue
        if current is None:
            continue
        if m := _PATH_TYPE.match(line):
            path_types.append(m[1])
        elif m := _CORNER.match(line):
            corners.append(m[1])
        elif "slack" in line and "(" in line:
            sm = _SLACK.match(line)
            if not sm:
                raise FlowError(f"slack line not understood: {line.strip()!r}")
            value = float(sm[1])
            if (value < 0) != (sm[2] == "VIOLATED"):
                raise FlowError(f"slack {value} marked {sm[2]}: {line.strip()!r}")
            slacks.append(value)
    if current is not None:
        raise FlowError(f"section {current} is not closed (the report is cut short)")
    for corner in CORNERS:
        for kind in KINDS:
            if (kind, corner) not in out:
                raise FlowError(f"6_qc_corners.rpt has no {kind} section at corner {corner}")
    return out


_BLOCK = re.compile(r"^QC (cell_count|cell_area_um2|fill_cells) (\d+(?:\.\d+)?)\s*$")


def parse_block(text: str) -> dict[str, float]:
    """cell_count and cell_area_um2 (and fill_cells) of 6_qc_block.rpt."""
    out: dict[str, float] = {}
    for raw in text.splitlines():
        if not raw.strip():
            continue
        m = _BLOCK.match(raw.strip())
        if not m:
            raise FlowError(f"6_qc_block.rpt: line not understood: {raw.strip()!r}")
        if m[1] in out:
            raise FlowError(f"6_qc_block.rpt: {m[1]} twice")
        out[m[1]] = float(m[2])
    for name in ("cell_count", "cell_area_um2"):
        if name not in out:
            raise FlowError(f"6_qc_block.rpt has no {name}")
    if out["cell_count"] < 1 or out["cell_area_um2"] <= 0:
        raise FlowError("6_qc_block.rpt: an empty block")
    return out


# ---------------------------------------------------------------- the run
def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work: Path) -> dict[str, float]:
    """Every figure of a finished flow run in the folder work (its WORK_HOME)."""
    sub = Path(PLATFORM) / DESIGN / VARIANT
    logs, reports, results = work / "logs" / sub, work / "reports" / sub, work / "results" / sub
    for f in ("6_final.odb", "6_final.gds"):
        if not (results / f).is_file():
            raise FlowError(f"the flow left no {results / f}")
    route_log = _read(logs / "5_2_route.log")
    out: dict[str, float] = {}
    out["route_violations"] = parse_route_violations(_read(reports / "5_route_drc.rpt"), route_log)
    nets, pins = parse_antenna(route_log)
    out["antenna_violations"] = nets
    out["antenna_pin_violations"] = pins
    out["derate_pct"] = parse_derate(_read(results / "6_qc_loaded.sdc"))
    slacks = parse_corner_slacks(_read(reports / "6_qc_corners.rpt"))
    for corner in CORNERS:
        for kind in KINDS:
            out[f"{kind}_slack_{corner}_ns"] = slacks[(kind, corner)]
    block = parse_block(_read(reports / "6_qc_block.rpt"))
    out["cell_count"] = int(block["cell_count"])
    out["area_um2"] = block["cell_area_um2"]
    return out


def run_flow(work: Path) -> None:
    if not RUN_SH.is_file():
        raise FlowError(f"missing {RUN_SH.relative_to(ROOT)}")
    work.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["bash", str(RUN_SH), str(work)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {p.returncode} (log: {work / 'flow.log'})")


ORDER = ("route_violations", "antenna_violations", "derate_pct", "setup_slack_slow_ns",
         "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
         "antenna_pin_violations", "cell_count", "area_um2")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reuse", action="store_true",
                    help="do not run the flow: read the reports of a finished run")
    args = ap.parse_args()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    try:
        if not args.reuse:
            run_flow(work)
        out = figures(work)
    except FlowError as exc:
        print(f"flow bench error: {exc}", file=sys.stderr)
        return 1
    for name in ORDER:
        value = out[name]
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not args.reuse:
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
