# plot_layout.py: a PNG of the routed qc_logic, rendered by KLayout from the
# flow's final GDS (results/.../6_final.gds, which ORFS streams with the cells'
# own GDS merged in), with the kit platform's layer colours (sg13g2.lyp).
# Run by KLayout's own Python, in batch mode, without a display:
#   klayout -zz -r flow/plot_layout.py -rd gds=RUN/results/ihp-sg13g2/qc_logic/base/6_final.gds \
#       -rd lyp=$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp -rd out=docs/plots/logic_layout.png
# Optional: -rd size=PIXELS (the longer side, 800 by default).
import sys

import pya

for name in ("gds", "lyp", "out"):
    if name not in globals():
        sys.stderr.write(f"plot_layout.py: -rd {name}=... is required\n")
        sys.exit(2)
size = int(globals().get("size", "800"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.box()
if box.width() <= 0 or box.height() <= 0:
    sys.stderr.write(f"plot_layout.py: {gds} has an empty top cell\n")
    sys.exit(1)
if box.width() >= box.height():
    w, h = size, max(1, int(round(size * box.height() / box.width())))
else:
    w, h = max(1, int(round(size * box.width() / box.height()))), size
view.save_image(out, w, h)
print(f"plot_layout.py: wrote {out} ({w} x {h} px) from {gds}")
