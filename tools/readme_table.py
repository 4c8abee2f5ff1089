#!/usr/bin/env python3
"""readme_table: the README's results table from one sign-off run.

For each configuration (quadcarve, driver, carve) it reads signoff's own spec/table.md of the
run (limit, worst, unit, where, least, greatest, status, one line per row in the order
of the locked limits file) and spec/values.csv (which netlist each figure came from),
and writes one table with each row's name, what it measures, the bench and the
netlist. It computes no figure of its own. The table goes between the README's marker
lines `<!-- results table -->` and `<!-- end of results table -->`; the first line
inside says which script and which run wrote it.

Usage: python3 tools/readme_table.py --run DIR --label TEXT [--readme README.md]
DIR holds quadcarve/spec/, driver/spec/ and carve/spec/ (build/signoff of the run).
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from markers import replace_between  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"quadcarve": ROOT / "signoff" / "quadcarve.limits.toml",
           "driver": ROOT / "signoff" / "driver.limits.toml",
           "carve": ROOT / "signoff" / "carve.limits.toml"}
START, END = "<!-- results table -->", "<!-- end of results table -->"


def table_rows(path: Path) -> list[list[str]]:
    if not path.is_file():
        raise SystemExit(f"readme_table: {path} is missing")
    rows = []
    for ln in path.read_text().splitlines()[2:]:
        # a pipe inside a cell comes escaped (\\|), as in the about text of model_agreement
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", ln.strip()[1:-1])]
        if len(cells) != 8:
            raise SystemExit(f"readme_table: {path}: a line with {len(cells)} cells: {ln!r}")
        rows.append(cells)
    return rows


def netlists(path: Path) -> dict[str, set[str]]:
    out: dict[str, set[str]] = {}
    if not path.is_file():
        raise SystemExit(f"readme_table: {path} is missing")
    with path.open(newline="") as f:
        for rec in csv.DictReader(f):
            out.setdefault(rec["row"], set()).add(rec["netlist"])
    return out


def build(run: Path, label: str) -> str:
    lines = [f"<!-- written by tools/readme_table.py from {label}; do not edit by hand -->",
             "| row | limit | worst | where | least to greatest | status | bench, netlist |",
             "|---|---|---|---|---|---|---|"]
    for cfg, lim in CONFIGS.items():
        specs = tomllib.loads(lim.read_text()).get("spec", [])
        rows = table_rows(run / cfg / "spec" / "table.md")
        nets = netlists(run / cfg / "spec" / "values.csv")
        if len(rows) != len(specs):
            raise SystemExit(f"readme_table: {cfg}: {len(rows)} table lines for {len(specs)} rows")
        for s, (about, limit, worst, unit, where, least, greatest, status) in zip(specs, rows):
            if about != s.get("about", "").replace("|", "\\|") and about != s.get("about", ""):
                raise SystemExit(f"readme_table: {cfg}: row {s['name']} reads {about!r} in table.md")
            bench = s["figure"].split(".")[0]
            net = ", ".join(sorted(nets.get(s["name"], []))) or "-"
            u = f" {unit}" if unit else ""
            span = f"{least} to {greatest}" if least else ""
            w = f"{worst}{u}" if worst else ""
            prefix = "" if cfg == "quadcarve" else f"{cfg}: "
            lines.append(f"| {prefix}{s['name']}: {about} | {limit}{u} | {w} | {where} | {span} | "
                         f"{status} | {bench}, {net} |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, required=True)
    ap.add_argument("--label", required=True, help="which run: written into the table")
    ap.add_argument("--readme", type=Path, default=ROOT / "README.md")
    a = ap.parse_args(argv)
    a.readme.write_text(replace_between(a.readme.read_text(), START, END, build(a.run, a.label),
                                        f"readme_table: {a.readme}"))
    print(f"wrote the results table into {a.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
