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
  derate_pct            the least on-chip variation derate, in %, early and late,
                        from the constraints as the final timing run held them
                        (results/.../6_qc_loaded.sdc, written back by write_sdc in
                        flow/final_corners.tcl); derate_cell_pct and derate_net_pct
                        the least on cell delays and on net delays, each of which
                        must be derated early and late, on clock and data paths,
                        rising and falling (6_final.sdc must say the same)
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                        the worst slack of every path group at that corner alone,
                        routed and extracted (reports/.../6_qc_corners.rpt)
  spef_nets             nets in results/.../6_final.spef (OpenRCX): as many as the
                        block's routed signal nets, every driver annotated but the
                        unconnected output pins (reports/.../6_qc_parasitics.rpt)
  unconstrained_endpoints  endpoints without a timing check (check_setup
                        -unconstrained_endpoints, reports/.../6_qc_checks.rpt); 0
  period_wclk_ns, period_clk312_ns  the clocks of 6_final.sdc, which must be
                        6.4 ns and 3.2 ns (156.25 MHz words, the 64:32 step at
                        312.5 MHz: Quad-Carve: the specification), and the same
                        in 6_qc_loaded.sdc
  uncertainty_KIND_A_to_B_ns  each clock uncertainty of 6_final.sdc (KIND setup or
                        hold, from clock A to clock B; A_to_A within one clock), the
                        least over its rise and fall edge pairs
  cell_count, area_um2  cells of the routed block (fill cells aside) and their
                        area (reports/.../6_qc_block.rpt)
  cpu_s                 CPU seconds of the flow (every child process)

It exits non-zero with a message when the flow fails, a report or the SPEF is
missing or empty, a section or line does not parse, or two reports disagree: never
a zero in place of a figure. It also exits non-zero, after printing its figures,
when a clock period is not the specification's, an endpoint is unconstrained or a
driver is timed without extracted parasitics. The flow times its own slow and fast
corners; it runs once, and the corner variables of signoff are not used.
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


def sdc_lines(sdc: str) -> list[str]:
    """The commands of an SDC text, one a line: write_sdc breaks long commands with a
    trailing backslash, which joins them here; comments and blank lines go."""
    out: list[str] = []
    pending: list[str] = []
    for raw in sdc.splitlines():
        line = raw.strip()
        if line.endswith("\\"):
            pending.append(line[:-1].strip())
            continue
        line = " ".join(pending + [line]).strip()
        pending = []
        if line and not line.startswith("#"):
            out.append(line)
    if pending:
        raise FlowError(f"SDC ends inside a continued command: {' '.join(pending)!r}")
    return out


_DERATE = re.compile(r"^set_timing_derate\s+(.*)$")
_NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")
DERATE_TYPES = ("cell_delay", "net_delay", "cell_check")
DERATE_SLOTS = [(side, path, edge) for side in ("early", "late")
                for path in ("clock", "data") for edge in ("rise", "fall")]


