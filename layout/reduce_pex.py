#!/usr/bin/env python3
"""reduce_pex: an extracted netlist with its floating nodes folded and its smallest
capacitors moved to ground, for simulation.

Magic's capacitance extraction of a drawn block (`signoff extract`) keeps every wiring
capacitor, and signoff gives every node that no device or wire resistor touches a DC
path, `Rfloat... NODE 0 1e15`: the poly of an rppd body and other unconnected metal,
which have nothing but that holder and capacitors. This script, for one flat .subckt:

1. Folds each such floating node: a node with exactly one resistor, a holder of at
   least 1e12 ohm to 0, no device, no other resistor and no port. It is eliminated
   exactly (star-mesh: the node with capacitors C_i to nodes i becomes C_i * C_j / sum C
   between every two of them; chains of floating nodes fold one after another, in the
   order of fewest neighbours), and its holder goes. Why this and neither dropping the
   node nor moving its capacitance onto the resistor's ends: such a node carries no
   current but through its capacitors (the holder's time constant is 1e15 ohm x fF, over a
   second), so the nodes around it see today exactly the series combinations that the
   star-mesh writes; its capacitance to the substrate (0.4 to 9 fF an rppd body here)
   loads no signal in the extraction as simulated, and the kit's rppd model already puts
   the body's area and perimeter capacitance to its bulk at the two heads (a1, a2, p1, p2
   of r3_cmc in resistors_mod.lib), so moving it onto the resistor's ends would count it
   twice; dropping the node instead would take away the capacitance of the wires beside
   the body to it, up to 6 % of a net's in carve_mux4 (onb and opb: 0.30 of 5.06 fF; vl:
   2.77 of 50.45 fF) and 3.5 % in ffe_driver (its txp rail nodes).
2. Moves every capacitor under the threshold between two nodes that are not ground to
   ground: its value is added to the capacitor of each of its two nodes to ground (made
   if there is none). Why moved and not dropped: each node keeps its total capacitance;
   dropping them at 0.1 fF took up to 1.7 % of a carve_mux4 net's (on: 0.58 of 35 fF) and
   42 to 58 % of ffe_driver's short wire-tree nodes (0.35 to 0.57 fF each), while moving
   them costs no capacitor in carve_mux4 (every node has one to vss) and 48 in ffe_driver.
   A capacitor to ground stays, whatever its value.
3. Writes parallel capacitors (the same two nodes, in either order) as one.

Every other line stays as it was: each device line, each other resistor, the .subckt
line with its ports, comments and other cards. It prints the counts before and after
(capacitors, resistors, nodes) and the share of the input's capacitance kept, the sum
of the output's capacitors over the input's (the measure signoff takes of an extracted
netlist against Magic's; a capacitor moved to ground counts at each of its two ends),
and fails, writing nothing, under --min-share (85 % by default).

Usage: python3 layout/reduce_pex.py IN.spice OUT.spice [--threshold-ff 0.1] [--ground vss]
       [--min-share 85]
The output's first line says that this script wrote it and from what.
"""
from __future__ import annotations

import argparse
import dataclasses
import re
import sys
from pathlib import Path

