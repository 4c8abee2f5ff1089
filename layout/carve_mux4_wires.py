"""The resistive wires of carve_mux4 as drawn: the table that layout/wire_resistance.py
turns into resistors in signoff's capacitance-only extraction of the cell (Magic's
resistance extraction leaves the cell's HBTs off its networks: "Nets extracted: 74
(0.406593)", none on a window net; layout/carve_mux4.py).

layout/carve_mux4.py calls table(L) with itself as L once the cell is drawn and writes the
result as JSON beside the GDS (build/gds/carve_mux4.wires.json). Every width, length and
cut count comes from the constants and boxes the drawing uses (cuts by
ffe_driver_kit.via_count on the drawn box). The format is layout/ffe_driver_wires.py's:
each split net is a network of nodes joined by edges of metal runs [layer, width,
length] ("Metal2+Metal3": layers drawn over one another, in parallel) and via cuts
{level: n}; "attach" names the device pins that move from the net's single extracted
node to one of its nodes ("nodes": identical units, the k-th in the netlist to the k-th
node). A node's coordinate is its x in um (the buses run along x), for placing the
coupling capacitors between two split nets; capacitors go to the nodes in proportion to
the wire beside them ("spread" edges).

Nets split (k = 0..3 the slice, at x = C[k]; the right slices mirrored):
  op, on    the outputs: root at the pin (the driver-side edge), down the TopMetal1 pin
            line to the load half's lower head (RLPA, RLNA: its TopVia1 and the Metal1 to
            Metal5 stack, 32 cuts a level), from the head to the bus (op: the Metal5
            jumper and 8 TopVia1 into bus A; on: TopMetal1 into bus B), along the bus to
            each slice, down to the data pair's collector (QDkN on op: the TopMetal1
            riser, 6 TopVia1, the collector stack of 33 cuts of each of Via4 to Via1;
            QDkP on on: 8 TopVia1, the Metal5 jumper under bus A, the same stack)
  opb, onb  the other load halves (RLPB, RLNB): pin line, TopVia1, stack
  vl        the loads' supply bar (Metal1, Metal2 and Metal3 over one another, 2.4 um)
            from the four RCM units (identical in the extraction: placed in order at
            their four x) to the four load halves' upper heads; root at x = 0
  e<k>      the data pairs' emitter bar (Metal2 + Metal3, 1.555 um) from each pair's
            emitters to the drop (Metal2 + Metal3, 4 um) and 45 Via1 down to QSk's
            collector; root at the bar's middle
  et        the tail node: QSk's emitters (45 Via2), the Metal3 drop (5.2 um) to the et
            bar (Metal3, 3 um), along it to each tail column's two et lines (Metal3,
            1.5 um) down the three rows, 3 Via2 from each line to the device's collector
            strip (Metal2, 0.65 um), 39 Via1 to its collector; root at the bar's middle
            (x = 0). The twelve tail devices (six on vbl, six on vbh) are identical in the
            extraction: placed in order at their drawn places (vbl: row 0 and row 1's
            outer columns; vbh: row 2 and row 1's inner columns)
  vss       only the output tail's return: each device's 45 Via2 from its emitters to
            its column's vss line (Metal3, 7.1 um), the lines down to the tail vss bar
            (Metal3, 5.6 um), the bar to its two ends, each stacked to the vss rail
            (carve_mux4.tail_vss_stack: 200 Via3, 200 Via4, 56 TopVia1, 12 TopVia2): root
            at the rails (the port); every other vss pin and every capacitor to vss stays
            on the root (the bias corner's diode QD, which makes the tail's base line,
            among them: a rise of the tail's emitters takes from its current)
  cip, cin, cqp, cqn  the clock branches: root at the pin, the stem (Metal3 up, Metal4
            across, 2 Via3 at each corner) to the junction on the distribution track
            (2 Via3), along the track (Metal4) to each input, 2 Via3, the Metal3 drop and
            the base stack (2 Via2, 2 Via1) to the gate input's base; the pin's RR and the
            load plate stay on the root
Not split: the window lines w<k> (Metal4 0.6 um, about 40 um from the follower to QSk's
base: 6 ohm with a few uA of base current and QFT's 0.4 mA from RW below), the base nets
db, vcc, vb, vbl, vbh, the gates' and followers' own nets. The collector strip of a
tail device is taken a third of the way from each et line's via to its middle (the
collector current enters all along the strip; the lumped device sees the mean drop).
"""
from ffe_driver_kit import via_count, stack_counts

