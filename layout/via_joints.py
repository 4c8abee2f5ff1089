"""Via joints of a drawn block's GDS, with the net of each: the counter that the layout tests
use to ask for two cuts on every DC path.

Run:  $PYTHON_EXE layout/via_joints.py BLOCK.gds [--probes PROBES.json]
prints the joints as JSON, one object each: via (the level), cuts, x and y (the joint's
centre, um), landed (every cut lies on metal below and above it) and net.

A joint is the cuts of one via level between the same lower and upper metal shapes (the
merged metal of the whole layout, every cell flattened) that lie within one spacing of
one another: an array at one place. Two arrays on the same two shapes at different places
are two joints; so is a single cut beside an array farther than one spacing away.

The net of a joint is that of its metal in KLayout's netlist extraction of the metal stack
(Metal1 to TopMetal2 with their vias, LayoutToNetlist): the text of a label on the top
cell's metal (the block's ports) names the net it lies on; probes ({name: [[layer, x, y],
...]}, um) name nets that carry no label, each point on the named metal layer; a net with
neither keeps KLayout's own name ("$" and a number). A net that two different names reach
is reported as an error: the drawing shorts two nets or a probe sits on the wrong one.
Silicon (contacts, diffusion, poly, wells) is not connected here, so a net joined only
through a device is two nets, each named by its own label or probe. Labels in subcells (the
kit's PCells among them) are not read.

tests/test_layout_carve_mux4_wires.py checks the counter on a synthetic layout with known
answers; tests/test_layout_ffe_driver_cuts.py and test_layout_carve_mux4_wires.py run it on
the drawn blocks through run(), which calls this file under KLayout's Python ($PYTHON_EXE).
"""
import argparse
import json
import os
import subprocess
import sys

# (layer, datatype) of the kit's metals and vias (ffe_driver_kit.L), bottom to top
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
VIAS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]
# the cuts' spacing per level (ffe_driver_kit.VIA_RULE): cuts closer than this and a little
# are one array
SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42,
         "TopVia2": 1.06}
TEXT_PURPOSE = 25
LEVELS = [(VIAS[k][0], METALS[k][0], METALS[k + 1][0]) for k in range(len(VIAS))]


class NetConflict(ValueError):
    """Two names reach one net."""


def joints(gds, probes=None):
    """The via joints of the GDS's top cell (see the module's docstring), a list of dicts
    {via, cuts, x, y, landed, net}, in level order."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    li = {}
    for name, (lay, dt) in METALS + VIAS:
        found = ly.find_layer(lay, dt)
        li[name] = found if found is not None else ly.layer(lay, dt)
    # the top cell's own labels on each metal, copied to a layer of their own so that
    # the PCells' texts stay out
    text_li = {}
    for name, (lay, _) in METALS:
        src = ly.find_layer(lay, TEXT_PURPOSE)
        dst = ly.layer(lay, 1000 + TEXT_PURPOSE)
        text_li[name] = dst
        if src is not None:
            for s in top.shapes(src).each():
                if s.is_text():
                    top.shapes(dst).insert(s.text)
    # one flat net per drawn net: the segments' nets are told apart
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layer = {}
    for name, _ in METALS + VIAS:
        layer[name] = l2n.make_layer(li[name], name)
    for name, _ in METALS + VIAS:
        l2n.connect(layer[name])
    for name, _ in METALS:
        txt = l2n.make_text_layer(text_li[name], name + ".text")
        l2n.connect(layer[name], txt)
    for via, lo, hi in LEVELS:
        l2n.connect(layer[lo], layer[via])
        l2n.connect(layer[via], layer[hi])
    l2n.extract_netlist()

    def net_key(net):
        return net.cluster_id if net is not None else None

    names = {}
    for name, points in (probes or {}).items():
        for lay, x, y in points:
            net = l2n.probe_net(layer[lay], db.DPoint(x, y))
            if net is None:
                raise ValueError("probe %s at %s (%.3f, %.3f) lies on no metal"
                                 % (name, lay, x, y))
            key = net_key(net)
            own = net.name or ""
            if own and own != name:
                raise NetConflict("probe %s at %s (%.3f, %.3f) lies on net %s"
                                  % (name, lay, x, y, own))
            if names.get(key, name) != name:
                raise NetConflict("probe %s at %s (%.3f, %.3f) lies on the net named %s"
                                  % (name, lay, x, y, names[key]))
            names[key] = name
    # a net whose metal carries two different labels is named by both: a short
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            if net.name and "," in net.name:
                raise NetConflict("one net carries the labels %s" % net.name)

    def region(name):
        return db.Region(top.begin_shapes_rec(li[name]))

    dbu = ly.dbu
    out = []
    for via, lo, hi in LEVELS:
        cuts = region(via)
        if cuts.is_empty():
            continue
        groups = {}
        for side, metal in (("lo", region(lo).merged()), ("hi", region(hi).merged())):
            for i, poly in enumerate(metal.each()):
                for c in cuts.interacting(db.Region(poly)).each():
                    groups.setdefault(c.bbox().center().to_s(), {})[side] = i
        by_pair = {}
        for c in cuts.each():
            g = groups.get(c.bbox().center().to_s(), {})
            by_pair.setdefault((g.get("lo", -1), g.get("hi", -1)), db.Region()).insert(c)
        grow = int(round((SPACE[via] / 2 + 0.01) / dbu))
        for (ilo, ihi), reg in by_pair.items():
            for cl in reg.sized(grow).merged().each():
                inside = reg.interacting(db.Region(cl))
                b = cl.bbox()
                first = next(iter(inside.each())).bbox().center()
                net = l2n.probe_net(layer[via], db.DPoint(first.x * dbu, first.y * dbu))
                key = net_key(net)
                if key in names:
                    net_name = names[key]
                elif net is not None:
                    net_name = net.name or net.expanded_name()
                else:
                    net_name = None
                out.append({"via": via, "cuts": inside.count(),
                            "x": round(b.center().x * dbu, 3), "y": round(b.center().y * dbu, 3),
                            "landed": ilo >= 0 and ihi >= 0, "net": net_name})
    return out


def run(gds, probes=None, python=None, timeout=600):
    """joints() of the GDS, computed by this file under KLayout's Python (python, or
    $PYTHON_EXE): callable from an interpreter that has no klayout module."""
    exe = python or os.environ.get("PYTHON_EXE")
    if not exe:
        raise RuntimeError("PYTHON_EXE is not set: the GDS is read with KLayout's Python module")
    cmd = [exe, os.path.abspath(__file__), str(gds)]
    if probes is not None:
        cmd += ["--probes", "-"]
    got = subprocess.run(cmd, input=json.dumps(probes) if probes is not None else None,
                         capture_output=True, text=True, timeout=timeout)
    if got.returncode:
        raise RuntimeError("via_joints.py %s failed: %s" % (gds, got.stderr.strip()))
    return json.loads(got.stdout)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--probes", help="JSON file of {net: [[layer, x, y], ...]}; - for stdin")
    args = ap.parse_args(argv)
    probes = None
    if args.probes == "-":
        probes = json.load(sys.stdin)
    elif args.probes:
        with open(args.probes) as f:
            probes = json.load(f)
    try:
        found = joints(args.gds, probes)
    except ValueError as e:        # a short, or a probe off its net
        sys.exit("via_joints: %s" % e)
    json.dump(found, sys.stdout)
    print()


if __name__ == "__main__":
    main()
