"""The resistive wires of ffe_driver as drawn: the table that layout/wire_resistance.py
turns into resistors in the extracted netlist (Magic's resistance extraction leaves the
driver's HBTs off its resistive networks; docs/failures/driver-magic-rc-extraction.md).

layout/ffe_driver.py calls table() with the coordinates it drew and writes the result as
JSON beside the GDS (build/gds/ffe_driver.wires.json). Every width, length and cut count
comes from the same constants and boxes the drawing uses (cuts by ffe_driver_kit.via_count
on the drawn box). Each split net is a tree of nodes (y in um, for placing coupling
capacitors) joined by edges of metal runs [layer, width, length] and via cuts {level: n};
"attach" names the device pins that move from the net's single extracted node to one of
its nodes; "local" names the per-segment nets whose coupling capacitors sit at a node.

Nets split (k is the segment's code index, ORDER gives its place in the stack):
  lmainp lmainn lprep lpren lpostp lpostn  the Metal4 base buses from the coupling MIM's
        bottom plate (root) through the Via4 tab and the level-shift sink's tap (Via3, its
        Metal3 line, Via2 and Via1 down to RLC's head) to every segment's bus point, then
        Via3, the Metal3 stub and Via2 / Via1 down to the pair's base
  txp txn   the TopMetal2 output rail from the termination head (root) down to every
        segment's collector stack (Via3, Via4, TopVia1, TopVia2), the Metal3 collector
        strap and each pair's Via2 / Via1 down to its collector
  em<k> ea<k>  the pairs' emitter bars and straps down to the switches' drain combs
  tc<k>     the switches' source plate to the tails' collector strip (tc line, riser,
        strip to the tails' current-weighted middle)
Not split: te<k> (a 31 x 7 um Metal2 plate, under 0.1 ohm against RE's 91 ohm), vss,
vcc, vb, the gates and the code inputs.
"""
import ffe_driver_seg as S
from ffe_driver_kit import stack_counts, via_count

COL_Y = S.COL_STRAP          # the pairs' collector stacks (Metal1 to Metal3), the strap


def _seg_y(order):
    return {k: -i * S.PITCH for i, k in enumerate(order)}


def _bus_net(net, order, tab, tab_cuts, tab_metal, rls_y, rlc_run, rls_cuts, side,
             tap_segments, y_bot):
    """One base bus: root 'plate', 'tab' on the bus, 'rls' where the line to the
    level-shift sink leaves it ('rlc' at that line's end), then bus<k> and b<k>."""
    w = round(S.BUS[net][1] - S.BUS[net][0], 4)
    wf = round(S.BUS_FEED[net][1] - S.BUS_FEED[net][0], 4)
    ys = _seg_y(order)
    nodes = {"plate": tab - 1.0, "tab": tab, "rls": rls_y}
    edges = [{"a": "plate", "b": "tab", "metal": [list(tab_metal)], "cuts": {"Via4": tab_cuts}}]
    along = [("rls", rls_y)]
    attach, local = [], {}
    main = net.startswith("lmain")
    for k in tap_segments:
        yb = ys[k] + sum(S.BASE_Y) / 2
        nodes["bus%d" % k] = yb
        nodes["b%d" % k] = yb
        along.append(("bus%d" % k, yb))
        px = side * (S.PX_M if main else S.PX_A)
        stub = S.main_stub(side) if main else S.alt_stub(k, side)
        vb = S.base_via_box(net, stub, ys[k])
        cuts = {"Via3": via_count("Via3", *vb)}
        cuts.update(stack_counts("Metal1", "Metal3", px - 0.925, ys[k] + S.BASE_Y[0],
                                 px + 0.925, ys[k] + S.BASE_Y[1]))
        # Metal3 from the pair's stack to the middle of the bus's Via3 box
        run = round(abs((vb[0] + vb[2]) / 2 - px), 4)
        metal = [["Metal3", round(S.BASE_Y[1] - S.BASE_Y[0], 4), run]] if run > 0.01 else []
        edges.append({"a": "bus%d" % k, "b": "b%d" % k, "metal": metal, "cuts": cuts})
        emitter = ("em%d" if main else "ea%d") % k
        attach.append({"node": "b%d" % k, "model": "npn13g2", "pin": [1],
                       "if": {"2": emitter}, "count": 1})
        for n in _segment_nets(k):
            local[n] = "bus%d" % k
    along.sort(key=lambda t: t[1])
    prev, py = "tab", tab
    for name, y in along:
        # the part below the segment stack at the feed width, the rest at the bus width
        lf = max(0.0, min(y, y_bot) - py)
        ls = (y - py) - lf
        metal = [m for m in (["Metal4", wf, round(lf, 4)], ["Metal4", w, round(ls, 4)])
                 if m[2] > 0]
        edges.append({"a": prev, "b": name, "metal": metal, "spread": True})
        prev, py = name, y
    # the Metal3 line from the bus (its Via3) to the level-shift sink's RLC (the left
    # head's Via1 and Via2)
    nodes["rlc"] = rls_y
    edges.append({"a": "rls", "b": "rlc", "metal": [["Metal3", 0.46, rlc_run]],
                  "cuts": dict(rls_cuts), "spread": True})
    for n in ("sc_" + net[1:], "se_" + net[1:]):
        local[n] = "rlc"
    attach.append({"node": "rlc", "model": "rppd", "pin": [0, 1],
                   "if_other": {"pins": [0, 1], "net": "sc_" + net[1:]}, "count": 1})
    return {"root": "plate", "nodes": nodes, "edges": edges, "attach": attach,
            "local": local}


