"""One segment of ffe_driver, drawn once as cell ffe_seg and stepped sixteen times at 17 um
by layout/ffe_driver.py. Coordinates in um; x = 0 is the block's axis of symmetry, y = 0 the
emitter line of the output pairs. Two parts side by side (see the floor plan and the reason
in layout/ffe_driver.py):

pair part, x -46 .. 46, y -12.25 .. 4.45:
  pairs   y -2.1 .. 3.95   QAB QMA | QMB QAA (npn13G2 Nx=1 at x -10.8 -3.6 | 3.6 10.8;
                           the txp side is the mirror image of the txn side); collector
                           straps (Metal3) at y 2.45 .. 3.2, 1.68 um above the ea bar, and
                           the collector stacks to the rails at |x| 5.95 .. 8.05 (4 TopVia1,
                           2 TopVia2 a side); base stubs (Metal3, y -2.1 .. -1.35) inwards
                           to the main buses (Metal4, |x| 1.6 .. 2.4), outwards to the pre
                           and post buses (|x| 12.0 .. 12.6, 13.3 .. 13.9): no bus crosses
                           a collector strap
  switch  y -11 .. -2.7    MSM (x -3.47 .. 3.47) and MSA (5.5 .. 12.44), hv nmos 8 x 5 um;
                           latch and inverter at x 14.3 .. 24.7; gate MIMs CKM, CKA at |x| 26..36
  tc      y -12.25 .. -11.25  Metal2 from the switches' source plate to the riser at x 54.5
tail part, cell ffe_seg_tail drawn at the band coordinates below and placed at
(DX_T, DY_T) = (94, 14.3), so x 48 .. 140, y -10.25 .. 4.25:
  tails   y -17.25 .. -10  QTA QTB QTC (npn13G2V Nx = 8, 8, 6) side by side, x -35.5 .. 34.2
  RE      y -24.55 .. -18  22 rppd units at 1.4 um pitch, the vss strap and its substrate ties

Every wire that carries a whole tail's current (tc, te, em, ea and the collector straps)
is at least 0.65 um of Metal2 or Metal3 (2 mA/um in the kit's technology LEF: 1.3 mA
against about 1.12 mA at ff_cold) with at least two cuts per via level, four where the
via is Via1 to Via4 (0.4 mA a cut); the switches' strips carry a quarter of it each; the
figures are in the header of layout/ffe_driver.py. The boxes that layout/ffe_driver_wires.py
counts cuts in (COL_STACK, COL_TV1, COL_TV2, BASE_VIA_Y, base_via_box) are the ones
drawn.
"""

# band coordinates
YP = 0.0            # pair emitters
YS = -9.0           # switch active bottom (active YS .. YS + 5)
YT = YS - 8.25      # tail origin (npn13G2V cell 7.2 um tall)
YR = YT - 5.0       # RE origin (body YR .. YR + 3.62)
VSS_BAR = (YR - 2.3, YR - 0.13)
# the tail part (tails, RE, vss strap: cell ffe_seg_tail, drawn at the coordinates
# above) sits beside the pairs and switches, shifted by (DX_T, DY_T)
DX_T, DY_T = 94.0, 14.3
TC_LINE = (-12.25, -11.25)   # tc on Metal2 from the switches' source combs to the riser
TC_RISER = (DX_T - 39.5, DX_T - 38.5)
SEG_BOT = TC_LINE[0]         # lowest shape of the segment
PITCH = 17.0        # segment pitch in y
HALF_W = 46.0       # the pair and switch part spans x -46 .. 46 (rails included)

# pair columns: name, x, mirrored, collector net side
PX_M, PX_A = 3.6, 10.8
# the collector straps (Metal3) 1.68 um above the ea bar (Metal3, y -0.785 .. 0.77)
COL_STRAP = (2.45, 3.2)
EA_BAR = (-0.4, 0.4)         # the ea bar between the alternate pair's emitters
EA_STRAP = (8.6, 9.4)        # ea down to MSA's drain comb
PAIRS = [("QAB", -PX_A, False), ("QMA", -PX_M, False), ("QMB", PX_M, True), ("QAA", PX_A, True)]
# M4 base buses of the top cell: net -> (x1, x2)
BUS_CX = {"lpren": -13.6, "lpostn": -12.3, "lmainp": -2.0,
          "lmainn": 2.0, "lpostp": 12.3, "lprep": 13.6}
