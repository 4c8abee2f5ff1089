"""ffe_driver layout: the kit's PCells at hand-written coordinates, metal drawn here.

Run:  $PYTHON_EXE layout/ffe_driver.py build/gds/ffe_driver.gds [--png docs/plots/ffe_driver_layout.png]
(seconds; the GDS is a build product and is not committed)

Floor plan (um; x = 0 is the axis of symmetry of the pairs, the pads are above the top edge):

    y    5 .. 15   back-termination: RTN (x -21 .. -1) and RTP (1 .. 21), rppd w 20 um
                   l 3.58 um, at the pad side; vcc strap on TopMetal2 over their upper heads,
                   txn / txp on TopMetal2 from their lower heads; a Metal1 strap at y 4.6 ..
                   5.4 joins the two vss rails of the pair column
    y -267 .. 4    sixteen segments (cell ffe_seg, layout/ffe_driver_seg.py) stepped at
                   17 um, each in two parts side by side: the pairs, switches, latch and
                   gate MIMs in the pair column (x -46 .. 46), the tails, RE units and their
                   vss strap in the tail column (x 48 .. 140, cell ffe_seg_tail), joined by tc
                   on Metal2. txn rail (TopMetal2, x -8 .. -6) and txp rail (6 .. 8) run down
                   the pair column, mirror images of each other, as are the txn and txp halves
                   of every segment's pair part; the six base buses on Metal4, one Via3 cut
                   wide (0.34 um; main at x -/+3.6, post at -/+10.2, pre at -/+13.35), the vcc
                   rail on TopMetal1 at the axis; vss on TopMetal2 at |x| 43 .. 46 (the inner
                   one widened to x 51 over the tail column's left stacks) and at x 137 .. 140,
                   vb (Metal4) at x -42 and x 52 (joined by Metal5 under the last segment),
                   vdd and vgh (Metal4) at x 39 .. 42, the code inputs ffe_pre<k> / ffe_post<k>
                   on Metal3 at x 44 .. 46 in their segment
    y -277 .. -269 the six level-shift sinks RLS (rppd w 0.5 um l 86.3 um, straight, b = 0)
                   lying across the pair column
    y -372 .. -278 the six tap inputs: coupling MIMs CCM (mainp | mainn, 25.8 um wide,
                   45.1 um tall), CCA (postn | postp, pren | prep, 18.3 um square) with RD
                   and RPU beside each, mirror images left and right
    y -404 .. -373 CDV on vb (left), the vgh generator (QGHA QGHB, RGE, RGC, RGH, CGH)

Why this floor plan: the extraction of the single column (sixteen whole segments at 29.5 um,
92 x 599.6 um) gave the six base nets 65 to 83 fF and txp / txn 114 fF of wiring, and the
taps-off isolated bits came 0.28 dB under the run level (deemph_min, the row allows 0.1 dB;
docs/failures/driver-layout-deemph-min-extracted.md). The base buses and the output rails
have to reach every segment's pairs, so their length is the stack's pitch times sixteen and
their load grows with what they cross in each segment. Three ways were weighed:
  - two mirrored columns of eight around a central spine: the pairs sit in the middle of a
    segment, under both rails and all six buses; a spine between two columns would need
    each segment's pairs moved to its inner edge and its txn and txp collectors both
    brought to the spine, i.e. a new segment, and the collector straps of the column away
    from a rail would run across the other's, giving back much of the saving;
  - a 15 um segment with the RE units beside the tails and the switches beside the pairs:
    the latch (14 um tall) and the 10 x 10 um gate MIMs (their size is the schematic's)
    keep the pair part at about 16 um whatever is moved beside it;
  - the pair part (pairs, switches, latch, gate MIMs: 16.7 um) and the tail part (tails,
    RE, vss strap: 14.5 um) side by side, chosen: the same two drawn parts, joined by one
    tc wire (Metal2 1 um, 2 mA for the 1.1 mA tail), the pitch from 29.5 to 17 um, and the
    buses and rails no longer cross the tails' and RE's metal.
Measured, each step DRC clean and LVS matched (nearend at tt, extracted): the tail parts
beside the pairs, deemph_min -0.211 dB (txp 97.6 fF, lmainp 63.8 fF); buses one cut wide
and rails 2 um, -0.213 dB (94.2, 59.7 fF); the collector straps moved 1.68 um above the ea
bar (they ran 0.58 um beside it, 18.7 fF of txp to ea), -0.198 dB (89.3, 59.9 fF); the ea
bar 0.8 um and its strap beside the rail, the pre stubs only in pre segments, -0.200 dB
(88.6, 58.6 fF). What is left is mostly per segment (each pair column segment's pairs,
stubs, emitter and collector metal under the buses and rails) and the rails' and buses'
fringe to the substrate; the row is still missed.

Segment order from the top (k = 0 .. 7 pre, 8 .. 15 post; main is any segment not sent
to its tap): 0 8 2 10 4 12 6 14 | 15 7 13 5 11 3 9 1. The top half holds the even
segments of each tap, the bottom half the odd ones, so a thermometer code of two or more
has units in both halves, and pre and post segments alternate down the stack (but for
14 and 15, which meet at the middle).

Current density (the kit's standard-cell technology LEF, DCCURRENTDENSITY AVERAGE):
Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um; cuts
Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA each.
  segment tail, about 1.1 mA: tc plate Metal2 >= 1.95 um tall (3.9 mA), te 1.56 um
  (3.1 mA), em Metal2 1.0 um (2 mA), ea Metal3 1.0 um (2 mA), collector straps Metal3
  0.75 um (1.5 mA) per side, the switches' drain and source strips 0.31 um of Metal2 each
  (0.62 mA; one strip carries 2/8 of the tail, 0.28 mA) with 9 Via1 cuts per strip;
  each pair's collector 4 cuts a via level (1.6 mA), the collector stacks to TopMetal2
  16 Via3, 16 Via4, 1 TopVia1 (1.4 mA) and 1 TopVia2 (10 mA); the vss strap under the
  RE units Metal1 2.17 um (2.2 mA) with 24 cuts a level at each end.
  txp, txn up to 17.5 mA (all tails on one side, far end open): rails TopMetal2 2 um
  (32 mA); each termination head carries it through 190 cuts of each of Via1..Via4
  (76 mA), 42 TopVia1 (59 mA) and 9 TopVia2 (90 mA); the vcc strap is TopMetal2 2.59 um
  (41 mA).
  vss: TopMetal2 rails 3 um (48 mA each) at both edges of the pair column and at the
  right of the tail column, fed by each tail part's Metal1 strap at both ends.

Sizes and why: segment pitch 17 um, set by the pair part (the latch is 14 um tall, the
gate MIMs 10 x 10 um, the pairs and switches 14.3 um above the tc wire); the tail part is
92 um wide, set by the three tail devices side by side (the npn13G2V PCell is 24.1 um wide
at Nx = 8), with the 22 RE units at 1.4 um pitch (the SalBlock and EXTBlock spacing) under
them, 14.5 um tall. CCM is 45.1 um tall for its 1.75 pF (the schematic's reason); the
rows below it move down with it. Area 186.0 x 419.1 um = 0.0779 mm2 (signoff figure
ffe_driver.area_um2 77943, `signoff run signoff/driver.toml --only drc,lvs,pex`: DRC
clean, LVS matched; 186.0 x 399.8 um with the 1 pF CCM; the single column was 92.0 x
599.6 um, 55159 um2).

Extracted (make layout: signoff extract layout/ffe_driver_extract.toml ffe_driver; Magic,
capacitance only; the sum of every wiring capacitor on the net, to any other net), against
the single column (commit 1cec4d3) and the wire loads the schematic carried before it was
drawn:
    txp 88.6 fF, txn 86.1 fF (single column 114.6 / 113.7; estimate 30 fF each); of these
    47 / 54 fF to vss and the substrate, 10 / 8 fF to the alternate emitters (ea), 6 fF
    to vcc, 3.4 fF to each of the main and post base buses of the same side
    tap inputs prep 10.6, pren 10.7, mainp 17.5, mainn 17.5, postp 10.2, postn 10.2 fF
    (estimate 0 here: the route from carve_mux4 is counted there, 20 fF)
    level-shifted base nets lprep 55.1, lpren 49.7, lmainp 68.5, lmainn 70.2, lpostp 56.8,
    lpostn 49.6 fF (with the 1 pF CCM 52.1, 46.7, 58.6, 60.3, 53.8, 46.6: CCM's bottom
    plate, Metal5, is on the main base nets, and the pre and post buses run 19.3 um
    further down to their tabs below it;
    single column 70.2, 65.5, 81.0, 82.7, 73.3, 67.1; estimate 10 fF); pre to post
    coupling 10 to 11 fF per side
    vb 640.5 fF (estimate 15 fF; it crosses every tail), all wiring 3032 fF (3001 with
    the 1 pF CCM, 3076 for the single column).
docs/failures/driver-layout-output-capacitance.md has the first drawing's figures.
RESULTS on this extraction, with pad_esd and bias_gen still their schematics and the tap
inputs behind 60 ohm (carve_mux4's 60.5 ohm loads) (signoff sim signoff/quadcarve.toml
nearend rl --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2, KLU; about 4 CPU minutes
for the four corners of both benches), tt / ss_hot / ss_cold / ff_cold:
    near end, benches/nearend.sp: taps off, swing 899.9 / 937.2 / 937.3 / 853.9 mVppd (at
    least 800); deemph_min -0.080 / -0.081 / -0.087 / -0.040 dB, within the row's -0.1 ..
    0.1 dB at every corner (with the 1 pF CCM and 120 ohm: -0.200 / -0.326 / -0.208 /
    -0.144 dB; the single column -0.282 / -0.468 / -0.285 / -0.191 dB; the schematic
    without wire loads +0.020 / +0.074 / +0.029 / +0.023 dB):
    docs/failures/driver-layout-deemph-min-extracted.md; deemph_max, post 7, 18.00 / 18.00
    / 18.01 / 18.04 dB (at least 12); forward VBC at most 0.355 / 0.391 / 0.380 / 0.325 V,
    taps off; vcc current 18.67 / 18.78 / 18.63 / 18.64 mA.
    return loss, benches/rl.sp, worst from 10 MHz to 5 GHz: 10.85 / 9.48 / 10.22 / 11.42 dB
    (the specification's row: at least 8 dB; with the 1 pF CCM and 120 ohm 10.53 / 9.07 /
    9.89 / 11.14 dB; the single column 10.03 / 8.74 / 9.43 / 10.63 dB).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ffe_driver_kit import Drawing  # noqa: E402
import ffe_driver_seg as S  # noqa: E402

ORDER = [0, 8, 2, 10, 4, 12, 6, 14, 15, 7, 13, 5, 11, 3, 9, 1]
N_SEG = 16
Y_TOP = 4.45                                  # top of segment 0
Y_BOT = -(N_SEG - 1) * S.PITCH + S.SEG_BOT    # bottom of the last segment
VCC_RAIL = (-1.0, 1.0)                        # TopMetal1, centre, down to the bottom block
CCM_L = 45.1                                  # CCM: 25.8 um wide, 45.1 um tall (about 1.75 pF)


def code_name(k):
    return "ffe_pre%d" % k if k < 8 else "ffe_post%d" % (k - 8)


def terminations(d, top):
    """RTN and RTP at the pad side: lower heads on txn / txp, upper heads on vcc."""
    y0 = 8.4
    r = d.pcell("rppd", w="20u", l="3.58u", b=0)
    d.place(top, r, -21.0, y0)
    d.place(top, r, 21.0, y0, mirror_x=True)
    for x1, x2, rail, name in ((-20.98, -2.7, S.RAIL_TXN, "txn"), (2.7, 20.98, S.RAIL_TXP, "txp")):
        m1 = (-20.98, -1.02) if x1 < 0 else (1.02, 20.98)
        d.rect(top, "Metal1", m1[0], y0 - 2.6, m1[1], y0 - 0.13)
        d.stack(top, "Metal1", "TopMetal2", x1, y0 - 2.6, x2, y0 - 0.13)
        d.rect(top, "Metal1", m1[0], y0 + 3.71, m1[1], y0 + 6.3)
        d.stack(top, "Metal1", "TopMetal2", x1, y0 + 3.71, x2, y0 + 6.3)
        # the output rail reaches up into the head's TopMetal2
        d.rect(top, "TopMetal2", rail[0], Y_BOT, rail[1], y0 - 0.13)
        d.label(top, "TopMetal2", name, rail[0], y0 - 2.6, rail[1], y0 - 0.13)
    d.rect(top, "TopMetal2", -20.98, y0 + 3.71, 20.98, y0 + 6.3)
    d.label(top, "TopMetal2", "vcc", -3.0, y0 + 3.71, 3.0, y0 + 6.3)
    # the vcc rail (TopMetal1, centre) meets the strap
    d.vias(top, "TopVia2", VCC_RAIL[0], y0 + 3.71, VCC_RAIL[1], y0 + 6.3)
    return y0 + 6.3


def level_shift_tile(d, size, name, height=None):
    """Coupling MIM (MIM at x 0..size, y 0..height, square unless height is given), RD and
    RPU at its left. Pins (top cell draws the rest): the bottom plate (lX) on Metal5 at x
    -2 .. -0.6; the input X on the TopMetal1 tab x -4.2 .. 0; RPU's upper head on a
    TopMetal2 pad x -9.5 .. -7.5, y 14 .. 16.5."""
    c = d.cell(name)
    h = size if height is None else height
    d.place(c, d.pcell("cmim", w="%gu" % size, l="%gu" % h), 0.0, 0.0)
    rd = d.pcell("rppd", w="0.5u", l="2.85u", b=0)
    rpu = d.pcell("rppd", w="0.5u", l="11.7u", b=0)
    d.place(c, rd, -3.0, 2.0)
    d.place(c, rpu, -8.5, 2.0)
    # RD upper head (y 4.98 .. 5.28) to the bottom plate
    d.rect(c, "Metal1", -2.98, 4.98, -0.6, 5.28)
    d.stack(c, "Metal1", "Metal5", -2.0, 4.7, -0.6, 6.4)
    # RD and RPU lower heads (y 1.57 .. 1.87) on X, up to the TopMetal1 tab
    d.rect(c, "Metal1", -8.48, 1.57, -2.52, 1.87)
    d.rect(c, "Metal1", -3.0, 1.0, -2.5, 1.87)
    d.stack(c, "Metal1", "TopMetal1", -3.6, -1.0, -1.6, 1.0)
    d.rect(c, "TopMetal1", -4.2, -1.0, 1.5, h)   # overlaps the plate's TopMetal1
    # RPU upper head (y 13.83 .. 14.13) to TopMetal2 (vcc)
    d.rect(c, "Metal1", -9.5, 13.83, -7.5, 16.5)
    d.stack(c, "Metal1", "TopMetal2", -9.5, 14.0, -7.5, 16.5)
    return c


def bottom_block(d, top):
    yb = Y_BOT - 1.5
    # -------------------------------------------------------------- RLS, lying across
    rls = d.pcell("rppd", w="0.5u", l="86.3u", b=0)
    nets = ["lpren", "lpostn", "lmainp", "lmainn", "lpostp", "lprep"]
    ty = {}
    for i, n in enumerate(nets):
        y = yb - 1.0 - 1.4 * i
        ty[n] = y
        d.place(top, rls, 43.2, y, rot=1)          # R90: body x -43.1 .. 43.2, y .. y + 0.5
        # left head (lX): x -43.53 .. -43.23
        d.rect(top, "Metal1", -44.5, y + 0.02, -43.23, y + 0.48)
        d.stack(top, "Metal1", "Metal3", -44.5, y + 0.02, -43.5, y + 0.48)
        bx = S.BUS[n]
        d.rect(top, "Metal3", -44.5, y + 0.02, bx[1], y + 0.48)
        d.vias(top, "Via3", bx[0], y + 0.02 - 0.05, bx[1], y + 0.48 + 0.05)
        # right head (vss): x 43.33 .. 43.63
        d.rect(top, "Metal1", 43.33, y + 0.02, 46.0, y + 0.48)
    ylo = ty[nets[-1]]
    d.rect(top, "Metal1", 44.5, ylo, 46.0, ty[nets[0]] + 0.5)
    d.stack(top, "Metal1", "TopMetal2", 43.7, ylo, S.RAIL_VSS_R[1], ty[nets[0]] + 0.5)
    # -------------------------------------------------------------- level-shift tiles
    ya = yb - 9.0 - (CCM_L + 2.6)
    yrow = {"A": ya, "B": ya - 22.9, "C": ya - 45.8}
    tm = level_shift_tile(d, 25.8, "ls_main", CCM_L)
    ta = level_shift_tile(d, 18.3, "ls_alt")
    tiles = [("mainp", "lmainp", tm, CCM_L, -29.0, "A"), ("postn", "lpostn", ta, 18.3, -25.0, "B"),
             ("pren", "lpren", ta, 18.3, -25.0, "C")]
    bus_end = {}
    for side in (1, -1):
        for x_net, l_net, cell, size, x0, row in tiles:
            if side < 0:
                x_net = {"mainp": "mainn", "postn": "postp", "pren": "prep"}[x_net]
                l_net = "l" + x_net
            y0 = yrow[row]
            if side > 0:
                d.place(top, cell, x0, y0)
            else:
                d.place(top, cell, -x0, y0, mirror_x=True)
            bx = S.BUS[l_net]
            # Metal5 tab from the bottom plate's upper edge onto the bus, Via4 there
            d.rect(top, "Metal5", bx[0] - 0.2, y0 + size + 0.5, bx[1] + 0.2, y0 + size + 2.6)
            d.vias(top, "Via4", bx[0], y0 + size + 0.6, bx[1], y0 + size + 2.6)
            bus_end[l_net] = y0 + size + 0.6
            # the input pin on its TopMetal1 tab
            tx = (x0 - 4.2, x0 - 0.5) if side > 0 else (-x0 + 0.5, -x0 + 4.2)
            d.label(top, "TopMetal1", x_net, tx[0], y0 + 2.0, tx[1], y0 + 6.0)
            # vcc: RPU's TopMetal2 pad to the centre rail
            px = (x0 - 9.5, VCC_RAIL[0]) if side > 0 else (VCC_RAIL[1], -x0 + 9.5)
            d.rect(top, "TopMetal2", px[0], y0 + 14.0, px[1], y0 + 16.5)
            if side > 0:
                d.vias(top, "TopVia2", VCC_RAIL[0], y0 + 14.0, VCC_RAIL[1], y0 + 16.5)
    # buses: from the top segment down to their tabs
    for n, bx in S.BUS.items():
        d.rect(top, "Metal4", bx[0], bus_end[n], bx[1], -1.35)
    # -------------------------------------------------------------- vgh generator, CDV
    yg = yrow["C"] - 2.5
    q5 = d.pcell("npn13G2V", Nx=5)
    for x0 in (-10.0, 8.1):
        d.place(top, q5, x0, yg - 8.0)
        d.vias(top, "Via1", x0 + 2.7, yg - 8.0 + 5.1, x0 + 14.4, yg - 8.0 + 5.75)
    d.rect(top, "Metal2", -7.3, yg - 2.9, 27.5, yg - 2.25)          # vghc
    d.rect(top, "Metal2", -7.3, yg - 5.18, 22.5, yg - 3.62)         # ghe
    d.rect(top, "Metal1", -10.8, yg - 6.55, 21.855, yg - 5.9)       # vb
    d.stack(top, "Metal1", "TopMetal1", -10.8, yg - 7.0, -8.8, yg - 5.2)
    # RGE: ten units, upper heads on ghe, lower heads on vss
    rge = d.pcell("rppd", w="0.5u", l="3.62u", b=0)
    for j in range(10):
        d.place(top, rge, -7.0 + 1.4 * j, yg - 14.5)
    d.rect(top, "Metal1", -7.0, yg - 14.5 + 3.75, 6.1, yg - 14.5 + 4.25)
    d.vias(top, "Via1", -7.0, yg - 14.5 + 3.75, 6.1, yg - 14.5 + 4.25)
    d.rect(top, "Metal2", -7.0, yg - 14.5 + 3.75, 6.1, yg - 3.62)
    yv = (yg - 16.8, yg - 14.63)
    d.rect(top, "Metal1", -10.0, yv[0], S.HALF_W, yv[1])
    tap = d.pcell("ptap1", w="1u", l="1u")
    for x in (-9.0, -5.0, -1.0, 3.0, 7.0, 11.0, 15.0, 19.0, 23.0, 27.0, 31.0, 35.0, 39.0):
        d.place(top, tap, x, yv[0] + 0.1)
    d.stack(top, "Metal1", "TopMetal2", 43.7, yg - 20.0, S.RAIL_VSS_R[1], yv[1])
    # RGC (vgh - vghc) and RGH (vcc - vgh), w 2 um
    d.place(top, d.pcell("rppd", w="2u", l="2.83u", b=0), 28.0, yg - 6.0)
    d.place(top, d.pcell("rppd", w="2u", l="4.35u", b=0), 32.0, yg - 6.0)
    # vghc: collector strap down to RGC's lower head
    d.rect(top, "Metal2", 26.5, yg - 6.43, 27.5, yg - 2.25)
    d.vias(top, "Via1", 26.5, yg - 6.43, 27.5, yg - 5.8)
    d.rect(top, "Metal1", 26.5, yg - 6.43, 29.98, yg - 6.13)
    # vgh: RGC upper head, RGH lower head, the vgh rail, CGH's top plate
    d.stack(top, "Metal1", "Metal2", 28.02, yg - 3.04, 29.98, yg - 2.5)
    d.rect(top, "Metal2", 28.02, yg - 3.04, 35.5, yg - 2.5)
    d.rect(top, "Metal2", 34.5, yg - 6.43, 35.5, yg - 2.5)
    d.rect(top, "Metal1", 32.02, yg - 6.43, 35.5, yg - 6.13)
    d.vias(top, "Via1", 34.5, yg - 6.43, 35.5, yg - 5.8)
    d.rect(top, "Metal2", 34.5, yg - 5.0, S.RAIL_VGH[1], yg - 4.4)
    d.stack(top, "Metal2", "Metal4", S.RAIL_VGH[0], yg - 5.0, S.RAIL_VGH[1], yg - 4.4)
    d.rect(top, "Metal4", S.RAIL_VGH[0], yg - 9.0, S.RAIL_VGH[1], Y_TOP)
    cgh = d.pcell("cmim", w="20u", l="20u")
    d.place(top, cgh, 22.0, yg - 30.0)
    d.stack(top, "Metal4", "TopMetal1", 40.0, yg - 9.0, 42.0, yg - 7.2)
    d.rect(top, "TopMetal1", 40.0, yg - 11.5, 42.0, yg - 7.2)       # overlaps the plate
    d.rect(top, "Metal5", 42.6, yg - 20.0, S.HALF_W, yg - 17.0)
    # RGH upper head on vcc
    d.rect(top, "Metal1", 32.02, yg - 1.52, 33.98, yg + 0.5)
    d.stack(top, "Metal1", "TopMetal2", 32.0, yg - 1.52, 34.0, yg + 0.5)
    d.rect(top, "TopMetal2", VCC_RAIL[0], yg - 1.52, 34.0, yg + 0.5)
    d.vias(top, "TopVia2", VCC_RAIL[0], yg - 1.52, VCC_RAIL[1], yg + 0.5)
    # CDV on vb: top plate to the vb rail, bottom plate to the left vss rail
    cdv = d.pcell("cmim", w="30u", l="30u")
    d.place(top, cdv, -42.0, yg - 30.0)
    d.rect(top, "TopMetal1", -13.5, yg - 7.0, -8.8, yg - 5.2)        # overlaps the plate
    d.rect(top, "TopMetal1", -42.5, yg - 3.0, -38.0, yg + 3.0)       # overlaps the plate
    d.stack(top, "Metal4", "TopMetal1", -42.5, yg + 1.2, -40.5, yg + 3.0)
    d.rect(top, "Metal4", S.RAIL_VB[0], yg + 1.2, S.RAIL_VB[1], Y_TOP)
    d.rect(top, "Metal5", S.RAIL_VSS_L[0], yg - 20.0, -42.6, yg - 17.0)
    d.stack(top, "Metal5", "TopMetal2", S.RAIL_VSS_L[0], yg - 20.0, -43.7, yg - 17.0)
    return yg - 30.6, yg


def build(out_gds, png=None):
    d = Drawing()
    top = d.cell("ffe_driver")
    seg = S.segment(d)
    for i, k in enumerate(ORDER):
        y = -i * S.PITCH
        d.place(top, seg, 0.0, y)
        # the alternate pair's base goes to its tap's bus
        bl, br = ("lpren", "lprep") if k < 8 else ("lpostn", "lpostp")
        for n in (bl, br):
            d.vias(top, "Via3", S.BUS[n][0], y - 2.1, S.BUS[n][1], y - 1.35)
        if k < 8:
            a, b = S.ALT_STUB
            d.rect(top, "Metal3", a, y - 2.1, b, y - 1.35)
            d.rect(top, "Metal3", -b, y - 2.1, -a, y - 1.35)
        tp = S.T_PORT
        d.label(top, "Metal3", code_name(k), tp[0], y + tp[1], tp[2], y + tp[3])
    y_vcc = terminations(d, top)
    y_end, yg = bottom_block(d, top)
    # vertical rails
    for rx in (S.RAIL_VSS_L, S.RAIL_VSS_R):
        d.rect(top, "TopMetal2", rx[0], y_end, rx[1], Y_TOP)
    # the tail parts' rails: vss on TopMetal2 (the inner one over both parts' stacks),
    # vb on Metal4, joined to the vb rail at the left by a Metal5 strap under the stack
    for rx in (S.RAIL_VSS_M, S.RAIL_VSS_T):
        d.rect(top, "TopMetal2", rx[0], Y_BOT, rx[1], Y_TOP)
    # the pair parts' vss rails, left (the gate MIMs) and right (the latches), joined
    # above the top segment
    d.rect(top, "Metal1", S.RAIL_VSS_L[0], Y_TOP + 0.15, S.RAIL_VSS_R[1], Y_TOP + 0.95)
    for rx in (S.RAIL_VSS_L, S.RAIL_VSS_R):
        d.stack(top, "Metal1", "TopMetal2", rx[0], Y_TOP - 0.3, rx[1], Y_TOP + 2.15)
    yvb = (Y_BOT - 1.0, Y_BOT - 0.3)
    d.rect(top, "Metal4", S.RAIL_VB_T[0], yvb[0], S.RAIL_VB_T[1], Y_TOP)
    d.rect(top, "Metal5", S.RAIL_VB[0], yvb[0], S.RAIL_VB_T[1], yvb[1])
    for rx in (S.RAIL_VB, S.RAIL_VB_T):
        d.vias(top, "Via4", rx[0], yvb[0], rx[1], yvb[1])
    d.rect(top, "TopMetal1", VCC_RAIL[0], yg - 1.52, VCC_RAIL[1], y_vcc)
    d.rect(top, "Metal4", S.RAIL_VDD[0], Y_BOT, S.RAIL_VDD[1], Y_TOP)
    d.label(top, "TopMetal2", "vss", S.RAIL_VSS_L[0], Y_TOP - 3.0, S.RAIL_VSS_L[1], Y_TOP)
    d.label(top, "Metal4", "vdd", S.RAIL_VDD[0], Y_TOP - 3.0, S.RAIL_VDD[1], Y_TOP)
    d.label(top, "Metal4", "vb", S.RAIL_VB[0], Y_TOP - 3.0, S.RAIL_VB[1], Y_TOP)
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    d.ly.write(out_gds)
    bb = top.dbbox()
    print("ffe_driver: %.1f x %.1f um = %.0f um2 -> %s" % (bb.width(), bb.height(),
                                                          bb.width() * bb.height(), out_gds))
    return d, top


def render(gds, png, width=360):
    """A picture of the whole block with the kit's layer colours (KLayout's view)."""
    import klayout.lay as lay
    import klayout.db as kdb
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "false")
    v.load_layout(gds, True)
    v.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    v.max_hier()
    # outlines of active, poly, the metals, MIM and the resistor bodies only: the
    # picture stays small (a few tens of kB) and readable
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
             (36, 0), (128, 0)}
    it = v.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in shown
        lp.dither_pattern = 1
        v.set_layer_properties(it, lp)
        it.next()
    bb = v.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    v.zoom_box(kdb.DBox(bb.left, bb.bottom, bb.right, bb.top))
    height = int(width * bb.height() / bb.width())
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    v.save_image(png, width, height)
    print("picture %d x %d px -> %s" % (width, height, png))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", help="output GDS (build/gds/ffe_driver.gds)")
    ap.add_argument("--png", help="also write a picture of the block (docs/plots/ffe_driver_layout.png)")
    args = ap.parse_args()
    build(args.gds)
    if args.png:
        render(args.gds, args.png)


if __name__ == "__main__":
    main()