def parse_derate(sdc: str) -> dict[str, float]:
    """The on-chip variation derates of an SDC written by write_sdc, in %.

    A set_timing_derate line with no -cell_delay, -net_delay or -cell_check derates
    cell and net delays (OpenSTA's default, and write_sdc's short form when both
    are equal); with no -clock or -data both paths, with no -rise or -fall both
    edges. An early factor f counts as (1 - f), a late one as (f - 1). Returns
      derate_cell_pct  the least derate of cell delays, over every early and late,
                       clock and data, rise and fall slot and every object line
      derate_net_pct   the same for net delays
      derate_pct       the least of every line (cell checks and objects too)
    Raises FlowError when a line does not parse, or cell or net delays lack a
    derate without objects in any of the eight slots (the rest of the block would
    be timed without it).
    """
    lines = []
    for line in sdc_lines(sdc):
        m = _DERATE.match(line)
        if not m:
            continue
        words = m[1].split()
        sides = [w[1:] for w in words if w in ("-early", "-late")]
        types = [w[1:] for w in words if w[1:] in DERATE_TYPES and w.startswith("-")]
        paths = [w[1:] for w in words if w in ("-clock", "-data")]
        edges = [w[1:] for w in words if w in ("-rise", "-fall")]
        flags = [w for w in words if w.startswith("-") and not _NUMBER.match(w)]
        unknown = [w for w in flags if w[1:] not in ("early", "late", "clock", "data", "rise",
                                                     "fall", *DERATE_TYPES)]
        objects = "[" in m[1]
        head = m[1].split("[", 1)[0].split()
        numbers = [w for w in head if _NUMBER.match(w)]
        if len(sides) != 1 or len(numbers) != 1 or unknown:
            raise FlowError(f"set_timing_derate line not understood: {line!r}")
        factor = float(numbers[0])
        if not 0.5 < factor < 1.5:
            raise FlowError(f"set_timing_derate factor {factor} out of range: {line!r}")
        lines.append((sides[0], types or ["cell_delay", "net_delay"], paths or ["clock", "data"],
                      edges or ["rise", "fall"], objects, factor))
    if not lines:
        raise FlowError("the constraints have no set_timing_derate line")

    def pct(side: str, factor: float) -> float:
        return (1.0 - factor) * 100.0 if side == "early" else (factor - 1.0) * 100.0

    out: dict[str, float] = {}
    for kind in ("cell_delay", "net_delay"):
        slots: dict[tuple[str, str, str], float] = {}
        least = []
        for side, types, paths, edges, objects, factor in lines:
            if kind not in types:
                continue
            least.append(pct(side, factor))
            if not objects:
                for path in paths:
                    for edge in edges:
                        slots[(side, path, edge)] = factor   # a later line overrides
        missing = [s for s in DERATE_SLOTS if s not in slots]
        if missing:
            side, path, edge = missing[0]
            raise FlowError(f"no {side} {kind} derate on {path} paths, {edge} edges "
                            f"({len(missing)} of 8 slots without one)")
        out[f"derate_{kind.split('_')[0]}_pct"] = round(
            min(least + [pct(s[0], f) for s, f in slots.items()]), 6)
    out["derate_pct"] = round(min(pct(line[0], line[5]) for line in lines), 6)
    return out


_CREATE_CLOCK = re.compile(r"^create_clock\s+(.*)$")
_OTHER_CLOCK = re.compile(r"^create_generated_clock\b")
_UNCERTAINTY = re.compile(r"^set_clock_uncertainty\s+(.*)$")
_CLOCK_OBJ = re.compile(r"\[get_clocks\s+\{?([^\]\}\s]+)\}?\s*\]")


def parse_clocks(sdc: str) -> dict[str, float]:
    """Period in ns of every create_clock of an SDC written by write_sdc, by name.

    Raises FlowError on a create_clock line without one -name and one -period, a
    clock defined twice, a generated clock (the block has none), or no clock.
    """
    out: dict[str, float] = {}
    for line in sdc_lines(sdc):
        if _OTHER_CLOCK.match(line):
            raise FlowError(f"a generated clock where none is expected: {line!r}")
        m = _CREATE_CLOCK.match(line)
        if not m:
            continue
        words = m[1].split()
        try:
            name = words[words.index("-name") + 1]
            period = float(words[words.index("-period") + 1])
        except (ValueError, IndexError):
            raise FlowError(f"create_clock line not understood: {line!r}") from None
        if words.count("-name") != 1 or words.count("-period") != 1 or period <= 0:
            raise FlowError(f"create_clock line not understood: {line!r}")
        if name in out:
            raise FlowError(f"clock {name} is created twice")
        out[name] = period
    if not out:
        raise FlowError("the constraints have no create_clock line")
    return out


# The block's clocks and their periods (Quad-Carve: the specification: words at
# 156.25 MHz, the 64:32 step at 312.5 MHz; flow/qc_logic.sdc names them).
CLOCK_PERIODS_NS = {"wclk": 6.4, "clk312": 3.2}


def check_periods(clocks: dict[str, float]) -> None:
    """Raise FlowError unless the clocks are exactly wclk and clk312 at 6.4 and 3.2 ns."""
    if set(clocks) != set(CLOCK_PERIODS_NS):
        raise FlowError(f"clocks {sorted(clocks)} in the final constraints, wanted "
                        f"{sorted(CLOCK_PERIODS_NS)}")
    for name, want in CLOCK_PERIODS_NS.items():
        if abs(clocks[name] - want) > 5e-5:
            raise FlowError(f"clock {name} has a period of {clocks[name]:g} ns in the final "
                            f"constraints, not {want:g} ns")


