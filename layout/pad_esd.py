#!/usr/bin/env python3
"""pad_esd layout: one driver output pad of Quad-Carve with the kit's 2 kV ESD diodes.

Run: $PYTHON_EXE layout/pad_esd.py build/gds/pad_esd.gds   ($PYTHON_EXE has the klayout
module; the kit's PCell library SG13_dev is loaded from $PDK_ROOT; about 2 s). Writes one
top cell, pad_esd, 90 x 117.7 um (10,593 um2).

What it draws (all coordinates hand-written, in um, pad centre at 0, 0):
- the kit's bondpad PCell, square, PAD_SIZE = 70 um: TopMetal2 plate over the PCell's own
  rings of TopMetal1 down to Metal3, passivation opening 65.8 um;
- the kit's esd PCells diodevdd_2kv (D1, pad to vcc, left) and diodevss_2kv (D2, vss to
  pad, right), each turned by 270 degrees so that its PAD pin (Metal2) faces the pad. Their
  own guard rings are the ties the kit wants: D1's p+ ring ties the substrate to vss, D2's
  n+ ring in NWell ties to vcc and its inner p+ ring to vss. Their Activ lies 11.5 um below
  the passivation opening (recommended rule Pad.d1R: 11.2 um); no device under the pad;
- the metal: a Metal3 strap from 2 um inside the pad's lower edge down over both PAD pins,
  with a Via2 array on each pin; under the diodes a vcc rail and, below it, a vss rail on
  Metal3, fed by Metal2 drops from D1's VDD pin and D2's VSS pin (Via2 arrays in the rail)
  and by Metal1 stubs at the diodes' ring ends (D1's ring: vss, left end; D2's ring: vcc,
  right end), Via1 to a Metal2 drop and Via2 into the rail.

Pad size: the pad plate, its rings and the strap are the pad net's capacitance (Magic's
extraction: 117.3 fF to vss, 13.9 fF to vcc). With the two diodes (48.8 fF at tt) they make
180.0 fF per side at tt, against the specification's 180 fF; the kit's default 80 um pad gave
197.6 fF. 70 um was chosen from runs at 66, 68, 70 and 72 um (173.2, 176.6, 180.0, 183.5 fF
at tt; layout/pad_esd_extract.py, then benches/pad_esd_ac.py --netlist). The opening is
well over the 30 um that bonding needs (recommended rule Pad.aR).

Metal against the kit's DC current density (the kit's technology LEF, DCCURRENTDENSITY
AVERAGE: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um;
Via1 to Via4 0.4 mA a cut). The pad carries the driver's DC, up to 17.5 mA, from the pad plate
into the pad net over the Metal3 strap, 63.6 um across the current (127 mA) and at the pad's
edge, where the level above joins the pad net, 70 um of every ring metal. The diodes carry
leakage in operation and the ESD pulse (2 kV HBM: about 1.3 A peak, 150 ns), for which the
kit gives no current density; every path of the pulse is at least as wide as the kit's own pins
of the 2 kV cells, which the kit rates for it: each 21.6 um PAD pin under the strap with 315
Via2 cuts (126 mA DC); the vcc and vss drops 29.6 um wide (the length of the pins) with 1,281
Via2 cuts each into the rail; rails RAIL_W = 10 um of Metal3 (20 mA DC); ring stubs along the
ring's whole 9.7 um side, 160 Via1 and 168 Via2 cuts each.

Ports, labelled on metal in the top cell: pad (TopMetal2 text at the pad's centre; the level
above joins the pad net at the pad's sides, on any metal from Metal3 to TopMetal2), vcc (Metal3
text on the upper rail), vss (Metal3 text on the lower rail). The rails run the whole width
of the cell, from x = -45 to 45 um, for the level above to join at either end.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")

PAD_SIZE = 70.0          # um, square bondpad (TopMetal2 plate)
PAD_BOTTOM_METAL = "3"   # the PCell's lowest ring metal
STRAP_W = 63.6           # um, Metal3 strap from the pad to the PAD pins (x from -31.8 to 31.8)
RAIL_W = 10.0            # um, Metal3 vcc and vss rails
RAIL_X = 45.0            # um, the rails' half length

# layers (GDS layer, datatype)
M1, M2, M3 = (8, 0), (10, 0), (30, 0)
V1, V2 = (19, 0), (29, 0)
TEXT = {"M3": (30, 25), "TM2": (134, 25)}

# Via1 / Via2: 0.19 um cuts, 0.29 um apart in arrays over 3 x 3 (V1.b1, V2.b1), enclosed
# 0.05 um by metal on every side (the endcap rules M1.c1 / M2.c1 / M3.c1) plus margin.
CUT, SPACE, ENCLOSE = 0.19, 0.29, 0.1

# D1 and D2 origins (turned by 270 degrees: cell x runs down, cell y runs right). Their Activ
# starts 0.42 um below the origin; the passivation opening ends 2.1 um inside the pad's edge.
PAD_TO_ACTIV = 11.5      # um, Pad.d1R asks 11.2
DIODE_Y = round((0.42 - (PAD_SIZE / 2 - 2.1 + PAD_TO_ACTIV)) / 0.005) * 0.005
D1_X = -39.5
D2_X = 2.5


def need_klayout():
    if not KLAYOUT_TECH.is_dir():
        sys.exit(f"pad_esd.py: the kit's KLayout folder {KLAYOUT_TECH} is missing (set PDK_ROOT)")
    sys.path.insert(0, str(KLAYOUT_TECH / "python"))
    sys.path.insert(0, str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    return db


def build(db):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pad_esd")
    um = lambda v: int(round(v * 1000))  # noqa: E731

    def layer(spec):
        return layout.layer(*spec)

    def box(spec, x1, y1, x2, y2):
        top.shapes(layer(spec)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def vias(spec, x1, y1, x2, y2):
        """An array of cuts filling the box less ENCLOSE on each side, centred; returns the count."""
        pitch = CUT + SPACE
        nx = int((x2 - x1 - 2 * ENCLOSE + SPACE) // pitch)
        ny = int((y2 - y1 - 2 * ENCLOSE + SPACE) // pitch)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a via in {x1, y1, x2, y2}")
        x0 = (x1 + x2) / 2 - (nx * pitch - SPACE) / 2
        y0 = (y1 + y2) / 2 - (ny * pitch - SPACE) / 2
        # cut corners on the 5 nm grid
        x0, y0 = round(x0 / 0.005) * 0.005, round(y0 / 0.005) * 0.005
        cell = layout.create_cell(f"via_{spec[0]}_{nx}x{ny}_{len(list(top.each_inst()))}")
        cell.shapes(layer(spec)).insert(db.Box(0, 0, um(CUT), um(CUT)))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(y0)),
                                    db.Vector(um(pitch), 0), db.Vector(0, um(pitch)), nx, ny))
        return nx * ny

    def label(spec, text, x, y):
        top.shapes(layer(spec)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(name, params, x, y, rot=0):
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {name} {params} did not come out")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, False, um(x), um(y))))
        return cell

    # the pad
    place("bondpad", {"shape": "square", "diameter": f"{PAD_SIZE}u", "bottomMetal": PAD_BOTTOM_METAL}, 0, 0)
    # the diodes, PAD pins up (rotation code 3: 270 degrees)
    d1 = place("esd", {"model": "diodevdd_2kv"}, D1_X, DIODE_Y, 3)
    d2 = place("esd", {"model": "diodevss_2kv"}, D2_X, DIODE_Y, 3)

    # the PCells' Metal2 pin boxes (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/esd_code.py),
    # turned: cell x1..x2, y1..y2 -> x = origin + y, y = origin - x
    def turned(ox, x1, y1, x2, y2):
        return ox + y1, DIODE_Y - x2, ox + y2, DIODE_Y - x1

    d1_pad = turned(D1_X, -2.12, 7.755, 1.48, 29.315)
    d1_vdd = turned(D1_X, 7.34, 3.735, 10.94, 33.335)
    d2_pad = turned(D2_X, -2.08, 7.745, 1.52, 29.305)
    d2_vss = turned(D2_X, 7.38, 3.725, 10.98, 33.325)
    for cell, ox, wanted in ((d1, D1_X, (d1_pad, d1_vdd)), (d2, D2_X, (d2_pad, d2_vss))):
        turn = db.DTrans(3, False, ox, DIODE_Y)
        drawn = {tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top))
                 for b in (turn * shape.dbbox() for shape in cell.shapes(layer((10, 2))).each())}
        if missing := [w for w in wanted if tuple(round(v, 3) for v in w) not in drawn]:
            raise RuntimeError(f"the kit's {cell.name} no longer has its Metal2 pins at {missing}: redraw the metal")
    ring_lo, ring_hi = DIODE_Y - 9.72, DIODE_Y  # the diodes' outer Metal1 ring, turned

    # pad net: Metal3 strap from inside the pad's ring down over both PAD pins
    half = PAD_SIZE / 2
    strap_bottom = min(d1_pad[1], d2_pad[1])
    box(M3, -STRAP_W / 2, strap_bottom, STRAP_W / 2, -half + 2.0)
    cuts = {"pad": vias(V2, *d1_pad) + vias(V2, *d2_pad)}

    # rails
    vcc_top = ring_lo - 3.0 - 3.0  # below the diodes' pins (at ring_lo - 1.26) with room
    vcc = (-RAIL_X, vcc_top - RAIL_W, RAIL_X, vcc_top)
    vss = (-RAIL_X, vcc[1] - 3.0 - RAIL_W, RAIL_X, vcc[1] - 3.0)
    box(M3, *vcc)
    box(M3, *vss)

    # vcc: D1's VDD pin dropped on Metal2 to the vcc rail
    box(M2, d1_vdd[0], vcc[1], d1_vdd[2], d1_vdd[3])
    cuts["vcc"] = vias(V2, d1_vdd[0], vcc[1], d1_vdd[2], vcc[3])
    # vss: D2's VSS pin dropped on Metal2 under the vcc rail to the vss rail
    box(M2, d2_vss[0], vss[1], d2_vss[2], d2_vss[3])
    cuts["vss"] = vias(V2, d2_vss[0], vss[1], d2_vss[2], vss[3])

    # ring ends: D1's ring (vss) at its left end, D2's ring (vcc) at its right end
    stub = 4.5
    left = D1_X - stub
    box(M1, left, ring_lo, D1_X + 0.5, ring_hi)
    box(M2, left, vss[1], D1_X - 0.5, ring_hi)
    cuts["vss"] += vias(V1, left, ring_lo, D1_X - 0.5, ring_hi)
    cuts["vss"] += vias(V2, left, vss[1], D1_X - 0.5, vss[3])
    right = D2_X + 37.05
    box(M1, right - 0.5, ring_lo, right + stub, ring_hi)
    box(M2, right + 0.5, vcc[1], right + stub, ring_hi)
    cuts["vcc"] += vias(V1, right + 0.5, ring_lo, right + stub, ring_hi)
    cuts["vcc"] += vias(V2, right + 0.5, vcc[1], right + stub, vcc[3])

    # ports
    label(TEXT["TM2"], "pad", 0, 0)
    label(TEXT["M3"], "vcc", 0, (vcc[1] + vcc[3]) / 2)
    label(TEXT["M3"], "vss", 0, (vss[1] + vss[3]) / 2)
    return layout, top, cuts


def main(argv: list[str]) -> int:
    if len(argv) != 2 or not argv[1].endswith(".gds"):
        print("usage: pad_esd.py OUT.gds", file=sys.stderr)
        return 2
    db = need_klayout()
    layout, top, cuts = build(db)
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"wrote {out}: pad_esd {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2; via cuts " + ", ".join(f"{k} {v}" for k, v in cuts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