def _segment_nets(k):
    code = "ffe_pre%d" % k if k < 8 else "ffe_post%d" % (k - 8)
    return ["em%d" % k, "ea%d" % k, "gm%d" % k, "ga%d" % k, "tc%d" % k, "te%d" % k,
            "tb%d" % k, code]


def _rail_net(net, order, term_y, rail, stack_box, tv1_box, tv2_box):
    """txp or txn: root 'term' at the termination head, rail<k>, strap<k>, qm<k>, qa<k>."""
    sign = 1 if net == "txp" else -1
    ys = _seg_y(order)
    nodes = {"term": term_y}
    edges, attach, local = [], [], {}
    along = []
    rw = round(rail[1] - rail[0], 4)
    xs = (stack_box[0] + stack_box[2]) / 2       # the stack's x, txp side
    for k in order:
        y0 = ys[k]
        yr = y0 + (stack_box[1] + stack_box[3]) / 2
        nodes["rail%d" % k] = yr
        nodes["strap%d" % k] = yr
        along.append(("rail%d" % k, yr))
        cuts = stack_counts("Metal3", "Metal5", *stack_box)
        cuts["TopVia1"] = via_count("TopVia1", *tv1_box)
        cuts["TopVia2"] = via_count("TopVia2", *tv2_box)
        edges.append({"a": "rail%d" % k, "b": "strap%d" % k, "cuts": cuts})
        for name, px, emitter in (("qm%d" % k, sign * S.PX_M, "em%d" % k),
                                  ("qa%d" % k, sign * S.PX_A, "ea%d" % k)):
            nodes[name] = y0 + sum(COL_Y) / 2
            c = stack_counts("Metal1", "Metal3", px - 0.925, COL_Y[0], px + 0.925, COL_Y[1])
            edges.append({"a": "strap%d" % k, "b": name,
                          "metal": [["Metal3", round(COL_Y[1] - COL_Y[0], 4),
                                     round(abs(px - xs), 4)],
                                    ["Metal1", 1.85, round(sum(COL_Y) / 2 - 1.01, 4)]],
                          "cuts": c})
            attach.append({"node": name, "model": "npn13g2", "pin": [0], "if": {"2": emitter},
                           "count": 1})
        for n in _segment_nets(k):
            local[n] = "strap%d" % k
    along.sort(key=lambda t: -t[1])
    prev, py = "term", term_y
    for name, y in along:
        edges.append({"a": prev, "b": name, "metal": [["TopMetal2", rw, round(py - y, 4)]],
                      "spread": True})
        prev, py = name, y
    return {"root": "term", "nodes": nodes, "edges": edges, "attach": attach, "local": local}


