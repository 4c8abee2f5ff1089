# carve_mux4 layout: the 22 um MIM's top plate is drawn inside the MIM

Seen: the kit's DRC deck (run_drc.py --run_mode=flat --no_density on build/gds/carve_mux4.gds)
gave four TM1.b (TopMetal1 spacing) errors at y -72.29 and -72.1, one at each CWB: the
TopMetal1 tab that takes the window line wk off CWBk's top plate started 0.1 um inside
the MIM's edge (y -72.1) and did not meet the plate.

Cause: the kit's cmim PCell draws its TopMetal1 plate at a size-dependent inset: 0.04 um
outside the MIM at w = l = 10 um, 0.06 um at 15 um, but 0.29 um inside at 22 um and
0.4 um inside at 26 um (read from the PCells' per-layer boxes, KLayout, SG13_dev). The
tab assumed the 10 um case. Besides the spacing errors, the window nets would have been
left off their bypass capacitors, which LVS would have reported as an open MIM.

Fix: the tab starts 1 um inside the MIM (y Y_CWB + 21.0); the data tiles' tabs (26 um
MIMs) already started 1 um inside. DRC clean afterwards, LVS matched (signoff run
signoff/carve.toml --only drc,lvs,pex).