# width over the segment stack (BUS) and from the coupling MIM's tab up to the stack
# (BUS_FEED, where the pre and post buses cross the other taps' MIM plates)
BUS_W = {"lmainp": 0.8, "lmainn": 0.8, "lpostp": 0.6, "lpostn": 0.6, "lprep": 0.6,
         "lpren": 0.6}
BUS_FEED_W = dict(BUS_W)
BUS = {n: (round(x - BUS_W[n] / 2, 3), round(x + BUS_W[n] / 2, 3)) for n, x in BUS_CX.items()}
BUS_FEED = {n: (round(x - BUS_FEED_W[n] / 2, 3), round(x + BUS_FEED_W[n] / 2, 3))
            for n, x in BUS_CX.items()}
# the pairs' base stubs (Metal3, y BASE_Y): main_stub() and alt_stub() give their x; the
# Via3 onto the bus over BASE_VIA_Y, 0.05 um below the stub, so that two rows of cuts fit
BASE_Y = (-2.1, -1.35)
BASE_VIA_Y = (-2.15, -1.35)
# TopMetal2 output rails of the top cell
RAIL_TXN = (-8.0, -6.0)
RAIL_TXP = (6.0, 8.0)
# vertical rails of the top cell (Metal4, TopMetal2)
RAIL_VB = (-42.0, -41.0)
RAIL_VDD = (39.0, 40.0)
RAIL_VGH = (41.0, 42.0)
RAIL_VSS_L = (-46.0, -43.0)
RAIL_VSS_R = (43.0, 46.0)
# the tail part's rails in the segment's coordinates: vb (Metal4), vss (TopMetal2)
RAIL_VB_T = (RAIL_VB[0] + DX_T, RAIL_VB[1] + DX_T)
RAIL_VSS_M = (RAIL_VSS_R[0], RAIL_VSS_L[1] + DX_T)   # one rail over both vss stacks
RAIL_VSS_T = (RAIL_VSS_R[0] + DX_T, RAIL_VSS_R[1] + DX_T)
# the tc strip across the tails' collectors (Metal2), in the segment's coordinates
TC_STRIP = (YT + 5.1 + DY_T, YT + 5.75 + DY_T)
# the collector stack of each side, txp side (mirrored for txn): Via3 and Via4 over
# COL_STACK, TopVia1 over COL_TV1, TopVia2 over COL_TV2 (x1, y1, x2, y2)
COL_STACK = (6.0, 2.0, 8.0, 3.95)
COL_TV1 = (5.95, 1.85, 8.05, 3.95)     # 2 x 2 cuts
COL_TV2 = (5.95, 0.0, 8.05, 3.95)      # 1 x 2 cuts, TopMetal1 under the rail
# TopVia2 of the vss stacks: 3 um rails take one 0.9 um cut across, so each stack's
# TopMetal1 runs 3.9 um along its rail for two cuts
VSS_TV2_H = 3.9
# the code input t leaves the segment on Metal3 at the right edge
T_PORT = (44.0, YS + 4.4, 46.0, YS + 4.8)

TAILS = [("QTA", 8, -35.5), ("QTB", 8, -10.38), ("QTC", 6, 14.74)]
LATCH_X = (15.5, 18.5, 22.0)   # the latch's columns: MLM MKM, MLA MKA, the inverter
RE_N, RE_X0, RE_PITCH = 22, -14.95, 1.4
SW_FINGER = 4.0          # the switches' finger width: 8 x 4 um = 32 um


def net_probes(k, y0):
    """A point on the metal of each of segment k's own nets (the segment placed at y0), for
    naming them in an extraction of the metal stack (layout/via_joints.py): {net: [layer,
    x, y]}. The code input (a port) is labelled in the top cell."""
    xa, xb, xc = LATCH_X
    return {
        "em%d" % k: ["Metal2", 0.0, y0 + (YS + 6.0) / 2],          # the strap down to MSM
        "ea%d" % k: ["Metal3", sum(EA_STRAP) / 2, y0 + (YS + 5.5) / 2],
        "tc%d" % k: ["Metal2", (12.44 + TC_RISER[0]) / 2, y0 + sum(TC_LINE) / 2],
        "te%d" % k: ["Metal2", DX_T, y0 + DY_T + YT + 3.6],        # te across the tails
        "gm%d" % k: ["Metal3", -20.0, y0 + YS - 0.48],             # the gm track
        "ga%d" % k: ["Metal1", (xc + 32.0) / 2, y0 + YS - 0.39],   # the ga track
        "tb%d" % k: ["Metal2", xc + 0.66, y0 + YS + 3.0],          # TBV
    }


