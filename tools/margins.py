#!/usr/bin/env python3
"""margins: the datasheet's margin table from a sign-off run.

For every row of the locked limits files (signoff/quadcarve.limits.toml,
signoff/driver.limits.toml, signoff/carve.limits.toml) it takes the figures that run printed
(build/signoff/NAME/spec/values.csv: row, where, value, unit, netlist), picks the
worst one over corners and samples (the smallest for a lower bound, the largest for an
upper bound; for a row with both, the one nearest to either bound), and writes it
against its limit:

    ratio  = value / min   for a lower bound (above 1: met with margin)
           = max / value   for an upper bound
    margin = value - min   or   max - value   (in the row's unit)

A bound of 0 has no ratio; its margin is given alone. A row that the run did not
measure is listed as such, never as a number.

Usage: python3 tools/margins.py [--run build/signoff] [--into docs/datasheet.md | --out FILE] [--label TEXT]
The table goes between the datasheet's lines `<!-- margins table -->` and
`<!-- end of margins table -->` (or alone into FILE with --out).
The output's first line says that this script wrote it.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from markers import replace_between  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"quadcarve": ROOT / "signoff" / "quadcarve.limits.toml",
           "driver": ROOT / "signoff" / "driver.limits.toml",
           "carve": ROOT / "signoff" / "carve.limits.toml"}


@dataclass
class Row:
    config: str
    name: str
    lo: float | None
    hi: float | None
    unit: str
    about: str
    stretch: bool


@dataclass
class Figure:
    where: str
    value: float
    netlist: str


def rows_of(path: Path, config: str) -> list[Row]:
    data = tomllib.loads(path.read_text())
    out = []
    for s in data.get("spec", []):
        lo, hi = s.get("min"), s.get("max")
        if lo is None and hi is None:
            raise ValueError(f"{path}: row {s.get('name')} has no bound")
        out.append(Row(config, s["name"], lo, hi, s.get("unit", ""), s.get("about", ""),
                       bool(s.get("stretch", False))))
    return out


def figures_of(path: Path) -> dict[str, list[Figure]]:
    """values.csv of one configuration's run: row -> figures. A garbled line fails."""
    out: dict[str, list[Figure]] = {}
    with path.open(newline="") as f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "netlist"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise ValueError(f"{path}: header {rd.fieldnames} lacks {sorted(need)}")
        for n, rec in enumerate(rd, start=2):
            try:
                v = float(rec["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{n}: value {rec['value']!r} is not a number")
            if not math.isfinite(v):
                raise ValueError(f"{path}:{n}: value {v} is not finite")
            out.setdefault(rec["row"], []).append(Figure(rec["where"], v, rec["netlist"]))
    return out


def slack(row: Row, v: float) -> float:
    """Distance inside the nearer bound (negative outside)."""
    d = []
    if row.lo is not None:
        d.append(v - row.lo)
    if row.hi is not None:
        d.append(row.hi - v)
    return min(d)


def worst(row: Row, figs: list[Figure]) -> Figure:
    if not figs:
        raise ValueError(f"row {row.name}: no figures")
    return min(figs, key=lambda f: slack(row, f.value))


def ratio(row: Row, v: float) -> float | None:
    """value / min or max / value at the binding bound; None where that bound is 0
    or the value's sign makes a ratio meaningless."""
    cands = []
    if row.lo is not None:
        cands.append(("lo", v - row.lo))
    if row.hi is not None:
        cands.append(("hi", row.hi - v))
    side = min(cands, key=lambda c: c[1])[0]
    if side == "lo":
        return None if row.lo == 0 or v <= 0 < row.lo else v / row.lo
    return None if row.hi == 0 or v <= 0 else row.hi / v


def bound_text(row: Row) -> str:
    u = f" {row.unit}" if row.unit else ""
    if row.lo is not None and row.hi is not None:
        return f"{row.lo:g} to {row.hi:g}{u}"
    return f"at least {row.lo:g}{u}" if row.lo is not None else f"at most {row.hi:g}{u}"


def table(rows: list[Row], figs: dict[str, dict[str, list[Figure]]], label: str) -> str:
    lines = [f"<!-- Written by tools/margins.py from {label}; do not edit by hand. -->",
             "", f"Margins: every row's worst figure over corners and samples ({label}).",
             "Ratio: value / min for a lower bound, max / value for an upper bound; "
             "a bound of 0 has no ratio. Rows met by less than 20 % are marked.", "",
             "| row | limit | worst | where | netlist | ratio | margin | note |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        fs = figs.get(r.config, {}).get(r.name, [])
        tag = f"{r.config}:{r.name}" + (" (stretch)" if r.stretch else "")
        if not fs:
            lines.append(f"| {tag} | {bound_text(r)} | not measured | | | | | |")
            continue
        w = worst(r, fs)
        q = ratio(r, w.value)
        m = slack(r, w.value)
        note = "missed" if m < 0 else ("under 20 %" if q is not None and q < 1.2 else "")
        lines.append(f"| {tag} | {bound_text(r)} | {w.value:.4g} | {w.where} | {w.netlist} | "
                     f"{'' if q is None else f'{q:.2f}'} | {m:+.4g} | {note} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "build" / "signoff",
                    help="folder holding NAME/spec/values.csv for each configuration")
    ap.add_argument("--into", type=Path, default=ROOT / "docs" / "datasheet.md",
                    help="the document whose marker lines take the table (the datasheet)")
    ap.add_argument("--out", type=Path,
                    help="write the table alone to this file instead")
    ap.add_argument("--label", default="the last sign-off run",
                    help="which run the figures come from, written into the table")
    a = ap.parse_args(argv)
    rows: list[Row] = []
    figs: dict[str, dict[str, list[Figure]]] = {}
    for cfg, lim in CONFIGS.items():
        rows += rows_of(lim, cfg)
        vals = a.run / cfg / "spec" / "values.csv"
        if not vals.is_file():
            raise SystemExit(f"margins: {vals} is missing: run `signoff run signoff/{cfg}.toml`")
        figs[cfg] = figures_of(vals)
    text = table(rows, figs, a.label)
    if a.out:
        a.out.write_text(text)
        print(f"wrote {a.out}: {len(rows)} rows")
    else:
        if not a.into.is_file():
            raise SystemExit(f"margins: {a.into} is missing")
        a.into.write_text(insert(a.into.read_text(), text, a.into))
        print(f"wrote the margin table into {a.into}: {len(rows)} rows")
    return 0


START, END = "<!-- margins table -->", "<!-- end of margins table -->"


def insert(doc: str, text: str, where: Path | str = "the document") -> str:
    """doc with the text between its margin-table marker lines replaced by `text`."""
    return replace_between(doc, START, END, text, f"margins: {where}")


if __name__ == "__main__":
    sys.exit(main())
