#!/usr/bin/env python3
"""A picture of the pad_esd layout, for the docs.

Run: $PYTHON_EXE layout/pad_esd_png.py build/gds/pad_esd.gds docs/plots/pad_esd_layout.png
(KLayout's LayoutView, with the kit's layer colours from libs.tech/klayout/tech/sg13g2.lyp;
about 1 s). Shows the metals, Activ, NWell, the pad opening and the port labels; the via
arrays are left out, as at this scale they only add noise and file size.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

SHOWN = {(1, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (9, 0),
         (30, 25), (134, 25)}
WIDTH, HEIGHT = 640, 820


def main(argv: list[str]) -> int:
    if len(argv) != 3 or not argv[1].endswith(".gds") or not argv[2].endswith(".png"):
        print("usage: pad_esd_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    gds, out = Path(argv[1]), Path(argv[2])
    for need in (lyp, gds):
        if not need.is_file():
            print(f"pad_esd_png: {need} is missing", file=sys.stderr)
            return 1
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, HEIGHT)
    print(f"wrote {out}: {out.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