def parse_uncertainty(sdc: str, clocks: dict[str, float]) -> dict[tuple[str, str, str], float]:
    """Clock uncertainty in ns by (kind, from clock, to clock), kind setup or hold.

    write_sdc gives `set_clock_uncertainty [-setup|-hold] V CLOCK` within one clock
    (from and to that clock) and `set_clock_uncertainty -[rise_|fall_]from [get_clocks
    {A}] -[rise_|fall_]to [get_clocks {B}] [-setup|-hold] V` between two. A kind with
    no flag is both. The figure is the least over the four edge pairs of A and B; a
    pair that no line sets has none (0), as in the timer. Raises FlowError on a line
    that does not parse or names a clock that is not created.
    """
    slots: dict[tuple[str, str, str], dict[tuple[str, str], float]] = {}
    for line in sdc_lines(sdc):
        m = _UNCERTAINTY.match(line)
        if not m:
            continue
        body = m[1]
        objs = _CLOCK_OBJ.findall(body)
        words = _CLOCK_OBJ.sub(" ", body).split()
        kinds = [w[1:] for w in words if w in ("-setup", "-hold")] or ["setup", "hold"]
        numbers = [w for w in words if _NUMBER.match(w)]
        ends = [w for w in words if w.lstrip("-").split("_")[-1] in ("from", "to")
                and w.startswith("-")]
        rest = [w for w in words if w not in numbers and w not in ends
                and w not in ("-setup", "-hold")]
        if len(numbers) != 1:
            raise FlowError(f"set_clock_uncertainty line not understood: {line!r}")
        value = float(numbers[0])
        if ends:
            if len(ends) != 2 or len(objs) != 2 or rest:
                raise FlowError(f"set_clock_uncertainty line not understood: {line!r}")
            edges = []
            for word in ends:
                prefix = word[1:].rsplit("_", 1)[0] if "_" in word else ""
                if prefix not in ("", "rise", "fall"):
                    raise FlowError(f"set_clock_uncertainty line not understood: {line!r}")
                edges.append([prefix] if prefix else ["rise", "fall"])
            if not (ends[0].endswith("from") and ends[1].endswith("to")):
                raise FlowError(f"set_clock_uncertainty line not understood: {line!r}")
            pair = (objs[0], objs[1])
        else:
            if objs or len(rest) != 1:
                raise FlowError(f"set_clock_uncertainty line not understood: {line!r}")
            pair = (rest[0], rest[0])
            edges = [["rise", "fall"], ["rise", "fall"]]
        for name in pair:
            if name not in clocks:
                raise FlowError(f"set_clock_uncertainty on clock {name}, which is not created")
        for kind in kinds:
            table = slots.setdefault((kind, *pair), {})
            for e_from in edges[0]:
                for e_to in edges[1]:
                    table[(e_from, e_to)] = value
    return {key: min(table.get((a, b), 0.0) for a in ("rise", "fall") for b in ("rise", "fall"))
            for key, table in slots.items()}


_QC_LINE = re.compile(r"^QC (\w+) (\S+)\s*$")
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")