def _em_net(k, y0):
    """em<k>: root 'sw' (MSM's drain comb), 'bar' where the strap meets the emitter bar,
    'qn' (QMA, txn side) and 'qp' (QMB, txp side)."""
    comb = S.YS + 5.9
    nodes = {"sw": y0 + comb, "bar": y0, "qn": y0, "qp": y0}
    edges = [{"a": "sw", "b": "bar", "metal": [["Metal2", 1.0, round(0.0 - (S.YS + 6.0), 4)]],
              "spread": True}]
    for name in ("qn", "qp"):
        edges.append({"a": "bar", "b": name, "metal": [["Metal2", 1.555, S.PX_M]],
                      "spread": True})
    attach = [{"node": "qn", "model": "npn13g2", "pin": [2], "if": {"0": "txn"}, "count": 1},
              {"node": "qp", "model": "npn13g2", "pin": [2], "if": {"0": "txp"}, "count": 1}]
    return {"root": "sw", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def _ea_net(k, y0):
    """ea<k>: root 'sw' (MSA's drain comb), 'bar' at the strap, 'qp' (QAA, txp) and 'qn'
    (QAB, txn): the Metal3 bar runs from the strap at x 9 to both alternate emitters."""
    xs = sum(S.EA_STRAP) / 2
    nodes = {"sw": y0 + S.YS + 5.9, "bar": y0, "qn": y0, "qp": y0}
    strap_cuts = {"Via2": via_count("Via2", S.EA_STRAP[0], S.YS + 5.5, S.EA_STRAP[1], S.YS + 6.3)}
    edges = [{"a": "sw", "b": "bar", "metal": [["Metal3", round(S.EA_STRAP[1] - S.EA_STRAP[0], 4),
                                               round(0.0 - (S.YS + 5.9), 4)]],
              "cuts": strap_cuts, "spread": True}]
    bar_w = round(S.EA_BAR[1] - S.EA_BAR[0], 4)
    emit_cuts = {"Via2": via_count("Via2", S.PX_A - 0.925, -0.785, S.PX_A + 0.925, 0.77)}
    for name, px in (("qp", S.PX_A), ("qn", -S.PX_A)):
        edges.append({"a": "bar", "b": name, "metal": [["Metal3", bar_w, round(abs(px - xs), 4)]],
                      "cuts": dict(emit_cuts), "spread": True})
    attach = [{"node": "qp", "model": "npn13g2", "pin": [2], "if": {"0": "txp"}, "count": 1},
              {"node": "qn", "model": "npn13g2", "pin": [2], "if": {"0": "txn"}, "count": 1}]
    return {"root": "sw", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def _tc_net(k, y0):
    """tc<k>: root 'sw' (the switches' source plate), 'tail' on the tails' collector strip
    at the tails' current-weighted middle (the extraction does not tell the 22 units of a
    segment apart)."""
    riser_x = sum(S.TC_RISER) / 2
    ytc = S.YT + 5.425 + S.DY_T
    mids = [(nx, x0 + (7.74 + (nx - 1) * 2.34) / 2 + S.DX_T) for _, nx, x0 in S.TAILS]
    mid = sum(nx * x for nx, x in mids) / sum(nx for nx, _ in mids)
    nodes = {"sw": y0 + sum(S.TC_LINE) / 2, "tail": y0 + ytc}
    edges = [{"a": "sw", "b": "tail", "spread": True, "metal": [
        ["Metal2", round(S.TC_LINE[1] - S.TC_LINE[0], 4), round(S.TC_RISER[1] - 12.44, 4)],
        ["Metal2", round(S.TC_RISER[1] - S.TC_RISER[0], 4), round(ytc - sum(S.TC_LINE) / 2, 4)],
        ["Metal2", round(S.TC_STRIP[1] - S.TC_STRIP[0], 4), round(mid - riser_x, 4)]]}]
    attach = [{"node": "tail", "model": "npn13g2v", "pin": [0]}]
    return {"root": "sw", "nodes": nodes, "edges": edges, "attach": attach, "local": {}}


def table(order, taps, term_y, y_bot):
    """The wire table of the drawn driver (see the module's docstring).
    taps: per base net, tab_y (y of the Via4 tab's centre), tab_cuts (its Via4 cuts),
    tab_metal (the Metal5 run from the MIM plate to it), rls_y (y of the Via3 where the
    line to the sink's RLC leaves the bus), rlc_run (that line's length), rls_cuts (that
    Via3's cuts and those of RLC's head stack, {level: n}); term_y: y of
    the output rails' top end; y_bot: the bottom of the segment stack, where the buses
    change to their feed width."""
    nets = {}
    pre = [k for k in order if k < 8]
    post = [k for k in order if k >= 8]
    for net, segs, side in (("lmainp", order, -1), ("lmainn", order, 1),
                            ("lprep", pre, 1), ("lpren", pre, -1),
                            ("lpostp", post, 1), ("lpostn", post, -1)):
        nets[net] = _bus_net(net, order, taps["tab_y"][net], taps["tab_cuts"][net],
                             taps["tab_metal"][net], taps["rls_y"][net], taps["rlc_run"][net],
                             taps["rls_cuts"][net], side, segs, y_bot)
    for net, rail in (("txp", S.RAIL_TXP), ("txn", S.RAIL_TXN)):
        sb, t1, t2 = S.COL_STACK, S.COL_TV1, S.COL_TV2
        if net == "txn":
            sb, t1, t2 = S._mx(sb, -1), S._mx(t1, -1), S._mx(t2, -1)
        nets[net] = _rail_net(net, order, term_y, rail, sb, t1, t2)
    ys = _seg_y(order)
    for k in order:
        nets["em%d" % k] = _em_net(k, ys[k])
        nets["ea%d" % k] = _ea_net(k, ys[k])
        nets["tc%d" % k] = _tc_net(k, ys[k])
    return {"cell": "ffe_driver", "written_by": "layout/ffe_driver.py", "nets": nets}
