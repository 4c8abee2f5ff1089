#!/usr/bin/env python3
"""wire_resistance: an extracted netlist with the drawn wires' resistance put in.

Magic's resistance extraction (signoff's parasitics = "rc") does not serve ffe_driver or
carve_mux4: it leaves every HBT off its resistive networks (for each pair "Missing gate
connection of device ... on net ...", then "Orphaned node ... arbitrarily attached"), so
the base buses, the collector stacks and the tail wires carry no resistance where the
devices are (docs/failures/driver-magic-rc-extraction.md). This script adds that
resistance to Magic's capacitance-only extraction (`signoff extract`, every wiring
capacitor kept) from a table of the drawn wires that the layout script writes beside
the GDS (layout/ffe_driver_wires.py, layout/carve_mux4_wires.py: width, length and cuts
of every piece).

For each net of the table the single extracted node becomes a network: the root keeps
the net's name (ports stay ports), the other nodes are NET_w_NODE, joined by one
resistor an edge (a tree, or loops where the drawing has them):
R = sum(RPSQ * length / width) over its metal runs + sum(RPV / cuts) over its via
levels. A run on a stack of layers drawn over one another ("Metal2+Metal3", tied by
their vias along the run) takes the layers' sheet resistances in parallel.

The values and where they come from:
  * RPSQ and RPV: the kit's interconnect technology file (libs.tech/parasitics/itf/
    sg13g2_typ.itf, its CONDUCTOR and VIA lines, read at run time). The file gives one
    typical value a layer and no temperature; they are taken as the values at 27 C, the
    temperature the kit's process specification gives its typical sheet resistances at
    (its "Sheet resistance" section: Metal1 110 mohm/sq, Metal2 to Metal5 88, TopMetal1
    18, TopMetal2 11, Via1 to Via4 9 ohm a cut, TopVia1 2.2, TopVia2 1.1, the same figures
    as the technology file's; metal 3,400 to 3,800 ppm/K).
  * The corner: each resistor is written as the kit's parasitic-wire model computes it,
    subcircuit Rparasitic of the kit's ngspice resistor library (libs.tech/ngspice/
    models/resistors_mod.lib, "Parasitic R/C models, aluminum: process tol. res_rpara,
    value is taken from extraction routine": R1 with R = r * res_rpara, TC1 = 0.00353,
    TC2 = 0; TC1 and TC2 and the name of the scale parameter are read from that file at
    run time). res_rpara is set by each resistor section of the kit's cornerRES.lib,
    which signoff's header includes for the corner (res_typ at tt, res_wcs at ss_hot and
    ss_cold, res_bcs at ff_cold): 1.0 in all three sections of the kit as installed, so
    today only the temperature moves the wires. So a wire is the line
        Rw_NET_I A B R_TYP tc1=0.00353 scale={res_rpara}
    which ngspice evaluates as R_TYP * res_rpara * (1 + TC1 (T - TNOM) + TC2 (T - TNOM)^2),
    exactly what Rparasitic gives (tests/test_wire_resistance_ngspice.py: 27 C gives
    R_TYP, 100 C R_TYP x 1.2577, 0 C x 0.9047). TNOM is ngspice's default, 27 C: neither
    the kit's model files nor signoff's header nor benches/spicekit.py's .spiceinit sets
    it (the kit's own .spiceinit has the line `*option tnom=28` commented out). Why not a
    call of Rparasitic itself: signoff's pex check refuses a subcircuit that it does not
    know ("XRw_... has 2 nodes, and Rparasitic is not defined"), and
    layout/merge_parallel.py would write m=1 onto every call; a plain resistor is
    counted by signoff as wiring resistance, and layout/reduce_pex.py keeps it as a
    resistor (docs/failures/wire-resistance-corner.md).

A device pin moves to a node where an "attach" rule of the table names its model, pin
and the nets on its other pins ("node": every pin it matches; "nodes": a list, the
k-th pin matched, in the netlist's order, to the k-th node, for identical parallel
units that the extraction does not tell apart, such as carve_mux4's twelve tail
devices: the count must then equal the list's length); every other pin stays on the
root. Each rule must match (count, where given, exactly), or the script fails.

Capacitors: the total stays Magic's. One on a split net goes to the node that the net's
"local" map names for the other net (the per-segment nets: em3 at segment 3), else it is
shared over the net's nodes in proportion to the wire length beside each node (half of
every "spread" edge's metal length to each end); an end on a second split net goes to
that net's node nearest in the table's coordinate (y along the driver's stack, x along
carve_mux4's buses).

Usage: python3 layout/wire_resistance.py IN.spice WIRES.json OUT.spice [--itf FILE]
       [--model-lib FILE]
The output's first line says that this script wrote it and from what.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

ITF_DEFAULT = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
MODEL_LIB_DEFAULT = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib"
MODEL = "Rparasitic"          # the kit's parasitic-wire subcircuit


def read_model(text: str, name: str = MODEL) -> dict:
    """{"tc1", "tc2", "scale"} of the kit's parasitic-wire subcircuit: its .param line's
    TC1 and TC2 and the parameter its resistor multiplies R by (R=r*res_rpara)."""
    m = re.search(r"^\s*\.subckt\s+" + re.escape(name) + r"\b(.*?)^\s*\.ends", text,
                  re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no subcircuit {name} in the resistor library")
    body = m.group(1)
    params = {}
    for pm in re.finditer(r"^\s*\.param\s+(.*)$", body, re.M | re.I):
        for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", pm.group(1)):
            params[k.lower()] = v
    r = re.search(r"^\s*R\w*\s+\S+\s+\S+\s+R\s*=\s*r\s*\*\s*(\w+)(.*)$", body, re.M | re.I)
    if not r:
        raise ValueError(f"{name}: no resistor R=r*PARAM in the subcircuit")
    rest = r.group(2).lower().replace(" ", "")
    if "tc1=tc1" not in rest or "tc2=tc2" not in rest:
        raise ValueError(f"{name}: its resistor does not take TC1=TC1 TC2=TC2")
    try:
        tc1, tc2 = float(params["tc1"]), float(params.get("tc2", "0"))
    except (KeyError, ValueError):
        raise ValueError(f"{name}: no numeric TC1 (and TC2) on its .param line") from None
    return {"tc1": tc1, "tc2": tc2, "scale": r.group(1)}


def resistor_line(name: str, a: str, b: str, ohm: float, model: dict) -> str:
    """One wire: its typical (27 C) value, the model's temperature coefficients and its
    corner scale, as a plain ngspice resistor."""
    line = f"{name} {a} {b} {ohm:.6g} tc1={model['tc1']:g}"
    if model["tc2"]:
        line += f" tc2={model['tc2']:g}"
    return line + f" scale={{{model['scale']}}}"


def read_itf(text: str) -> tuple[dict[str, float], dict[str, float]]:
    """(sheet ohm/sq by conductor, ohm per cut by via) from an ITF's CONDUCTOR and VIA lines."""
    sheet, via = {}, {}
    for m in re.finditer(r"^\s*CONDUCTOR\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        r = re.search(r"RPSQ\s*=\s*([0-9.eE+-]+)", m.group(2))
        if r:
            sheet[m.group(1)] = float(r.group(1))
    for m in re.finditer(r"^\s*VIA\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        r = re.search(r"RPV\s*=\s*([0-9.eE+-]+)", m.group(2))
        if r:
            via[m.group(1)] = float(r.group(1))
    if not sheet or not via:
        raise ValueError("no CONDUCTOR RPSQ or VIA RPV lines in the technology file")
    return sheet, via


def edge_ohm(edge: dict, sheet: dict, via: dict) -> float:
    r = 0.0
    for layer, w, ln in edge.get("metal", []):
        layers = layer.split("+")
        if any(x not in sheet for x in layers) or len(set(layers)) != len(layers):
            raise ValueError(f"no sheet resistance for {layer}")
        if w <= 0 or ln < 0:
            raise ValueError(f"metal run {layer} {w} x {ln}: width must be > 0, length >= 0")
        rsq = 1.0 / sum(1.0 / sheet[x] for x in layers)
        r += rsq * ln / w
    for level, n in edge.get("cuts", {}).items():
        if level not in via:
            raise ValueError(f"no via resistance for {level}")
        if n < 1:
            raise ValueError(f"{level} with {n} cuts")
        r += via[level] / n
    if r <= 0:
        raise ValueError(f"edge {edge.get('a')}-{edge.get('b')} has no resistance")
    return r


def _join(lines: list[str]) -> list[str]:
    out: list[str] = []
    for ln in lines:
        if ln.startswith("+"):
            if not out:
                raise ValueError("a continuation line comes first")
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip("\n"))
    return out


def _split(text: str):
    head, body, tail, state = [], [], [], "head"
    for ln in _join(text.splitlines()):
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
    return head, body, tail


class Net:
    def __init__(self, name: str, spec: dict, sheet: dict, via: dict):
        self.name = name
        self.root = spec["root"]
        self.y = {k: float(v) for k, v in spec["nodes"].items()}
        if self.root not in self.y:
            raise ValueError(f"{name}: root {self.root} is not a node")
        self.edges = []
        self.weight = {k: 0.0 for k in self.y}
        adj = {k: set() for k in self.y}
        for e in spec["edges"]:
            a, b = e["a"], e["b"]
            if a not in self.y or b not in self.y or a == b:
                raise ValueError(f"{name}: edge {a}-{b} joins no two nodes of the net")
            self.edges.append((a, b, edge_ohm(e, sheet, via)))
            adj[a].add(b)
            adj[b].add(a)
            if e.get("spread"):
                ln = sum(m[2] for m in e.get("metal", []))
                self.weight[a] += ln / 2
                self.weight[b] += ln / 2
        seen, todo = {self.root}, [self.root]
        while todo:
            for n in adj[todo.pop()]:
                if n not in seen:
                    seen.add(n)
                    todo.append(n)
        if seen != set(self.y):
            raise ValueError(f"{name}: nodes not joined to the root: {sorted(set(self.y) - seen)}")
        if sum(self.weight.values()) <= 0:
            self.weight[self.root] = 1.0
        self.rules = spec.get("attach", [])
        self.hits = [0] * len(self.rules)
        for r in self.rules:
            if ("node" in r) == ("nodes" in r):
                raise ValueError(f"{name}: attach rule {r} needs one of node and nodes")
            targets = [r["node"]] if "node" in r else list(r["nodes"])
            if not targets or any(t not in self.y for t in targets):
                raise ValueError(f"{name}: attach rule {r} names no node of the net")
            if "nodes" in r and r.get("count", len(targets)) != len(targets):
                raise ValueError(f"{name}: attach rule {r}: count and nodes disagree")
        self.local = spec.get("local", {})
        for other, node in self.local.items():
            if node not in self.y:
                raise ValueError(f"{name}: local {other} at unknown node {node}")

    def node(self, n: str) -> str:
        return self.name if n == self.root else f"{self.name}_w_{n}"

    def spread(self) -> list[tuple[str, float]]:
        tot = sum(self.weight.values())
        return [(n, w / tot) for n, w in self.weight.items() if w > 0]

    def nearest(self, y: float) -> str:
        cands = [n for n, w in self.weight.items() if w > 0] or [self.root]
        return min(cands, key=lambda n: (abs(self.y[n] - y), n))


def _device(line: str):
    toks = line.split()
    pos = [t for t in toks[1:] if "=" not in t]
    if len(pos) < 2:
        raise ValueError(f"call without nodes and subcircuit: {line!r}")
    params = [t for t in toks[1 + len(pos):]]
    if any("=" not in t for t in params):
        raise ValueError(f"parameter among the nodes: {line!r}")
    return toks[0], pos[:-1], pos[-1], params


def _match(rule: dict, model: str, pin: int, pins: list[str]) -> bool:
    if rule["model"].lower() != model.lower() or pin not in rule["pin"]:
        return False
    for idx, net in rule.get("if", {}).items():
        i = int(idx)
        if i >= len(pins) or pins[i] != net:
            return False
    other = rule.get("if_other")
    if other:
        rest = [j for j in other["pins"] if j != pin]
        if len(rest) != 1 or rest[0] >= len(pins) or pins[rest[0]] != other["net"]:
            return False
    return True


def insert(text: str, table: dict, sheet: dict, via: dict,
           model: dict | None = None) -> tuple[str, dict]:
    """(netlist with the table's resistance, summary). model: read_model() of the kit's
    resistor library (the temperature coefficients and the corner scale); None writes
    the typical values alone, for tests of the arithmetic."""
    head, body, tail = _split(text)
    nets = {n: Net(n, spec, sheet, via) for n, spec in table["nets"].items()}
    known = set()
    for ln in body:
        if ln[:1].upper() in "XRC":
            known.update(ln.split()[1:3] if ln[:1].upper() in "RC" else _device(ln)[1])
    missing = [n for n in nets if n not in known]
    if missing:
        raise ValueError(f"nets of the table not in the netlist: {missing}")
    for net in nets.values():
        for n in net.y:
            if n != net.root and net.node(n) in known:
                raise ValueError(f"node name {net.node(n)} is already a net")
    devs, caps, other = [], [], []
    cap_in = 0.0
    for ln in body:
        kind = ln[:1].upper()
        if kind == "X":
            name, pins, sub, params = _device(ln)
            new = list(pins)
            for i, p in enumerate(pins):
                if p not in nets:
                    continue
                net = nets[p]
                hit = [j for j, r in enumerate(net.rules) if _match(r, sub, i, pins)]
                if len(hit) > 1:
                    raise ValueError(f"{name} pin {i} on {p}: more than one attach rule")
                if hit:
                    rule = net.rules[hit[0]]
                    k = net.hits[hit[0]]
                    net.hits[hit[0]] += 1
                    if "nodes" in rule:
                        if k >= len(rule["nodes"]):
                            raise ValueError(f"{p}: attach rule {rule} matched more than "
                                             f"{len(rule['nodes'])} pins")
                        new[i] = net.node(rule["nodes"][k])
                    else:
                        new[i] = net.node(rule["node"])
            devs.append(" ".join([name, *new, sub, *params]))
        elif kind == "C":
            toks = ln.split()
            if len(toks) != 4:
                raise ValueError(f"unread capacitor line: {ln!r}")
            val = float(toks[3])
            cap_in += val
            caps.append((toks[0], toks[1], toks[2], val))
        elif kind == "*" or not ln.strip():
            other.append(ln)
        else:
            toks = ln.split()
            if any(t in nets for t in toks[1:3]):
                raise ValueError(f"element on a split net that is no device or capacitor: {ln!r}")
            other.append(ln)
    for net in nets.values():
        for r, n in zip(net.rules, net.hits):
            want = r.get("count", len(r["nodes"]) if "nodes" in r else None)
            if n == 0 or (want is not None and n != want):
                raise ValueError(f"{net.name}: attach rule {r} matched {n} pins"
                                 + (f", expected {want}" if want is not None else ""))
    out_caps = []

    def place(a: str, b: str):
        """(node, fraction) list, or one fixed node, for end a of a capacitor to b."""
        net = nets[a]
        if b in net.local:
            return [(net.local[b], 1.0)], True
        return net.spread(), False

    for name, a, b, val in caps:
        if a not in nets and b not in nets:
            out_caps.append((name, a, b, val))
            continue
        if a not in nets:
            a, b = b, a
        if b not in nets:
            for i, (n, f) in enumerate(place(a, b)[0]):
                out_caps.append((f"{name}_{i}", nets[a].node(n), b, val * f))
            continue
        pa, fa = place(a, b)
        pb, fb = place(b, a)
        if fb and not fa:
            a, b, pa, fa, pb, fb = b, a, pb, fb, pa, fa
        if fa:
            na = pa[0][0]
            nb = pb[0][0] if fb else nets[b].nearest(nets[a].y[na])
            out_caps.append((name, nets[a].node(na), nets[b].node(nb), val))
            continue
        if len(pb) > len(pa):
            a, b, pa, pb = b, a, pb, pa
        for i, (n, f) in enumerate(pa):
            nb = nets[b].nearest(nets[a].y[n])
            out_caps.append((f"{name}_{i}", nets[a].node(n), nets[b].node(nb), val * f))
    cap_out = sum(c[3] for c in out_caps)
    if abs(cap_out - cap_in) > 1e-6 * max(cap_in, 1e-18):
        raise ValueError(f"capacitance {cap_out} against {cap_in}")
    res = []
    r_of = {}
    for net in nets.values():
        for i, (a, b, r) in enumerate(net.edges):
            name = f"Rw_{net.name}_{i}"
            res.append(resistor_line(name, net.node(a), net.node(b), r, model) if model
                       else f"{name} {net.node(a)} {net.node(b)} {r:.6g}")
        r_of[net.name] = net.edges
    lines = head + devs + res + [f"{n} {a} {b} {v:.6g}" for n, a, b, v in out_caps] + other + tail
    summary = {"nets": len(nets), "resistors": len(res), "capacitors_in": len(caps),
               "capacitors_out": len(out_caps), "cap_total_f": cap_in, "edges": r_of}
    return "\n".join(lines) + "\n", summary


def distances(edges, start: str) -> dict[str, float]:
    """Series resistance from `start` to every node joined to it over (a, b, ohm) edges
    (a tree: each node reached by its only path)."""
    adj: dict[str, list] = {}
    for a, b, r in edges:
        adj.setdefault(a, []).append((b, r))
        adj.setdefault(b, []).append((a, r))
    dist, todo = {start: 0.0}, [start]
    while todo:
        u = todo.pop()
        for v, r in adj.get(u, []):
            if v not in dist:
                dist[v] = dist[u] + r
                todo.append(v)
    return dist


def path_ohm(table: dict, sheet: dict, via: dict, net: str, node: str) -> float:
    """Series resistance from the net's root to one of its nodes (the tree's path)."""
    n = Net(net, table["nets"][net], sheet, via)
    dist = distances(n.edges, n.root)
    if node not in dist:
        raise ValueError(f"{net}: no node {node}")
    return dist[node]


def _kit_file(given: str | None, default: str, what: str) -> str:
    if given:
        return given
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit(f"wire_resistance: PDK_ROOT is not set and no {what} given")
    return os.path.join(root, default)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("wires")
    ap.add_argument("out")
    ap.add_argument("--itf", help="the kit's technology file (default $PDK_ROOT/" + ITF_DEFAULT + ")")
    ap.add_argument("--model-lib", help="the kit's ngspice resistor library, for " + MODEL
                    + " (default $PDK_ROOT/" + MODEL_LIB_DEFAULT + ")")
    args = ap.parse_args(argv)
    itf = _kit_file(args.itf, ITF_DEFAULT, "--itf")
    lib = _kit_file(args.model_lib, MODEL_LIB_DEFAULT, "--model-lib")
    for p in (args.netlist, args.wires, itf, lib):
        if not Path(p).is_file():
            raise SystemExit(f"wire_resistance: {p} is missing")
    sheet, via = read_itf(Path(itf).read_text())
    try:
        model = read_model(Path(lib).read_text())
    except ValueError as e:
        raise SystemExit(f"wire_resistance: {lib}: {e}")
    table = json.loads(Path(args.wires).read_text())
    text, s = insert(Path(args.netlist).read_text(), table, sheet, via, model)
    first = (f"* Written by layout/wire_resistance.py from {Path(args.netlist).name} and "
             f"{Path(args.wires).name}: {s['resistors']} wire resistors on {s['nets']} nets "
             f"(typical at 27 C, tc1={model['tc1']:g}, scaled by {model['scale']}: the kit's "
             f"{MODEL}), {s['capacitors_in']} capacitors placed as {s['capacitors_out']}\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(first + text)
    print(f"wrote {args.out}: {s['resistors']} resistors on {s['nets']} nets, "
          f"{s['cap_total_f'] * 1e15:.1f} fF of wiring kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