TAIL_ROWS = 3


def _x(L, k, x):
    """Slice-local x (left orientation) to the top cell's x."""
    return L.mx(k, x)


def _coll_stack(L, xo):
    """The data pair's collector stack (Metal1 to Metal5) over its collector, slice-local."""
    return (xo - 0.925, L.COL_STACK[0], xo + 4.625, L.COL_STACK[1])


def _load(L, net):
    x0 = dict((n, x) for x, n in L.RL_X)[net]
    head = (x0 + 0.02, L.Y_RL - 2.4, x0 + 3.98, L.Y_RL - 0.6)
    return x0, head


def _out_net(L, net):
    """op or on (see the module's docstring); opb and onb by _side_net."""
    x0, head = _load(L, net)
    yh = (head[1] + head[3]) / 2
    ypin = L.VCC_TOP[1] - 1.0
    xl = x0 + 2.0                                  # the load's middle, the pin line's x
    nodes = {"pin": xl, "h": xl, "rl": xl}
    stack = stack_counts("Metal1", "Metal5", *head)
    tv1_head = via_count("TopVia1", *head)
    pin_w = 1.8
    edges = [{"a": "pin", "b": "h", "metal": [["TopMetal1", pin_w, round(ypin - yh, 4)]],
              "spread": True}]
    attach = [{"node": "rl", "model": "rppd", "pin": [1], "if": {"0": "vl"}, "count": 1}]
    if net == "op":
        # h is the head's Metal5; the pin line reaches it through the head's TopVia1
        edges[0]["cuts"] = {"TopVia1": tv1_head}
        edges.append({"a": "h", "b": "rl", "cuts": stack})
        bus, jump_cuts = L.BUS_A, via_count("TopVia1", x0 + 0.02, L.BUS_A[0], x0 + 3.98,
                                            L.BUS_A[1])
        yb = sum(bus) / 2
        nodes["j"] = xl
        edges.append({"a": "h", "b": "j", "metal": [["Metal5", 3.96, round(yh - yb, 4)]],
                      "cuts": {"TopVia1": jump_cuts}, "spread": True})
    else:
        # h is the TopMetal1 over the head: the head's TopVia1 and stack below it
        cuts = dict(stack)
        cuts["TopVia1"] = tv1_head
        edges.append({"a": "h", "b": "rl", "cuts": cuts})
        bus = L.BUS_B
        yb = sum(bus) / 2
        nodes["j"] = xl
        edges.append({"a": "h", "b": "j", "metal": [["TopMetal1", 3.96, round(yh - yb, 4)]],
                      "spread": True})
    along = [("j", xl)]
    bus_w = round(bus[1] - bus[0], 4)
    for k in range(4):
        if net == "op":
            xo = 5.6 - 1.85                        # QDkN's first emitter
            xc = _x(L, k, xo + 1.85)
            box = _coll_stack(L, xo)
            c = {"TopVia1": via_count("TopVia1", *box)}
            c.update(stack_counts("Metal1", "Metal5", *box))
            metal = [["TopMetal1", 5.55, round(yb - sum(L.COL_STACK) / 2, 4)]]
            base = "db%dn" % k
        else:
            xo = -5.6 - 1.85                       # QDkP's first emitter
            xc = _x(L, k, xo + 1.85)
            box = _coll_stack(L, xo)
            c = {"TopVia1": via_count("TopVia1", -2.0, bus[0], 2.0, bus[1])}
            c.update(stack_counts("Metal1", "Metal5", *box))
            metal = [["Metal5", 4.0, round(yb - sum(L.COL_STACK) / 2, 4)]]
            base = "db%dp" % k
        metal.append(["Metal1", 5.55, round(sum(L.COL_STACK) / 2 - (L.YD + 1.02), 4)])
        nodes["b%d" % k] = xc
        nodes["c%d" % k] = xc
        along.append(("b%d" % k, xc))
        edges.append({"a": "b%d" % k, "b": "c%d" % k, "metal": metal, "cuts": c})
        attach.append({"node": "c%d" % k, "model": "npn13g2", "pin": [0], "if": {"1": base},
                       "count": 1})
    along.sort(key=lambda t: t[1])
    for (a, xa), (b, xb) in zip(along, along[1:]):
        edges.append({"a": a, "b": b, "metal": [["TopMetal1", bus_w, round(xb - xa, 4)]],
                      "spread": True})
    return {"root": "pin", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def _side_net(L, net):
    """opb or onb: pin line, the head's TopVia1 and stack to the load half's lower head."""
    x0, head = _load(L, net)
    yh = (head[1] + head[3]) / 2
    xl = x0 + 2.0
    return {"root": "pin", "nodes": {"pin": xl, "h": xl, "rl": xl},
            "edges": [{"a": "pin", "b": "h", "metal": [["TopMetal1", 1.8,
                                                        round(L.VCC_TOP[1] - 1.0 - yh, 4)]],
                       "cuts": {"TopVia1": via_count("TopVia1", *head)}, "spread": True},
                      {"a": "h", "b": "rl", "cuts": stack_counts("Metal1", "Metal5", *head)}],
            "attach": [{"node": "rl", "model": "rppd", "pin": [1], "if": {"0": "vl"},
                        "count": 1}],
            "local": {}}


def _vl_net(L):
    w = round(L.VL_BAR[1] - L.VL_BAR[0], 4)
    nodes = {"mid": 0.0}
    pts = [("mid", 0.0)]
    edges, attach = [], []
    rcm = []
    for j, x0 in enumerate(L.RCM_X):
        n = "r%d" % j
        nodes[n] = x0 + 10.0
        pts.append((n, x0 + 10.0))
        rcm.append(n)
    attach.append({"nodes": rcm, "model": "rppd", "pin": [1], "if": {"0": "vcc"}})
    yu = L.Y_RL + 1.6 + 0.13
    for x0, net in L.RL_X:
        bar, head = "bar_" + net, "u_" + net
        nodes[bar] = x0 + 2.0
        nodes[head] = x0 + 2.0
        pts.append((bar, x0 + 2.0))
        edges.append({"a": bar, "b": head, "metal": [["Metal1", 3.96, round(L.VL_BAR[0] - yu, 4)]]})
        attach.append({"node": head, "model": "rppd", "pin": [0], "if": {"1": net}, "count": 1})
    pts.sort(key=lambda t: t[1])
    for (a, xa), (b, xb) in zip(pts, pts[1:]):
        edges.append({"a": a, "b": b, "metal": [["Metal1+Metal2+Metal3", w, round(xb - xa, 4)]],
                      "spread": True})
    return {"root": "mid", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def _e_net(L, k):
    """e<k>: root 'bar' (the drop's top), 'qp' and 'qn' (the pairs' emitters), 'qs' (QSk's
    collector)."""
    xp, xn = -5.6 - 1.85, 5.6 - 1.85
    nodes = {"bar": _x(L, k, 0.0), "qp": _x(L, k, xp + 1.85), "qn": _x(L, k, xn + 1.85),
             "qs": _x(L, k, 0.0)}
    ybar = L.YD + (0.77 - 0.785) / 2
    yqs = L.YS + (1.02 + 2.7) / 2
    drop = {"a": "bar", "b": "qs", "metal": [["Metal2+Metal3", 4.0, round(ybar - yqs, 4)]],
            "cuts": {"Via1": via_count("Via1", -3.7, L.YS + 1.02, 3.7, L.YS + 2.7)},
            "spread": True}
    edges = [drop]
    for n, xo in (("qp", xp), ("qn", xn)):
        edges.append({"a": "bar", "b": n, "metal": [["Metal2+Metal3", 1.555, 5.6]],
                      "spread": True})
    attach = [{"node": "qp", "model": "npn13g2", "pin": [2], "if": {"0": "on"}, "count": 1},
              {"node": "qn", "model": "npn13g2", "pin": [2], "if": {"0": "op"}, "count": 1},
              {"node": "qs", "model": "npn13g2", "pin": [0], "if": {"1": "w%d" % k},
               "count": 1}]
    return {"root": "bar", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def tail_places(L):
    """{base net: [(row, column)]} of the output tail's twelve devices as drawn."""
    out = {"vbl": [], "vbh": []}
    for r in range(TAIL_ROWS):
        for k in range(4):
            if r == 0:
                b = "vbl"
            elif r == 2:
                b = "vbh"
            else:
                b = "vbl" if k in (0, 3) else "vbh"
            out[b].append((r, k))
    return out


def _et_net(L):
    wq = L.WQ8
    ybar = sum(L.ET_BAR) / 2
    bar_w = round(L.ET_BAR[1] - L.ET_BAR[0], 4)
    nodes = {"mid": 0.0}
    along = [("mid", 0.0)]
    edges, attach = [], []
    v2_qs = via_count("Via2", -3.7, L.YS - 0.785, 3.7, L.YS + 0.77)
    for k in range(4):
        s, b = "s%d" % k, "d%d" % k
        nodes[s] = _x(L, k, 0.0)
        xd = _x(L, k, 1.1)                       # the drop's middle (x -1.5 .. 3.7)
        nodes[b] = xd
        along.append((b, xd))
        edges.append({"a": s, "b": b, "cuts": {"Via2": v2_qs},
                      "metal": [["Metal3", 5.2, round(L.YS - ybar, 4)]], "spread": True})
        attach.append({"node": s, "model": "npn13g2", "pin": [2], "if": {"1": "w%d" % k},
                       "count": 1})
    places = tail_places(L)
    strip_y = [y + 5.425 for y in L.YT]
    for k in range(4):
        x0 = L.C[k] - wq / 2
        for side, ex in (("a", 4.0), ("b", 18.6)):
            top = "l%d%s" % (k, side)
            nodes[top] = x0 + ex + 0.75
            along.append((top, x0 + ex + 0.75))
            prev, py = top, ybar
            for r in range(TAIL_ROWS):
                n = "l%d%s_%d" % (k, side, r)
                nodes[n] = x0 + ex + 0.75
                edges.append({"a": prev, "b": n, "metal": [["Metal3", 1.5, round(py - strip_y[r], 4)]],
                              "spread": True})
                prev, py = n, strip_y[r]
        for r in range(TAIL_ROWS):
            y = L.YT[r]
            strip, coll = "t%d_%d" % (k, r), "c%d_%d" % (k, r)
            nodes[strip] = L.C[k]
            nodes[coll] = L.C[k]
            # from each line's Via2 to the strip: a third of the way to its middle
            reach = round((wq / 2 - 4.75) / 3, 4)
            for side, ex in (("a", 4.0), ("b", 18.6)):
                edges.append({"a": "l%d%s_%d" % (k, side, r), "b": strip,
                              "metal": [["Metal2", 0.65, reach]],
                              "cuts": {"Via2": via_count("Via2", x0 + ex, y + 5.1, x0 + ex + 1.5,
                                                         y + 5.75)}})
            edges.append({"a": strip, "b": coll,
                          "cuts": {"Via1": via_count("Via1", x0 + 2.7, y + 5.1, x0 + wq - 2.7,
                                                     y + 5.75)}})
    for base, where in places.items():
        attach.append({"nodes": ["c%d_%d" % (k, r) for r, k in where], "model": "npn13g2v",
                       "pin": [0], "if": {"1": base}})
    along.sort(key=lambda t: t[1])
    for (a, xa), (b, xb) in zip(along, along[1:]):
        edges.append({"a": a, "b": b, "metal": [["Metal3", bar_w, round(xb - xa, 4)]],
                      "spread": True})
    return {"root": "mid", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def _vss_net(L):
    """The output tail's return to the vss rails (see the module's docstring). No edge is
    'spread': every capacitor to vss stays on the root."""
    wq = L.WQ8
    ybar = sum(L.TAIL_VSS_BAR) / 2
    bar_w = round(L.TAIL_VSS_BAR[1] - L.TAIL_VSS_BAR[0], 4)
    nodes = {"rail": 0.0}
    edges, attach = [], []
    ends = []
    for sx, name in ((-1, "endl"), (1, "endr")):
        box = L.tail_vss_stack(sx)
        x1, x2 = box[0], box[2]
        cuts = stack_counts("Metal3", "TopMetal1", *box)
        cuts["TopVia2"] = via_count("TopVia2", *box)
        nodes[name] = (x1 + x2) / 2
        ends.append((name, (x1 + x2) / 2))
        edges.append({"a": "rail", "b": name, "cuts": cuts})
    along = list(ends)
    ye = [y + 3.6 for y in L.YT]
    for k in range(4):
        x0 = L.C[k] - wq / 2
        xv = x0 + 12.05                          # the vss line (local 8.5 .. 15.6)
        v = "v%d" % k
        nodes[v] = xv
        along.append((v, xv))
        prev, py = v, ybar
        for r in reversed(range(TAIL_ROWS)):
            n = "e%d_%d" % (k, r)
            nodes[n] = xv
            edges.append({"a": prev, "b": n, "metal": [["Metal3", 7.1, round(ye[r] - py, 4)]]})
            prev, py = n, ye[r]
            dev = "q%d_%d" % (k, r)
            nodes[dev] = xv
            y = L.YT[r]
            edges.append({"a": n, "b": dev,
                          "cuts": {"Via2": via_count("Via2", x0 + 8.5, y + 2.82, x0 + 15.6, y + 4.38)}})
    for base, where in tail_places(L).items():
        attach.append({"nodes": ["q%d_%d" % (k, r) for r, k in where], "model": "npn13g2v",
                       "pin": [2], "if": {"0": "et", "1": base}})
    along.sort(key=lambda t: t[1])
    for (a, xa), (b, xb) in zip(along, along[1:]):
        edges.append({"a": a, "b": b, "metal": [["Metal3", bar_w, round(xb - xa, 4)]]})
    return {"root": "rail", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def _clock_net(L, name):
    """A clock net: root 'pin', 'p<i>' at the stem's corners, 'j' on the track at the
    junction, 'in<x>' at each gate input's base."""
    stem = L.clock_stem(name)
    xj, yt = stem[-1]
    if len(stem) == 2:
        stem = [stem[0], (stem[0][0], yt)]
    corner = via_count("Via3", -0.6, -0.3, 0.6, 0.3)
    nodes = {"pin": stem[0][0]}
    edges, attach = [], []
    prev = "pin"
    for i, (p, q) in enumerate(zip(stem, stem[1:])):
        last = i == len(stem) - 2
        n = "j" if last else "p%d" % (i + 1)
        nodes[n] = q[0]
        layer = "Metal3" if p[0] == q[0] else "Metal4"
        ln = abs(q[0] - p[0]) + abs(q[1] - p[1])
        edges.append({"a": prev, "b": n, "metal": [[layer, 0.6, round(ln, 4)]],
                      "cuts": {"Via3": corner}, "spread": True})
        prev = n
    drop_cuts = {"Via3": corner}
    for x in L.CLK_IN[name]:
        k = min(range(4), key=lambda i: abs(L.C[i] - x))
        xb = x - 3.87 + 3.345
        base_box = (xb, L.YG + 1.45, xb + 1.05, L.YG + 2.1)
        cuts = dict(drop_cuts)
        cuts.update(stack_counts("Metal1", "Metal3", *base_box))
        n = "in%d" % k
        nodes[n] = x
        edges.append({"a": "j", "b": n, "spread": True,
                      "metal": [["Metal4", 0.6, round(abs(x - xj), 4)],
                                ["Metal3", 0.6, round(L.Y_BASE - yt, 4)]], "cuts": cuts})
        attach.append({"node": n, "model": "npn13g2v", "pin": [1], "if": {"0": "g%d" % k},
                       "count": 1})
    return {"root": "pin", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def table(L):
    """The wire table of the drawn carve_mux4 (see the module's docstring); L is the
    drawing script (layout/carve_mux4.py) with its floor plan's constants."""
    nets = {"op": _out_net(L, "op"), "on": _out_net(L, "on"),
            "opb": _side_net(L, "opb"), "onb": _side_net(L, "onb"), "vl": _vl_net(L),
            "et": _et_net(L), "vss": _vss_net(L)}
    for k in range(4):
        nets["e%d" % k] = _e_net(L, k)
    for name in ("cip", "cin", "cqp", "cqn"):
        nets[name] = _clock_net(L, name)
    return {"cell": "carve_mux4", "written_by": "layout/carve_mux4.py", "nets": nets}