def parse_parasitics(text: str) -> dict[str, int]:
    """The parasitic annotation of the final timing (6_qc_parasitics.rpt).

    Returns unannotated_drivers and partially_unannotated_drivers (report_parasitic_
    annotation -report_unannotated: a `Found N ...` line and its N pins each) and
    the block's signal_nets, routed_signal_nets and unconnected_output_pins. Raises
    FlowError when the section or a count is missing, a `Found` count differs from
    its list, or a line does not parse.
    """
    out: dict[str, int] = {}
    section = None          # None before, "open" inside, "done" after
    listing = None
    listed: dict[str, int] = {}
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        if line == "=== QC parasitic annotation":
            if section is not None:
                raise FlowError("6_qc_parasitics.rpt: the annotation section twice")
            section = "open"
            continue
        if line == "=== QC end parasitic annotation":
            if section != "open":
                raise FlowError("6_qc_parasitics.rpt: an annotation section end without start")
            section = "done"
            continue
        if section == "open":
            if m := _FOUND.match(line):
                listing = "partially_unannotated_drivers" if m[2].startswith("partially") \
                    else "unannotated_drivers"
                if listing in out:
                    raise FlowError(f"6_qc_parasitics.rpt: two `Found ... {m[2]}` lines")
                out[listing] = int(m[1])
                listed[listing] = 0
            elif line.startswith(" ") and listing is not None and len(line.split()) == 1:
                listed[listing] += 1
            else:
                raise FlowError(f"6_qc_parasitics.rpt: line not understood: {line.strip()!r}")
            continue
        m = _QC_LINE.match(line)
        if not m:
            raise FlowError(f"6_qc_parasitics.rpt: line not understood: {line.strip()!r}")
        if m[1] in ("signal_nets", "routed_signal_nets", "unconnected_output_pins", "spef_bytes"):
            if not m[2].isdigit():
                raise FlowError(f"6_qc_parasitics.rpt: {m[1]} is not a count: {m[2]!r}")
            out[m[1]] = int(m[2])
        elif m[1] != "rcx_rules":
            raise FlowError(f"6_qc_parasitics.rpt: line not understood: {line.strip()!r}")
    if section != "done":
        raise FlowError("6_qc_parasitics.rpt has no closed parasitic annotation section")
    for name in ("unannotated_drivers", "partially_unannotated_drivers", "signal_nets",
                 "routed_signal_nets", "unconnected_output_pins"):
        if name not in out:
            raise FlowError(f"6_qc_parasitics.rpt has no {name}")
    for name, count in listed.items():
        if count != out[name]:
            raise FlowError(f"6_qc_parasitics.rpt: {out[name]} {name} counted, {count} listed")
    return out


def parse_spef(text: str, design: str = DESIGN) -> int:
    """Nets of a SPEF file (its *D_NET entries). Raises FlowError when it is empty, has
    no *SPEF header or another design's *DESIGN line, has no net, or a net is not
    closed by *END (a file cut short)."""
    if not text.strip():
        raise FlowError("6_final.spef is empty (the extraction wrote nothing)")
    lines = text.splitlines()
    if not lines[0].startswith("*SPEF"):
        raise FlowError(f"6_final.spef does not start with *SPEF: {lines[0][:60]!r}")
    designs = [line.split(None, 1)[1].strip().strip('"') for line in lines[:40]
               if line.startswith("*DESIGN ")]
    if designs != [design]:
        raise FlowError(f"6_final.spef is of design {designs}, not {design}")
    nets = sum(1 for line in lines if line.startswith("*D_NET "))
    ends = sum(1 for line in lines if line.strip() == "*END")
    if nets == 0:
        raise FlowError("6_final.spef has no *D_NET (no net was extracted)")
    if ends != nets:
        raise FlowError(f"6_final.spef has {nets} *D_NET but {ends} *END (cut short)")
    return nets


def check_annotation(spef_nets: int, par: dict[str, int]) -> None:
    """Raise FlowError unless the SPEF holds every routed signal net and the timer
    annotated every driver but the output pins left without a net."""
    if spef_nets != par["routed_signal_nets"]:
        raise FlowError(f"6_final.spef has {spef_nets} nets, the block {par['routed_signal_nets']} "
                        f"routed signal nets")
    if par["partially_unannotated_drivers"]:
        raise FlowError(f"{par['partially_unannotated_drivers']} drivers partially annotated "
                        f"in the final timing")
    if par["unannotated_drivers"] != par["unconnected_output_pins"]:
        raise FlowError(f"{par['unannotated_drivers']} drivers without extracted parasitics in "
                        f"the final timing, {par['unconnected_output_pins']} output pins "
                        f"without a net")


_WARN_UNCONSTRAINED = re.compile(
    r"^Warning: There (?:are (\d+) unconstrained endpoints|is (1) unconstrained endpoint)\.\s*$")