def _mos_strips(x0, ng, pitch):
    """x centres of the source/drain Metal1 strips of a kit MOS PCell placed at x0."""
    return [x0 + 0.15 + pitch * i for i in range(ng + 1)]


def _gate_pad(d, c, xc, y_edge, up, poly_w=0.42):
    """A contacted GatPoly pad on a gate finger's end: xc the finger centre, y_edge the
    end of the finger's poly, up = True for a pad above it. Returns the Metal1 pad box."""
    h = 0.58
    y1, y2 = (y_edge, y_edge + h) if up else (y_edge - h, y_edge)
    d.rect(c, "GatPoly", xc - poly_w / 2, y1, xc + poly_w / 2, y2)
    cy = (y1 + y2) / 2
    d.rect(c, "Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
    m1 = (xc - 0.18, cy - 0.18, xc + 0.18, cy + 0.18)
    d.rect(c, "Metal1", *m1)
    return m1


def _side_gate(d, c, gx1, gx2, y1, y2, pad_x):
    """A GatPoly stub from a finger end (gx1..gx2, y1..y2) sideways to a contacted pad
    centred at pad_x. Returns the Metal1 pad box."""
    d.rect(c, "GatPoly", min(gx1, pad_x - 0.21), y1, max(gx2, pad_x + 0.21), y2)
    cy = (y1 + y2) / 2
    d.rect(c, "Cont", pad_x - 0.08, cy - 0.08, pad_x + 0.08, cy + 0.08)
    m1 = (pad_x - 0.18, cy - 0.18, pad_x + 0.18, cy + 0.18)
    d.rect(c, "Metal1", *m1)
    return m1


def _via12(d, c, x1, y1, x2, y2):
    d.vias(c, "Via1", x1, y1, x2, y2)


def _via123(d, c, x1, y1, x2, y2):
    d.stack(c, "Metal1", "Metal3", x1, y1, x2, y2)


def switch(d, c, x0, drain_net_y, name):
    """hv nmos w 32 um l 0.45 um ng 8 (SW_FINGER um fingers) at (x0, YS): odd strips
    (drains) strapped on Metal2 up to a comb at YS+5.5 .. YS+6.3, even strips (sources)
    down to a comb at YS-2 .. YS-1.2, the eight gates joined by a GatPoly bar under the
    active. Returns the gate bar's ends."""
    f = SW_FINGER
    d.place(c, d.pcell("nmosHV", w="%gu" % (8 * f), l="0.45u", ng=8), x0, YS)
    xs = _mos_strips(x0, 8, 0.83)
    for i, x in enumerate(xs):
        d.rect(c, "Metal1", x - 0.13, YS, x + 0.13, YS + f)
        d.vias(c, "Via1", x - 0.155, YS + 0.25, x + 0.155, YS + f - 0.25, metals=False)
        d.rect(c, "Metal2", x - 0.155, YS + 0.25, x + 0.155, YS + f - 0.25)
        if i % 2:   # drain
            d.rect(c, "Metal2", x - 0.155, YS + f - 0.25, x + 0.155, YS + 5.5)
        else:       # source
            d.rect(c, "Metal2", x - 0.155, YS - 1.2, x + 0.155, YS + 0.25)
    d.rect(c, "Metal2", x0, YS + 5.5, x0 + 6.94, YS + 6.3)      # drain comb
    # gate bar under the active, over all eight fingers
    d.rect(c, "GatPoly", x0 + 0.34, YS - 0.6, x0 + 6.6, YS - 0.18)
    return (x0 + 0.34, x0 + 6.6)


def segment(d):
    c = d.cell("ffe_seg")
    npn = d.pcell("npn13G2", Nx=1)
    # ------------------------------------------------------------------ pairs
    for name, x, mir in PAIRS:
        d.place(c, npn, x, YP, mirror_x=mir)
        # collector: Metal1 widened upwards, to Metal3
        d.rect(c, "Metal1", x - 0.925, 1.01, x + 0.925, COL_STRAP[1])
        d.stack(c, "Metal1", "Metal3", x - 0.925, COL_STRAP[0], x + 0.925, COL_STRAP[1])
        # base: Metal1 widened downwards, to a Metal3 stub
        d.rect(c, "Metal1", x - 0.975, -2.1, x + 0.975, -1.02)
        d.stack(c, "Metal1", "Metal3", x - 0.925, -2.1, x + 0.925, -1.35)
    # collector straps per side (Metal3, 0.75 um) and the stacks up to the TopMetal2 rails
    d.rect(c, "Metal3", -PX_A - 0.925, COL_STRAP[0], -PX_M + 0.925, COL_STRAP[1])
    d.rect(c, "Metal3", PX_M - 0.925, COL_STRAP[0], PX_A + 0.925, COL_STRAP[1])
    for m in (1, -1):
        col_stack(d, c, m)
    # base stubs: the main pairs' run inwards onto their buses here; the top cell draws
    # the alternate pairs' out to the bus its segment uses (alt_stub), with its Via3
    for n, m in (("lmainp", -1), ("lmainn", 1)):
        x1, x2 = main_stub(m)
        d.rect(c, "Metal3", x1, BASE_Y[0], x2, BASE_Y[1])
        d.vias(c, "Via3", *base_via_box(n, (x1, x2), 0.0))
    # em: the main pair's emitters joined on Metal2, strapped down to MSM's drain comb
    d.rect(c, "Metal2", -PX_M - 0.925, -0.785, PX_M + 0.925, 0.77)
    d.rect(c, "Metal2", -0.5, YS + 6.0, 0.5, 0.0)
    # ea: the alternate pair's emitters on Metal3 across, strapped down to MSA's comb
    for x in (-PX_A, PX_A):
        d.vias(c, "Via2", x - 0.925, -0.785, x + 0.925, 0.77)
    # between the emitters a 0.8 um bar (1.6 mA), and the strap down beside the txp
    # rail (x 8.6 .. 9.4), not under it
    d.rect(c, "Metal3", -PX_A - 0.925, EA_BAR[0], PX_A + 0.925, EA_BAR[1])
    d.rect(c, "Metal3", EA_STRAP[0], YS + 5.5, EA_STRAP[1], 0.0)
    d.vias(c, "Via2", EA_STRAP[0], YS + 5.5, EA_STRAP[1], YS + 6.3)
    # ------------------------------------------------------------------ switches
    gm_bar = switch(d, c, -3.47, None, "MSM")
    ga_bar = switch(d, c, 5.5, None, "MSA")
    # MSM gate pad right of MSM, MSA gate pad right of MSA
    gm_pad = _side_gate(d, c, gm_bar[0], gm_bar[1], YS - 0.6, YS - 0.18, 4.07)
    ga_pad = _side_gate(d, c, ga_bar[0], ga_bar[1], YS - 0.6, YS - 0.18, 13.04)
    # tc: both source combs are one Metal2 plate, carried on TC_LINE to the riser at
    # the tail part's left end and onto the tails' collector strap there
    d.rect(c, "Metal2", -3.47, TC_LINE[0], 12.44, YS - 1.2)
    d.rect(c, "Metal2", 12.44, TC_LINE[0], TC_RISER[1], TC_LINE[1])
    ytc = (YT + 5.1 + DY_T, YT + 5.75 + DY_T)
    d.rect(c, "Metal2", TC_RISER[0], TC_LINE[0], TC_RISER[1], ytc[1])
    d.rect(c, "Metal2", TC_RISER[0], ytc[0], TAILS[0][2] + 2.7 + DX_T, ytc[1])
    # ------------------------------------------------------------------ tail part
    d.place(c, tail_part(d), DX_T, DY_T)
    # ------------------------------------------------------------------ latch
    latch(d, c, gm_pad, ga_pad)
    return c


def main_stub(m):
    """x extent of the main pair's Metal3 base stub, txp side for m = 1: from the bus
    (inside the pair, clear of the collector strap) out over the pair's own stack."""
    bus = BUS["lmainn"]
    a, b = bus[0], PX_M + 0.925
    return (a, b) if m > 0 else (-b, -a)


def alt_stub(k, m):
    """x extent of the alternate pair's Metal3 base stub in segment k, txp side for m = 1:
    the pair's own stack out to its tap's bus (pre for k < 8, post otherwise), beyond
    the collector strap's end."""
    bus = BUS["lprep"] if k < 8 else BUS["lpostp"]
    a, b = PX_A - 0.925, bus[1]
    return (a, b) if m > 0 else (-b, -a)


def base_via_box(net, stub_x, y0):
    """The Via3 box joining a base stub (Metal3 over x stub_x, y BASE_Y + y0) to its bus:
    the bus's width by BASE_VIA_Y, two rows of cuts (Drawing.vias draws the stub's Metal3
    over it)."""
    x1, x2 = BUS[net]
    a, b = max(x1, stub_x[0]), min(x2, stub_x[1])
    if b - a < 0.31:
        raise ValueError("%s: the stub meets the bus over %.3f um only" % (net, b - a))
    return (a, y0 + BASE_VIA_Y[0], b, y0 + BASE_VIA_Y[1])


def _mx(box, m):
    """A box (x1, y1, x2, y2) of the txp side, mirrored to the txn side for m = -1."""
    x1, y1, x2, y2 = box
    return (x1, y1, x2, y2) if m > 0 else (-x2, y1, -x1, y2)


def col_stack(d, c, m):
    """The collector stack from the Metal3 strap up to the TopMetal2 rail, txp side for
    m = 1, txn side for m = -1: Via3, Via4 over COL_STACK, TopVia1 over COL_TV1, TopVia2
    over COL_TV2."""
    d.stack(c, "Metal3", "Metal5", *_mx(COL_STACK, m))
    d.vias(c, "TopVia1", *_mx(COL_TV1, m))
    # TopMetal1 over the whole box, the cuts centred under the 2 um rail (0.55 um of
    # TopMetal2 each side): no TopMetal2 drawn here, so the rail keeps its straight edge
    x1, y1, x2, y2 = _mx(COL_TV2, m)
    d.rect(c, "TopMetal1", x1, y1, x2, y2)
    d.vias(c, "TopVia2", x1, y1, x2, y2, metals=False)


def tail_part(d):
    """Tails QTA QTB QTC, the 22 RE units and the vss strap, at the band coordinates above;
    the segment places it beside the pairs."""
    c = d.cell("ffe_seg_tail")
    # ------------------------------------------------------------------ tails
    for name, nx, x0 in TAILS:
        cell = d.pcell("npn13G2V", Nx=nx)
        d.place(c, cell, x0, YT)
        w = 7.74 + (nx - 1) * 2.34
        # collector strip to Metal2
        d.vias(c, "Via1", x0 + 2.7, YT + 5.1, x0 + w - 2.7, YT + 5.75)
    xl, xr = TAILS[0][2], TAILS[-1][2] + 7.74 + (TAILS[-1][1] - 1) * 2.34
    d.rect(c, "Metal2", xl + 2.7, YT + 5.1, xr - 2.7, YT + 5.75)      # tc across the tails
    d.rect(c, "Metal2", xl + 2.7, YT + 2.82, xr - 2.7, YT + 4.38)     # te across the tails
    d.rect(c, "Metal1", RAIL_VB[0] + 0.1, YT + 1.45, xr - 3.345, YT + 2.1)  # vb across
    d.stack(c, "Metal1", "Metal4", RAIL_VB[0], YT + 1.45, RAIL_VB[1], YT + 2.1)
    # ------------------------------------------------------------------ RE
    rppd = d.pcell("rppd", w="0.5u", l="3.62u", b=0)
    for j in range(RE_N):
        d.place(c, rppd, RE_X0 + RE_PITCH * j, YR)
    xe = RE_X0 + RE_PITCH * (RE_N - 1) + 0.5
    d.rect(c, "Metal1", RE_X0, YR + 3.75, xe, YR + 4.25)
    d.vias(c, "Via1", RE_X0, YR + 3.75, xe, YR + 4.25)
    d.rect(c, "Metal2", RE_X0, YR + 3.75, xe, YT + 4.38)               # te plate
    # vss strap under the RE units, with substrate ties
    d.rect(c, "Metal1", -HALF_W, VSS_BAR[0], HALF_W, VSS_BAR[1])
    tap = d.pcell("ptap1", w="1u", l="1u")
    x = -44.0
    while x < 44.0:
        d.place(c, tap, x, YR - 2.25)
        x += 4.0
    for rx in (RAIL_VSS_L, RAIL_VSS_R):
        d.stack(c, "Metal1", "TopMetal1", rx[0], VSS_BAR[0], rx[1], VSS_BAR[1])
        d.vias(c, "TopVia2", rx[0], VSS_BAR[1] - VSS_TV2_H, rx[1], VSS_BAR[1])
    return c


def latch(d, c, gm_pad, ga_pad):
    """Cross-coupled hv latch on vgh (MLM MLA nmos 8 / 0.45 um, MKM MKA pmos 1 / 0.45 um),
    lv inverter (MINN 0.5 / 0.13, MINP 1 / 0.13 um), gate MIMs CKM (gm) and CKA (ga)."""
    XA, XB, XC = LATCH_X
    yn, yp = YS + 1.0, YS + 11.0           # nmos -8 .. 0, hv pmos 2 .. 3
    nhv = d.pcell("nmosHV", w="8u", l="0.45u", ng=1)
    phv = d.pcell("pmosHV", w="1u", l="0.45u", ng=1)
    nlv = d.pcell("nmos", w="0.5u", l="0.13u", ng=1)
    plv = d.pcell("pmos", w="1u", l="0.13u", ng=1)
    for x in (XA, XB):
        d.place(c, nhv, x, yn)
        d.place(c, phv, x, yp)
    d.place(c, nlv, XC, yn)
    ylp = YS + 5.0                          # lv pmos -4 .. -3
    d.place(c, plv, XC, ylp)
    # thick oxide over the whole hv group, wells
    d.rect(c, "ThickGateOx", XA - 1.2, yn - 0.52, XB + 2.1, yp + 1.62)
    d.rect(c, "NWell", XA - 0.62, yp - 0.62, XB + 1.75, yp + 1.62)
    ntap = d.pcell("ntap1", w="1u", l="1u")
    d.place(c, ntap, XA + 1.55, yp)
    d.rect(c, "NWell", XC - 0.31, ylp - 0.31, XC + 2.64, ylp + 1.31)
    d.place(c, ntap, XC + 1.4, ylp)
    # widened Metal1 on every strip
    for x0, y0, w in ((XA, yn, 8), (XB, yn, 8), (XA, yp, 1), (XB, yp, 1)):
        for xs in (x0 + 0.15, x0 + 0.98):
            d.rect(c, "Metal1", xs - 0.13, y0, xs + 0.13, y0 + w)
    for y0, w in ((yn, 0.5), (ylp, 1.0)):
        for xs in (XC + 0.15, XC + 0.66):
            d.rect(c, "Metal1", xs - 0.13, y0, xs + 0.13, y0 + w)
    # gm: MLM drain, MKM drain (Metal2 GMV), down to the gm Metal3 track at the switch gate
    gx = XA + 0.98
    d.vias(c, "Via1", gx - 0.155, yn + 6.8, gx + 0.155, yn + 7.6)
    d.vias(c, "Via1", gx - 0.155, yp + 0.3, gx + 0.155, yp + 0.9)
    d.rect(c, "Metal2", gx - 0.155, YS - 0.78, gx + 0.155, yp + 0.9)
    d.vias(c, "Via2", gx - 0.155, YS - 0.78, gx + 0.155, YS - 0.18)
    # gm track on Metal3 from CKM's stack (x -32 .. -30) to GMV, via the MSM gate pad
    d.rect(c, "Metal3", -32.0, YS - 0.78, gx + 0.155, YS - 0.18)
    p = gm_pad
    d.stack(c, "Metal1", "Metal3", p[0] - 0.0, YS - 0.6, p[2], YS - 0.18)
    # ga: MLA drain, MKA drain (Metal2 GAV), down to the ga Metal1 track
    ax = XB + 0.98
    d.vias(c, "Via1", ax - 0.155, yn + 6.8, ax + 0.155, yn + 7.6)
    d.vias(c, "Via1", ax - 0.155, yp + 0.3, ax + 0.155, yp + 0.9)
    d.rect(c, "Metal2", ax - 0.155, YS - 0.6, ax + 0.155, yp + 0.9)
    d.vias(c, "Via1", ax - 0.155, YS - 0.6, ax + 0.155, YS - 0.18)
    d.rect(c, "Metal1", ga_pad[0], YS - 0.6, 32.0, YS - 0.18)
    # cross-coupling: MKM gate (ga) pad left of MKM, MKA gate (gm) pad right of MKA
    gxm = XA + 0.34
    mkm_pad = _side_gate(d, c, XA + 0.34, XA + 0.79, yp + 1.18, yp + 1.58, XA - 0.7)
    mka_pad = _side_gate(d, c, XB + 0.34, XB + 0.79, yp + 1.18, yp + 1.58, XB + 1.6)
    # ga Metal3 track y yp-1.0 .. -0.65 from MKM's pad column to GAV
    yga = (yp - 1.0, yp - 0.65)
    d.rect(c, "Metal2", mkm_pad[0], yga[0], mkm_pad[2], mkm_pad[3])
    d.vias(c, "Via1", mkm_pad[0], mkm_pad[1], mkm_pad[2], mkm_pad[3], metals=False)
    d.vias(c, "Via2", mkm_pad[0] - 0.02, yga[0] - 0.02, mkm_pad[2] + 0.02, yga[1] + 0.02)
    d.rect(c, "Metal3", mkm_pad[0] - 0.02, yga[0], ax + 0.155, yga[1])
    d.vias(c, "Via2", ax - 0.155, yga[0] - 0.02, ax + 0.155, yga[1] + 0.02, metals=False)
    # gm Metal3 track y yp-0.35 .. 0.0 from GMV to MKA's pad column
    ygm = (yp - 0.4, yp - 0.05)
    d.vias(c, "Via2", gx - 0.155, ygm[0] - 0.02, gx + 0.155, ygm[1] + 0.02, metals=False)
    d.rect(c, "Metal3", gx - 0.155, ygm[0], mka_pad[2] + 0.02, ygm[1])
    d.rect(c, "Metal2", mka_pad[0], ygm[0], mka_pad[2], mka_pad[3])
    d.vias(c, "Via1", mka_pad[0], mka_pad[1], mka_pad[2], mka_pad[3], metals=False)
    d.vias(c, "Via2", mka_pad[0] - 0.02, ygm[0] - 0.02, mka_pad[2] + 0.02, ygm[1] + 0.02)
    # vgh: keeper sources and the well tap, Metal3 out to the vgh rail
    # (each source's stack 0.8 um tall, down beside the keeper's gate stub: two cuts a level)
    yv = (yp + 1.85, yp + 2.35)
    for xs in (XA + 0.15, XB + 0.15):
        d.rect(c, "Metal1", xs - 0.13, yp + 0.9, xs + 0.13, yv[1])
        d.stack(c, "Metal1", "Metal3", xs - 0.155, yv[1] - 0.8, xs + 0.155, yv[1])
    d.rect(c, "Metal1", XA + 1.63, yp + 0.97, XA + 2.47, yv[1])
    d.stack(c, "Metal1", "Metal3", XA + 1.63, yv[0], XA + 2.47, yv[1])
    d.rect(c, "Metal3", XA - 0.2, yv[0], RAIL_VGH[1], yv[1])
    d.vias(c, "Via3", RAIL_VGH[0], yv[0] - 0.1, RAIL_VGH[1], yv[1] + 0.1)
    # vss: hv nmos sources and the inverter's nmos, Metal3 to the right-edge vss stack
    yss = (YS + 1.1, YS + 2.0)
    for xs in (XA + 0.15, XB + 0.15):
        d.stack(c, "Metal1", "Metal3", xs - 0.155, yss[0], xs + 0.155, yss[1])
    tapn = d.pcell("ptap1", w="0.8u", l="1u")
    d.place(c, tapn, XC - 1.05, yn)
    d.rect(c, "Metal1", XC - 0.97, yn + 0.05, XC + 0.28, yn + 0.4)
    d.stack(c, "Metal1", "Metal3", XC - 0.97, yn + 0.08, XC - 0.33, yn + 0.92)
    d.rect(c, "Metal3", XA - 0.2, yss[0], RAIL_VSS_R[1], yss[1])
    d.stack(c, "Metal3", "TopMetal1", RAIL_VSS_R[0], YS + 1.0, RAIL_VSS_R[1], YS + 4.0)
    d.stack(c, "Metal5", "TopMetal1", RAIL_VSS_L[0], YS + 1.0, RAIL_VSS_L[1], YS + 4.0)
    for rx in (RAIL_VSS_R, RAIL_VSS_L):
        d.vias(c, "TopVia2", rx[0], YS + 4.0 - VSS_TV2_H, rx[1], YS + 4.0)
    # tb: MINN drain, MINP drain (Metal2 TBV), up to MLA's gate pad (right of MLA)
    # (MINP's drain reaches tb below its active, so that MINP's source stack to vdd, beside
    # it, has the strip's height for two cuts a level)
    tx = XC + 0.66
    d.vias(c, "Via1", tx - 0.155, yn + 0.1, tx + 0.155, yn + 0.41, metals=False)
    d.vias(c, "Via1", tx - 0.155, ylp - 0.45, tx + 0.155, ylp - 0.14, metals=False)
    d.rect(c, "Metal1", tx - 0.155, yn + 0.1, tx + 0.155, yn + 0.41)
    d.rect(c, "Metal1", tx - 0.155, ylp - 0.45, tx + 0.155, ylp + 0.36)
    d.rect(c, "Metal2", tx - 0.1, yn + 0.1, tx + 0.1, YS + 9.7)
    d.rect(c, "Metal2", tx - 0.155, yn + 0.1, tx + 0.155, yn + 0.41)
    d.rect(c, "Metal2", tx - 0.155, ylp - 0.45, tx + 0.155, ylp - 0.14)
    mla_pad = _side_gate(d, c, XB + 0.34, XB + 0.79, yn + 8.18, yn + 8.58, XB + 1.6)
    d.vias(c, "Via1", *mla_pad)
    d.rect(c, "Metal2", mla_pad[0], mla_pad[1], tx + 0.1, mla_pad[3])
    # t: MLM gate pad (left of MLM) on Metal3 to the t column (Metal4 at x 20 .. 20.4),
    # down to the inverter's gates, out to the right edge on Metal3
    mlm_pad = _side_gate(d, c, XA + 0.34, XA + 0.79, yn + 8.18, yn + 8.58, XA - 0.7)
    d.stack(c, "Metal1", "Metal3", *mlm_pad)
    d.rect(c, "Metal2", mlm_pad[0], mlm_pad[1], mlm_pad[2], mlm_pad[3] + 0.06)
    tcol = (XC - 1.5, XC - 1.1)
    d.rect(c, "Metal3", mlm_pad[0], mlm_pad[1], tcol[1], mlm_pad[3])
    d.vias(c, "Via3", tcol[0], mlm_pad[1], tcol[1], mlm_pad[3])
    ninv = _gate_pad(d, c, XC + 0.405, yn - 0.18, up=False, poly_w=0.36)
    pinv = _gate_pad(d, c, XC + 0.405, ylp + 1.18, up=True, poly_w=0.36)
    for pad in (ninv, pinv):
        d.stack(c, "Metal1", "Metal4", tcol[0], pad[1], tcol[1], pad[3])
        d.rect(c, "Metal1", tcol[0], pad[1], pad[2], pad[3])
    d.rect(c, "Metal4", tcol[0], ninv[1], tcol[1], mlm_pad[3])
    d.rect(c, "Metal3", tcol[0], T_PORT[1], T_PORT[2], T_PORT[3])
    d.vias(c, "Via3", tcol[0], T_PORT[1] - 0.1, tcol[1], T_PORT[3] + 0.1)
    # vdd: MINP source and its well tap, Metal3 to the vdd rail
    yd = (ylp + 0.55, ylp + 1.05)
    d.stack(c, "Metal1", "Metal3", XC + 0.15 - 0.155, ylp + 0.2, XC + 0.15 + 0.155, yd[1])
    d.stack(c, "Metal1", "Metal3", XC + 1.48, ylp + 0.08, XC + 2.32, ylp + 0.92)
    d.rect(c, "Metal3", XC - 0.005, yd[0], RAIL_VDD[1], yd[1])
    d.vias(c, "Via3", RAIL_VDD[0], yd[0] - 0.1, RAIL_VDD[1], yd[1] + 0.1)
    # gate MIMs: top plate (TopMetal1) on the gate, bottom (Metal5) on vss
    cap = d.pcell("cmim", w="10u", l="10u")
    for x0, xs, edge in ((-36.0, -32.0, RAIL_VSS_L), (26.0, 30.0, RAIL_VSS_R)):
        d.place(c, cap, x0, YS + 1.0)
        d.rect(c, "TopMetal1", x0 - 0.04, YS - 2.0, x0 + 10.04, YS + 1.0)
        d.stack(c, "Metal3" if xs < 0 else "Metal1", "TopMetal1", xs, YS - 2.0, xs + 2.0, YS - 0.18)
        m5 = (edge[0], YS + 1.0, x0 - 0.6, YS + 4.0) if xs < 0 else (x0 + 10.6, YS + 1.0, edge[1], YS + 4.0)
        d.rect(c, "Metal5", *m5)
