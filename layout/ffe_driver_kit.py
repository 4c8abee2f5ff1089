"""Drawing helpers for layout/ffe_driver.py: the kit's layers, its PCell library
(SG13_dev, loaded from $PDK_ROOT), rectangles, via arrays and labels.

Nothing here routes: every shape is placed where the caller says. Via arrays are filled
with the kit's rules kept with margin: Via1 to Via4 cuts 0.19 um at 0.29 um spacing (the
spacing the deck asks of arrays larger than 3 x 3, used for all) and 0.06 um of metal
around; TopVia1 cuts 0.42 um at 0.42 um spacing, 0.42 um of TopMetal1 around.
Coordinates are in um.
"""
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("PDK_ROOT is not set: the IHP SG13G2 kit is needed")
_K = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
if not os.path.isdir(os.path.join(_K, "python", "sg13g2_pycell_lib")):
    sys.exit("no KLayout PCell library of ihp-sg13g2 under %s" % _K)
sys.path.insert(0, os.path.join(_K, "python"))
sys.path.insert(0, os.path.join(_K, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# (layer, datatype) of the kit (sg13g2.lyp): drawing, pin and text purposes
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PIN_PURPOSE, TEXT_PURPOSE = 2, 25

# cut size, cut spacing, metal enclosure (both metals) per via level
VIA_RULE = {
    "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
    "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}


def via_grid(via, x1, y1, x2, y2):
    """(columns, rows) of cuts that Drawing.vias puts in the box; at least one each."""
    size, space, enc = VIA_RULE[via]
    pitch = size + space
    nx = int((abs(x2 - x1) - 2 * enc + space) / pitch + 1e-9)
    ny = int((abs(y2 - y1) - 2 * enc + space) / pitch + 1e-9)
    if nx < 1 or ny < 1:
        raise ValueError("box %.3f x %.3f too small for %s" % (abs(x2 - x1), abs(y2 - y1), via))
    return nx, ny


def via_count(via, x1, y1, x2, y2):
    """Cuts that Drawing.vias puts in the box."""
    nx, ny = via_grid(via, x1, y1, x2, y2)
    return nx * ny


def stack_counts(m_from, m_to, x1, y1, x2, y2):
    """{via: cuts} of Drawing.stack over one box."""
    a, b = METALS.index(m_from), METALS.index(m_to)
    return {VIAS[k]: via_count(VIAS[k], x1, y1, x2, y2) for k in range(a, b)}


class Drawing:
    """One layout with the kit's PCells and the drawing primitives."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self._li = {}
        self._pcells = {}

    def li(self, name, purpose=0):
        key = (name, purpose)
        if key not in self._li:
            lay, dt = L[name]
            self._li[key] = self.ly.layer(lay, dt if purpose == 0 else purpose)
        return self._li[key]

    def pcell(self, name, **params):
        """A kit PCell (library SG13_dev) with string or integer parameters, cached."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                raise RuntimeError("the kit has no PCell %s" % name)
            self._pcells[key] = c
        return self._pcells[key]

    def cell(self, name):
        return self.ly.create_cell(name)

    @staticmethod
    def place(parent, child, x, y, mirror_x=False, rot=0):
        """Place child with its origin at (x, y); mirror_x mirrors about the y axis."""
        if mirror_x:
            t = db.DTrans(db.DTrans.M90, db.DVector(x, y))
        else:
            t = db.DTrans(rot, False, db.DVector(x, y))
        parent.insert(db.DCellInstArray(child.cell_index(), t))

    def rect(self, cell, layer, x1, y1, x2, y2, purpose=0):
        cell.shapes(self.li(layer, purpose)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, cell, via, x1, y1, x2, y2, metals=True):
        """Fill the box with cuts of one via level; draw both metals over the box."""
        size, space, enc = VIA_RULE[via]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        pitch = size + space
        nx, ny = via_grid(via, x1, y1, x2, y2)
        # centre the array in the box, on the 5 nm grid
        ox = round((x1 + x2 - (nx * pitch - space)) / 2 / 0.005) * 0.005
        oy = round((y1 + y2 - (ny * pitch - space)) / 2 / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                self.rect(cell, via, ox + i * pitch, oy + j * pitch,
                          ox + i * pitch + size, oy + j * pitch + size)
        if metals:
            k = VIAS.index(via)
            self.rect(cell, METALS[k], x1, y1, x2, y2)
            self.rect(cell, METALS[k + 1], x1, y1, x2, y2)
        return nx * ny

    def stack(self, cell, m_from, m_to, x1, y1, x2, y2):
        """Via arrays from metal m_from up to m_to (names), all over one box."""
        a, b = METALS.index(m_from), METALS.index(m_to)
        n = []
        for k in range(a, b):
            n.append(self.vias(cell, VIAS[k], x1, y1, x2, y2))
        return n

    def label(self, cell, layer, text, x1, y1, x2, y2):
        """A port: pin shape and text on the metal's pin and text purposes, over metal."""
        self.rect(cell, layer, x1, y1, x2, y2)
        self.rect(cell, layer, x1, y1, x2, y2, purpose=PIN_PURPOSE)
        t = db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        cell.shapes(self.li(layer, TEXT_PURPOSE)).insert(t)
