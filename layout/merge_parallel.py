#!/usr/bin/env python3
"""merge_parallel: an extracted netlist with its identical parallel devices merged.

Magic's extraction of a drawn block (`signoff extract`, build/extracted/CELL.spice)
lists every drawn unit on its own line: ffe_driver's 352 npn13G2v tail units, its 352
unit rppd emitter resistors and the fingers of its switches each become a subcircuit
call, and ngspice evaluates each one apart (each npn13G2v brings its own internal and
thermal nodes). Units that share every node, the model and every parameter are one
device drawn m times: this script writes them as one call with m = the number of units
(times any m they carried), which ngspice multiplies exactly and LVS reads the same way
("only m multiplies"). Nothing else changes: every capacitor, every other element and
the subcircuit's ports stay as extracted, so the wiring capacitance is all of Magic's.

Usage: python3 layout/merge_parallel.py IN.spice OUT.spice
The output's first line says that this script wrote it and from what.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path


def _join_continuations(lines: list[str]) -> list[str]:
    out: list[str] = []
    for ln in lines:
        if ln.startswith("+"):
            if not out:
                raise ValueError("a continuation line comes first")
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip("\n"))
    return out


def _split_call(line: str) -> tuple[str, tuple[str, ...], str, tuple[tuple[str, str], ...], float]:
    """An X line: name, nodes, subcircuit, parameters other than m, m."""
    toks = line.split()
    name = toks[0]
    pos = [t for t in toks[1:] if "=" not in t]
    params = [t for t in toks[1:] if "=" in t]
    if len(pos) < 2:
        raise ValueError(f"call without nodes and subcircuit: {line!r}")
    if any("=" in t for t in toks[1:len(pos) + 1]):
        raise ValueError(f"parameter among the nodes: {line!r}")
    m = 1.0
    kept = []
    for p in params:
        k, v = p.split("=", 1)
        if k.lower() == "m":
            try:
                m = float(v)
            except ValueError:
                raise ValueError(f"m={v!r} is not a number in {line!r}")
        else:
            kept.append((k.lower(), v))
    return name, tuple(pos[:-1]), pos[-1].lower(), tuple(sorted(kept)), m


def merge(text: str) -> tuple[str, int, int]:
    """(merged netlist body, calls in, calls out)."""
    lines = _join_continuations(text.splitlines())
    head, body, tail = [], [], []
    state = "head"
    for ln in lines:
        low = ln.strip().lower()
        if state == "head":
            head.append(ln)
            if low.startswith(".subckt"):
                state = "body"
        elif state == "body":
            if low.startswith(".ends"):
                tail.append(ln)
                state = "tail"
            elif low.startswith(".subckt"):
                raise ValueError("a nested .subckt: expected one flat cell")
            else:
                body.append(ln)
        else:
            tail.append(ln)
    if state != "tail":
        raise ValueError("no complete .subckt ... .ends in the netlist")
    groups: dict[tuple, list] = {}
    order: list[tuple] = []
    other: list[str] = []
    n_in = 0
    for ln in body:
        if ln[:1].upper() == "X":
            n_in += 1
            name, nodes, sub, params, m = _split_call(ln)
            key = (nodes, sub, params)
            if key not in groups:
                groups[key] = [name, 0.0]
                order.append(key)
            groups[key][1] += m
        else:
            other.append(ln)
    calls = []
    for key in order:
        name, m = groups[key]
        nodes, sub, params = key
        ms = f"{m:g}"
        calls.append(" ".join([name, *nodes, sub, *(f"{k}={v}" for k, v in params), f"m={ms}"]))
    return "\n".join(head + calls + other + tail) + "\n", n_in, len(calls)


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    src, dst = Path(argv[0]), Path(argv[1])
    if not src.is_file():
        raise SystemExit(f"merge_parallel: {src} is missing: run `signoff extract` first")
    body, n_in, n_out = merge(src.read_text())
    first = f"* Written by layout/merge_parallel.py from {src.name}: {n_in} device calls merged into {n_out}\n"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(first + body)
    print(f"wrote {dst}: {n_in} device calls into {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