HOLDER_OHM = 1e12  # a resistor to 0 at least this large only holds a node's DC level

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(text: str, line: str) -> float:
    """A SPICE value: a number with an optional scale suffix (1.5e-15, 1.5f, 2meg)."""
    m = _NUMBER.fullmatch(text)
    if not m:
        raise ValueError(f"not a value: {text!r} in {line!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclasses.dataclass
class Stats:
    cell: str
    caps_in: int
    caps_out: int
    res_in: int
    res_out: int
    nodes_in: int
    nodes_out: int
    farads_in: float
    farads_out: float
    folded: int          # floating nodes folded
    folded_farads: float  # the capacitance on them in the input
    pairs: int           # capacitors (node pairs) left by the fold, before the threshold
    moved: int           # capacitors under the threshold moved to ground
    moved_farads: float

    @property
    def share(self) -> float:
        return self.farads_out / self.farads_in if self.farads_in else 0.0

    def text(self, threshold_ff: float, ground: str) -> str:
        return (f"{self.cell}: capacitors {self.caps_in} -> {self.caps_out}, resistors "
                f"{self.res_in} -> {self.res_out}, nodes {self.nodes_in} -> {self.nodes_out}; "
                f"capacitance {self.farads_in * 1e15:.2f} -> {self.farads_out * 1e15:.2f} fF, "
                f"{100 * self.share:.1f} % kept; {self.folded} floating nodes folded "
                f"({self.folded_farads * 1e15:.2f} fF on them), {self.pairs} capacitors after the fold, of which "
                f"{self.moved} under {threshold_ff:g} fF ({self.moved_farads * 1e15:.2f} fF) "
                f"moved to {ground}")


def _logical(lines: list[str]) -> list[list[str]]:
    """Physical lines grouped as SPICE lines: each with its '+' continuation lines."""
    out: list[list[str]] = []
    for ln in lines:
        if ln.startswith("+"):
            if not out:
                raise ValueError("a continuation line comes first")
            out[-1].append(ln)
        else:
            out.append([ln])
    return out


def _tokens(group: list[str]) -> list[str]:
    return " ".join([group[0], *(ln[1:] for ln in group[1:])]).split()


def reduce_netlist(text: str, threshold: float, ground: str = "vss",
                   source: str = "") -> tuple[str, Stats]:
    """(reduced netlist without its first line, figures). threshold in farads."""
    groups = _logical(text.splitlines())
    head: list[list[str]] = []
    body: list[list[str]] = []
    tail: list[list[str]] = []
    subckt: list[str] | None = None
    where = "head"
    for g in groups:
        low = g[0].strip().lower()
        if where == "head":
            head.append(g)
            if low.startswith(".subckt"):
                subckt = _tokens(g)
                where = "body"
        elif where == "body":
            if low.startswith(".ends"):
                tail.append(g)
                where = "tail"
            elif low.startswith(".subckt"):
                raise ValueError("a second .subckt: expected one flat cell")
            else:
                body.append(g)
        else:
            if low.startswith(".subckt"):
                raise ValueError("a second .subckt: expected one flat cell")
            tail.append(g)
    if subckt is None or where != "tail":
        raise ValueError(f"{source or 'the netlist'}: no complete .subckt ... .ends")
    if len(subckt) < 2:
        raise ValueError(f"a .subckt line without a name: {' '.join(subckt)!r}")
    cell, ports = subckt[1], [t for t in subckt[2:] if "=" not in t]
    if ground not in ports and ground != "0":
        raise ValueError(f"ground {ground!r} is no port of {cell} ({' '.join(ports)})")

    names: set[str] = set()
    caps: list[tuple[str, str, str, float, str]] = []   # name, a, b, farads, line
    resistors: list[tuple[list[str], str, str, float | None]] = []  # lines, a, b, ohm
    order: list[tuple[str, object]] = []
    touched: set[str] = set(ports)   # nodes on a device, a port or a real resistor
    nodes_in: set[str] = set(ports)
    for g in body:
        toks = _tokens(g)
        line = " ".join(toks)
        if not toks or toks[0].startswith("*"):
            order.append(("other", g))
            continue
        first = toks[0][0]
        if first == ".":
            order.append(("other", g))
            continue
        if not first.isalpha():
            raise ValueError(f"not an element: {line!r}")
        if toks[0].lower() in names:
            raise ValueError(f"element {toks[0]} twice")
        names.add(toks[0].lower())
        if first in "Cc":
            if len(toks) != 4:
                raise ValueError(f"a capacitor must be NAME NODE NODE VALUE: {line!r}")
            farads = spice_number(toks[3], line)
            if not farads > 0:
                raise ValueError(f"a capacitor must be positive: {line!r}")
            caps.append((toks[0], toks[1], toks[2], farads, line))
            nodes_in.update(toks[1:3])
        elif first in "Rr":
            if len(toks) < 4 or "=" in "".join(toks[1:4]):
                raise ValueError(f"a resistor must be NAME NODE NODE VALUE ...: {line!r}")
            ohm = spice_number(toks[3], line)
            r = (g, toks[1], toks[2], ohm if len(toks) == 4 else None)
            resistors.append(r)
            order.append(("res", r))
            nodes_in.update(toks[1:3])
        else:
            # a device: every token but its name and its parameters may be a node (the
            # model's name too: a node of that name is then never folded)
            pos = [t for t in toks[1:] if "=" not in t]
            if not pos:
                raise ValueError(f"a device without nodes: {line!r}")
            touched.update(pos)
            nodes_in.update(pos[:-1])
            order.append(("other", g))
    nodes_in.discard("0")

    # floating nodes: one resistor, a holder to 0, and capacitors; nothing else
    count: dict[str, int] = {}
    for _, a, b, _ in resistors:
        for n in (a, b):
            count[n] = count.get(n, 0) + 1
    holder_of: dict[str, tuple] = {}
    for r in resistors:
        _, a, b, ohm = r
        if ohm is None or ohm < HOLDER_OHM or "0" not in (a, b) or a == b:
            touched.update((a, b))
            continue
        n = b if a == "0" else a
        holder_of[n] = r
    floating = {n for n, r in holder_of.items()
                if n not in touched and count.get(n) == 1 and n != ground}
    for n, r in holder_of.items():
        if n not in floating:
            touched.add(n)

    # the capacitance graph, parallel capacitors summed
    adj: dict[str, dict[str, float]] = {}
    first_line: dict[frozenset, tuple[str, str, str, float, str, int]] = {}
    farads_in = 0.0
    folded_farads = 0.0
    for name, a, b, farads, line in caps:
        if a == b:
            continue   # both ends on one node: it does nothing (and signoff counts none)
        farads_in += farads
        if a in floating or b in floating:
            folded_farads += farads
        key = frozenset((a, b))
        if key in first_line:
            n0, a0, b0, f0, l0, k = first_line[key]
            first_line[key] = (n0, a0, b0, f0, l0, k + 1)
        else:
            first_line[key] = (name, a, b, farads, line, 1)
        for x, y in ((a, b), (b, a)):
            around = adj.setdefault(x, {})
            around[y] = around.get(y, 0.0) + farads

    # 1. fold: exact elimination, fewest neighbours first
    left = set(floating)
    while left:
        n = min(left, key=lambda x: (len(adj.get(x, {})), x))
        left.remove(n)
        around = adj.pop(n, {})
        for i in around:
            del adj[i][n]
        total = sum(around.values())
        items = sorted(around.items())
        for k, (i, ci) in enumerate(items):
            for j, cj in items[k + 1:]:
                v = ci * cj / total
                adj[i][j] = adj[i].get(j, 0.0) + v
                adj[j][i] = adj[j].get(i, 0.0) + v

    pairs: dict[frozenset, float] = {}
    for a, around in adj.items():
        for b, v in around.items():
            if a < b:
                pairs[frozenset((a, b))] = v
    n_pairs = len(pairs)

    # 2. capacitors under the threshold between two nodes off ground: to ground
    grounds = {ground, "0"}
    moved = 0
    moved_farads = 0.0
    for key in sorted(pairs, key=lambda k: sorted(k)):
        v = pairs[key]
        if v >= threshold or key & grounds:
            continue
        del pairs[key]
        moved += 1
        moved_farads += v
        for n in sorted(key):
            g = frozenset((n, ground))
            pairs[g] = pairs.get(g, 0.0) + v

    # the capacitor lines: a pair of the input keeps its first line (verbatim when its
    # value did not change), a new pair gets a new name
    def new_name(prefix: str, k: int) -> tuple[str, int]:
        while f"{prefix}{k}".lower() in names:
            k += 1
        names.add(f"{prefix}{k}".lower())
        return f"{prefix}{k}", k + 1

    cap_lines: list[str] = []
    seen = set()
    for name, a, b, farads, line in caps:
        key = frozenset((a, b))
        if key in seen or key not in pairs:
            continue
        seen.add(key)
        v = pairs[key]
        n0, a0, b0, f0, l0, k = first_line[key]
        cap_lines.append(l0 if (k == 1 and v == f0) else f"{n0} {a0} {b0} {v:.6g}")
    k = 0
    for key in sorted(set(pairs) - seen, key=lambda k: sorted(k)):
        a, b = sorted(key)
        if a in grounds:   # ground second, as Magic writes it
            a, b = b, a
        name, k = new_name("Cred", k)
        cap_lines.append(f"{name} {a} {b} {pairs[key]:.6g}")

    kept_res = [r for r in resistors if not (r[1] in floating or r[2] in floating)]
    body_out: list[str] = []
    for kind, item in order:
        if kind == "res":
            if item in kept_res:
                body_out.extend(item[0])
        else:
            body_out.extend(item)
    body_out.extend(cap_lines)

    nodes_out = set(ports)
    for _, a, b, _ in kept_res:
        nodes_out.update((a, b))
    for key in pairs:
        nodes_out.update(key)
    for kind, item in order:
        if kind == "other":
            toks = _tokens(item)
            if toks and toks[0][0].isalpha():
                pos = [t for t in toks[1:] if "=" not in t]
                nodes_out.update(pos[:-1])
    nodes_out.discard("0")

    stats = Stats(cell, len(caps), len(cap_lines), len(resistors), len(kept_res),
                  len(nodes_in), len(nodes_out), farads_in, sum(pairs.values()),
                  len(floating), folded_farads, n_pairs, moved, moved_farads)
    lines = [ln for g in head for ln in g] + body_out + [ln for g in tail for ln in g]
    return "\n".join(lines) + "\n", stats


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="reduce_pex", description=__doc__.splitlines()[0])
    ap.add_argument("src", type=Path)
    ap.add_argument("dst", type=Path)
    ap.add_argument("--threshold-ff", type=float, default=0.1,
                    help="capacitors under this many fF between two nodes off ground move to ground")
    ap.add_argument("--ground", default="vss", help="the port that is ground (default vss)")
    ap.add_argument("--min-share", type=float, default=85.0,
                    help="fail under this share of the input's capacitance, in %% (default 85)")
    args = ap.parse_args(argv)
    if not args.threshold_ff >= 0:
        raise SystemExit(f"reduce_pex: the threshold must be 0 fF or more, not {args.threshold_ff}")
    if not args.src.is_file():
        raise SystemExit(f"reduce_pex: {args.src} is missing: run `make layout` first")
    try:
        body, st = reduce_netlist(args.src.read_text(), args.threshold_ff * 1e-15,
                                  args.ground, str(args.src))
    except ValueError as e:
        raise SystemExit(f"reduce_pex: {args.src}: {e}")
    summary = st.text(args.threshold_ff, args.ground)
    if st.farads_in <= 0:
        raise SystemExit(f"reduce_pex: {args.src} holds no capacitor")
    if 100 * st.share < args.min_share:
        raise SystemExit(f"reduce_pex: {summary}: under the {args.min_share:g} % asked; nothing written")
    first = (f"* Written by layout/reduce_pex.py from {args.src.name}: {st.folded} floating nodes "
             f"folded, capacitors under {args.threshold_ff:g} fF off {args.ground} moved to it; "
             f"{st.caps_in} capacitors into {st.caps_out}, {st.res_in} resistors into {st.res_out}, "
             f"{100 * st.share:.1f} % of the capacitance kept\n")
    args.dst.parent.mkdir(parents=True, exist_ok=True)
    args.dst.write_text(first + body)
    print(f"wrote {args.dst}: {summary}")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