def parse_unconstrained(text: str) -> int:
    """Unconstrained endpoints in 6_qc_checks.rpt (check_setup -verbose
    -unconstrained_endpoints between its markers: nothing when there is none, else a
    `Warning: There are N unconstrained endpoints.` line and one pin a line). Raises
    FlowError when the section is missing or not closed, a line does not parse or
    the count differs from the list."""
    begin, end = "=== QC check_setup unconstrained_endpoints", \
        "=== QC end check_setup unconstrained_endpoints"
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise FlowError("6_qc_checks.rpt has no single closed check_setup section")
    body = lines[lines.index(begin) + 1:lines.index(end)]
    if not body:
        return 0
    m = _WARN_UNCONSTRAINED.match(body[0])
    if not m:
        raise FlowError(f"6_qc_checks.rpt: line not understood: {body[0].strip()!r}")
    count = int(m[1] or m[2])
    pins = body[1:]
    for pin in pins:
        if not pin.startswith(" ") or len(pin.split()) != 1:
            raise FlowError(f"6_qc_checks.rpt: line not understood: {pin.strip()!r}")
    if len(pins) != count:
        raise FlowError(f"6_qc_checks.rpt: {count} unconstrained endpoints counted, "
                        f"{len(pins)} listed")
    return count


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


def figures(work: Path) -> tuple[dict[str, float], list[str]]:
    """Every figure of a finished flow run in the folder work (its WORK_HOME), and
    the checks that failed on figures that were read (a period, an unconstrained
    endpoint, a driver without extracted parasitics): (figures, failures)."""
    sub = Path(PLATFORM) / DESIGN / VARIANT
    logs, reports, results = work / "logs" / sub, work / "reports" / sub, work / "results" / sub
    for f in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.sdc"):
        if not (results / f).is_file():
            raise FlowError(f"the flow left no {results / f}")
    route_log = _read(logs / "5_2_route.log")
    out: dict[str, float] = {}
    failures: list[str] = []
    out["route_violations"] = parse_route_violations(_read(reports / "5_route_drc.rpt"), route_log)
    nets, pins = parse_antenna(route_log)
    out["antenna_violations"] = nets
    out["antenna_pin_violations"] = pins

    final_sdc, loaded_sdc = _read(results / "6_final.sdc"), _read(results / "6_qc_loaded.sdc")
    derate = parse_derate(loaded_sdc)
    if parse_derate(final_sdc) != derate:
        raise FlowError(f"the derates of 6_final.sdc ({parse_derate(final_sdc)}) and of the "
                        f"final timing run, 6_qc_loaded.sdc ({derate}), differ")
    out.update(derate)

    slacks = parse_corner_slacks(_read(reports / "6_qc_corners.rpt"))
    for corner in CORNERS:
        for kind in KINDS:
            out[f"{kind}_slack_{corner}_ns"] = slacks[(kind, corner)]

    out["spef_nets"] = parse_spef(_read(results / "6_final.spef"))
    par = parse_parasitics(_read(reports / "6_qc_parasitics.rpt"))
    out["unannotated_drivers"] = par["unannotated_drivers"]
    try:
        check_annotation(int(out["spef_nets"]), par)
    except FlowError as exc:
        failures.append(str(exc))

    out["unconstrained_endpoints"] = parse_unconstrained(_read(reports / "6_qc_checks.rpt"))
    if out["unconstrained_endpoints"]:
        failures.append(f"{out['unconstrained_endpoints']} unconstrained endpoints "
                        f"(reports/.../6_qc_checks.rpt lists them)")

    clocks = parse_clocks(final_sdc)
    if parse_clocks(loaded_sdc) != clocks:
        raise FlowError(f"the clocks of 6_final.sdc ({clocks}) and of 6_qc_loaded.sdc "
                        f"({parse_clocks(loaded_sdc)}) differ")
    for name in sorted(clocks):
        out[f"period_{name}_ns"] = clocks[name]
    try:
        check_periods(clocks)
    except FlowError as exc:
        failures.append(str(exc))
    for (kind, a, b), value in sorted(parse_uncertainty(final_sdc, clocks).items()):
        out[f"uncertainty_{kind}_{a}_to_{b}_ns"] = value

    block = parse_block(_read(reports / "6_qc_block.rpt"))
    out["cell_count"] = int(block["cell_count"])
    out["area_um2"] = block["cell_area_um2"]
    return out, failures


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
         "derate_cell_pct", "derate_net_pct", "unconstrained_endpoints", "spef_nets",
         "unannotated_drivers", "antenna_pin_violations", "cell_count", "area_um2")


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
        out, failures = figures(work)
    except FlowError as exc:
        print(f"flow bench error: {exc}", file=sys.stderr)
        return 1
    names = list(ORDER) + sorted(n for n in out if n not in ORDER)
    for name in names:
        value = out[name]
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not args.reuse:
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for failure in failures:
        print(f"flow bench error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
