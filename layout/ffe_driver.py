"""ffe_driver layout: the kit's PCells at hand-written coordinates, metal drawn here.

Run:  $PYTHON_EXE layout/ffe_driver.py build/gds/ffe_driver.gds [--png docs/plots/ffe_driver_layout.png]
(seconds; the GDS is a build product and is not committed). Beside the GDS it writes
the drawn wires' table, build/gds/ffe_driver.wires.json (layout/ffe_driver_wires.py):
width, length and cuts of the base buses, the collector stacks and the tail wires,
from which layout/wire_resistance.py puts their resistance into the extraction.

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
                   of every segment's pair part; the six base buses on Metal4 clear of the
                   collector straps: main at x -/+2.0, 0.8 um wide, inside the main pairs;
                   post at -/+12.3 and pre at -/+13.6, 0.6 um wide, beyond the alternate
                   pairs; the vcc rail on TopMetal1 at the axis; vss on TopMetal2 at |x| 43 ..
                   46 (the inner one widened to x 51 over the tail column's left stacks) and at
                   x 137 .. 140, vb (Metal4) at x -42 and x 52 (joined by Metal5 under the last
                   segment), vdd and vgh (Metal4) at x 39 .. 42, the code inputs ffe_pre<k> /
                   ffe_post<k> on Metal3 at x 44 .. 46 in their segment
    y -277 .. -269 six rows, one a base net: its Metal3 line from its bus to RLC (rppd w 0.5
                   um l 5.52 um, 3.0 kohm, RLC_L) ending at x 54.43; Metal2 and a Metal3 drop
                   from RLC on to the collector of its level-shift sink QLS
    y -309 .. -278 right of the pair column (x 55 .. 140): the six sinks QLS (npn13G2V Nx=4
                   on vb over four RE units of 2.43 kohm each, drawn as a tail unit is), two rows
                   of three, with their vb bar to the x 52 rail and vss bar to the x 137 rail
    y -372 .. -278 the six tap inputs: coupling MIMs CCM (mainp | mainn, 25.8 um wide,
                   45.1 um tall), CCA (postn | postp, pren | prep, 18.3 um square) with RD
                   (rppd w 0.5 um l 2.85 um, 1.6 kohm) and RPU (l 3.37 um, 1.88 kohm) beside
                   each, mirror images
    y -404 .. -373 CDV on vb (left), the vgh generator (QGHA QGHB, RGE, RGC, RGH, CGH)

Why this floor plan: the pair parts and tail parts side by side (pitch 17 um, against
29.5 um for whole segments in one column) keep the base buses and the output rails off
the tails' and RE's metal; the single column gave the base nets 65 to 83 fF and txp 114
fF of wiring (docs/failures/driver-layout-output-capacitance.md). The base buses run the
stack's length (255 um of segments, plus 23 to 96 um down to the MIM tabs), so their
resistance is spread over the sixteen (main) or eight (pre, post) bases they feed.

Wiring resistance (the kit's typical RPSQ and RPV, libs.tech/parasitics/itf/sg13g2_typ.itf:
Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq; Via1 to
Via4 9, TopVia1 2.2, TopVia2 1.1 ohm a cut), from the MIM's plate to the farthest bus point
(path_ohm of layout/wire_resistance.py on the table):
    main buses 31.7 ohm (0.34 um at x -/+3.6 before: 74.1 ohm), pre 53.6 (92.9), post 47.8
    (82.5); each base's stub 6.9 ohm more for main (4 Via3 cuts, 4 Via2, 4 Via1; 9.2 with
    2 Via3 before), 9.2 to 9.3 for pre and post (2 Via3; 13.7 to 13.8 with the one Via3 cut
    before); the line to each sink's RLC 20.5 to 25.8 ohm, 13.5 of it the 2 Via3 from the
    bus and the 2 Via2 and 2 Via1 down to RLC's head (the table held the line's metal only
    before: 7.1 to 12.3 ohm);
    each segment side's collector stack from the Metal3 strap to the TopMetal2 rail: 16
    Via3, 16 Via4, 4 TopVia1 (2 x 2, COL_TV1), 2 TopVia2 (one column under the 2 um rail,
    TopMetal1 3.95 um tall, COL_TV2): 2.23 ohm (one TopVia1 and one TopVia2 before: 4.43);
    each pair's collector (4 Via1, 4 Via2, the Metal3 strap) 5.0 ohm more.
    Wider buses were tried and cost more in capacitance than they gave in resistance; the
    buses were moved off the collector straps instead, which took 0.7 to 1.2 fF of each
    base net's coupling to the output it switches: docs/failures/driver-layout-deemph-min-extracted.md.

Current density (the kit's standard-cell technology LEF, DCCURRENTDENSITY AVERAGE):
Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um; cuts
Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA each. A segment's tail at ff_cold is
about 1.13 mA (benches/nearend.py on the extraction: icc_ma 18.67 mA less about 0.5 mA
of vgh units and 0.5 mA of sink current through RPU, over 16); every wire and via array
that carries it (layout/ffe_driver_seg.py), with its capacity:
    pair collector Metal1 1.85 um (1.85 mA), 4 Via1 and 4 Via2 cuts (1.6 mA); collector
    strap Metal3 0.75 um (1.5 mA); collector stack 16 Via3, 16 Via4 (6.4 mA), 4 TopVia1
    (5.6 mA), 2 TopVia2 (20 mA); rails TopMetal2 2 um (32 mA);
    em: Metal2 bar 1.56 um (3.1 mA) and strap 1.0 um (2 mA); ea: 12 Via2 cuts an emitter
    (4.8 mA), Metal3 bar and strap 0.8 um (1.6 mA), 4 Via2 cuts to MSA's comb (1.6 mA);
    switches: drain comb Metal2 0.8 um (1.6 mA), strips 0.31 um Metal2 (0.62 mA, each
    carries 2/8 of the tail, 0.28 mA) with 9 Via1 cuts each;
    tc: source plate Metal2 2.05 um (4.1 mA), tc line and riser Metal2 1.0 um (2 mA), the
    strip across the tails Metal2 0.65 um (1.3 mA, the narrowest) with 29 to 39 Via1
    cuts a tail;
    te bar Metal2 1.56 um (3.1 mA), RE heads 63 Via1 cuts, vss strap Metal1 2.17 um (2.2 mA)
    to both ends, each end 24 cuts a level Via1 to Via4, 6 TopVia1, 2 TopVia2 (VSS_TV2_H).
    txp, txn up to 17.5 mA (all tails on one side, far end open): each termination head
    190 cuts of each of Via1..Via4 (76 mA), 42 TopVia1 (59 mA) and 9 TopVia2 (90 mA); the
    vcc strap TopMetal2 2.59 um (41 mA). vss: TopMetal2 rails 3 um (48 mA each) at both
    edges of the pair column and at the right of the tail column.
    Level-shift sinks (under 0.4 mA each: the schematic's header): RLC w 0.5 um of rppd
    (1.2 mA/um: 0.6 mA), its lines Metal2 and Metal3 0.46 um (0.92 mA), 2 Via3 from the
    bus, 2 Via2 and 2 Via1 at RLC's left head, 2 Via1 at its right head, 2 Via2 at each end
    of the drop to the sink's collector (0.8 mA each).

Via joints: every joint on a net that carries DC current has at least two cuts
(tests/test_layout_ffe_driver_cuts.py counts them with layout/via_joints.py on the GDS and
lists those nets): 2,718 joints, of which the 432 with one cut are on the switches' gate
nets gm<k> and ga<k> (with the gate MIMs' plates), the inverters' outputs tb<k> and the
code inputs, which carry none. Where a box was too small for two cuts it was lengthened
(the TopVia2 boxes on vcc and vss to 3.9 um, TV2_2; the TopVia1 boxes at the tap inputs,
CDV, CGH and the vgh generator's vb stack to 2.1 um; the base stubs' and the sinks' lines'
Via3 to 0.8 um; RLC's left head stack to 0.82 um; the latches' keeper sources and the
inverters' vdd sources to 0.8 um, MINP's drain reaching tb below its active); 169 joints
on DC nets had one cut before: 65 on vgh, 32 on vdd, 13 on vcc, 3 on vss, 2 on vb, 48 on
the base nets and 6 on the tap inputs.

Sizes and why: segment pitch 17 um, set by the pair part (the latch is 14 um tall, the
gate MIMs 10 x 10 um, the pairs and switches 14.3 um above the tc wire); the tail part is
92 um wide, set by the three tail devices side by side (the npn13G2v PCell is 24.1 um wide
at Nx = 8), with the 22 RE units at 1.4 um pitch (the SalBlock and EXTBlock spacing) under
them, 14.5 um tall. CCM is 45.1 um tall for its 1.75 pF (the schematic's reason); the
sinks sit in the empty corner right of the level-shift tiles, so the block stays 186.0 x
419.1 um = 0.0779 mm2 (signoff figure ffe_driver.area_um2 77943, `signoff run
signoff/driver.toml --only drc,lvs,pex`: DRC clean in the kit's deck, LVS matched, 333
devices and 28 ports).

Extracted (make layout: signoff extract layout/ffe_driver_extract.toml ffe_driver; Magic,
capacitance only; the sum of every wiring capacitor on the net, to any other net):
    txp 89.5 fF, txn 86.7 fF (single column 114.6 / 113.7; estimate 30 fF each); of these
    48 / 55 fF to vss and the substrate; 2.7 fF between each main base net and the output
    its pairs switch (3.4 fF with the buses over the collector straps), 2.2 fF for post
    level-shifted base nets lprep 70.8, lpren 70.2, lmainp 82.3, lmainn 82.0, lpostp 71.4,
    lpostn 69.4 fF (with the 0.34 um buses over the straps 55.1, 49.7, 68.5, 70.2, 56.8,
    49.6; estimate 10 fF); pre to post 28.6 / 29.7 fF per side (the pre stubs pass under
    the post buses; coupling between taps was moved to vss in a copy and deemph_min got
    worse, so it was kept)
    tap inputs prep 11.0, pren 11.0, mainp 17.2, mainn 17.3, postp 10.5, postn 10.5 fF
    vb 684 fF (it crosses every tail); all wiring 3077 fF (make layout's extraction log).
RESULTS on the extraction with the wires' resistance at each corner's temperature
(build/pex/ffe_driver_rc_reduced.spice), pad_esd's extraction, bias_gen's schematic, the
tap inputs behind carve_mux4's output resistance, tt / ss_hot / ss_cold / ff_cold:
    near end, benches/nearend.py (settled, into 50 ohm per side): swing 900.1 / 945.5 /
    938.6 / 853.6 mVppd (at least 800); deemph_min -0.006 / -0.079 / -0.012 / +0.033 dB
    (the row: -0.1 .. 0.1 dB); deemph_max, post 7, 18.00 / 17.63 / 18.01 / 18.10 dB (at
    least 12); AC common mode 10.42 / 8.65 / 10.47 / 11.84 mV rms (at most 12); slowest
    20-80 % edge 20.2 / 23.7 / 20.9 / 18.2 ps (at most 40); vcc current 18.71 / 18.83 /
    18.68 / 18.67 mA.
    inner VBC and VCE of every HBT, benches/ffe_driver_vbc.py: cells/ffe_driver.sch.
    return loss, benches/rl.sp, worst from 10 MHz to 5 GHz: docs/datasheet.md (the
    specification's row: at least 8 dB).
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ffe_driver_kit import Drawing, via_count  # noqa: E402
import ffe_driver_seg as S  # noqa: E402
import ffe_driver_wires as W  # noqa: E402

ORDER = [0, 8, 2, 10, 4, 12, 6, 14, 15, 7, 13, 5, 11, 3, 9, 1]
N_SEG = 16
Y_TOP = 4.45                                  # top of segment 0
Y_BOT = -(N_SEG - 1) * S.PITCH + S.SEG_BOT    # bottom of the last segment
VCC_RAIL = (-1.0, 1.0)                        # TopMetal1, centre, down to the bottom block
CCM_L = 45.1                                  # CCM: 25.8 um wide, 45.1 um tall (about 1.75 pF)
TERM_Y = 8.4 - 1.365                          # the output rails' top end (termination heads)
RD_L = 2.85                                   # RD: rppd w 0.5 um l 2.85 um (1.6 kohm)
RPU_L = 3.37                                  # RPU: rppd w 0.5 um l 3.37 um (1.88 kohm)
RPU_PAD = (2.0 + RPU_L + 0.3, 2.0 + RPU_L + 2.8)   # its vcc pad (TopMetal2), tile y
# the TopVia2 boxes on vcc: 3.9 um along the strap for two cuts (0.9 um at 1.06 um, 0.5 um
# of metal around), where the strap is 2 to 2.6 um
TV2_2 = 3.9
RLC_L = 5.52                                  # RLC: rppd w 0.5 um l 5.52 um (3.0 kohm)
RLC_X = 54.0                                  # RLC's right end of body, in its row
SINK_W = 7.74 + 3 * 2.34                      # npn13G2V Nx=4 PCell width
SINK_RE_L = 4.42                              # its four RE units: rppd w 0.5 um, 2.43 kohm
SINK_X = (57.0, 78.0, 99.0)                   # the sinks' columns
SINK_Y = (Y_BOT - 18.25, Y_BOT - 34.25)       # the sinks' rows (unit origins)


def wires_path(gds, what="wires"):
    """The wire table written beside the GDS: NAME.gds -> NAME.wires.json (what="probes":
    NAME.probes.json, the points that name the nets without a label)."""
    base = gds[:-4] if gds.endswith(".gds") else gds
    return base + "." + what + ".json"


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
    # the vcc rail (TopMetal1, centre) meets the strap, two cuts down between the heads
    d.vias(top, "TopVia2", VCC_RAIL[0], y0 + 6.3 - TV2_2, VCC_RAIL[1], y0 + 6.3)
    return y0 + 6.3


def sink(d, top, x0, yt):
    """One level-shift sink QLS at (x0, yt), drawn as a tail unit is (ffe_driver_seg's
    tail part): npn13G2V Nx=4, its collector strip on Metal2, the emitters' Metal2 bar
    and plate down to four RE units (rppd w 0.5 um l 3.62 um) whose lower heads sit on
    the row's vss bar."""
    q = d.pcell("npn13G2V", Nx=4)
    d.place(top, q, x0, yt)
    d.vias(top, "Via1", x0 + 2.7, yt + 5.1, x0 + SINK_W - 2.7, yt + 5.75)
    d.rect(top, "Metal2", x0 + 2.7, yt + 2.82, x0 + SINK_W - 2.7, yt + 4.38)   # emitters
    re_ = d.pcell("rppd", w="0.5u", l="%gu" % SINK_RE_L, b=0)
    rx0 = x0 + SINK_W / 2 - (1.4 * 3 + 0.5) / 2
    yr = yt - 5.8                                 # lower heads on the row's vss bar
    for j in range(4):
        d.place(top, re_, rx0 + 1.4 * j, yr)
    xe = rx0 + 1.4 * 3 + 0.5
    yh = yr + SINK_RE_L + 0.13                    # the units' upper heads
    d.rect(top, "Metal1", rx0, yh, xe, yh + 0.5)
    d.vias(top, "Via1", rx0, yh, xe, yh + 0.5)
    d.rect(top, "Metal2", rx0, yh, xe, yt + 4.38)


def level_shift_tile(d, size, name, height=None):
    """Coupling MIM (MIM at x 0..size, y 0..height, square unless height is given), RD and
    RPU at its left. Pins (top cell draws the rest): the bottom plate (lX) on Metal5 at x
    -2 .. -0.6; the input X on the TopMetal1 tab x -4.2 .. 0; RPU's upper head on a
    TopMetal2 pad x -9.5 .. -7.5, y RPU_PAD."""
    c = d.cell(name)
    h = size if height is None else height
    d.place(c, d.pcell("cmim", w="%gu" % size, l="%gu" % h), 0.0, 0.0)
    rd = d.pcell("rppd", w="0.5u", l="%gu" % RD_L, b=0)
    rpu = d.pcell("rppd", w="0.5u", l="%gu" % RPU_L, b=0)
    d.place(c, rd, -3.0, 2.0)
    d.place(c, rpu, -8.5, 2.0)
    # RD upper head (y 2 + RD_L + 0.13 .. 0.43) to the bottom plate
    yh = 2.0 + RD_L + 0.13
    d.rect(c, "Metal1", -2.98, yh, -0.6, yh + 0.3)
    d.stack(c, "Metal1", "Metal5", -2.0, yh - 0.28, -0.6, yh + 1.42)
    # RD and RPU lower heads (y 1.57 .. 1.87) on X, up to the TopMetal1 tab
    d.rect(c, "Metal1", -8.48, 1.57, -2.52, 1.87)
    d.rect(c, "Metal1", -3.0, 1.0, -2.5, 1.87)
    d.stack(c, "Metal1", "TopMetal1", -3.6, -1.1, -1.6, 1.0)      # 2.1 um: 2 TopVia1
    d.rect(c, "TopMetal1", -4.2, -1.0, 1.5, h)   # overlaps the plate's TopMetal1
    # RPU upper head (y 2 + l + 0.13 .. 0.43) to TopMetal2 (vcc)
    d.rect(c, "Metal1", -9.5, 2.0 + RPU_L + 0.13, -7.5, RPU_PAD[1])
    d.stack(c, "Metal1", "TopMetal2", -9.5, RPU_PAD[0], -7.5, RPU_PAD[0] + TV2_2)
    return c


def bottom_block(d, top):
    yb = Y_BOT - 1.5
    # ---------------------------------------------- level-shift sinks: RLC rows, QLS
    # each base net runs on Metal3 from its bus to the left head of its RLC (lying at
    # x 48 .. 54.4 in its row); RLC's right head feeds, on Metal2 and a Metal3 drop, the
    # collector of its sink QLS (npn13G2V Nx=4 over four RE units), in two rows of three
    # below, beside the pair column
    rlc = d.pcell("rppd", w="0.5u", l="%gu" % RLC_L, b=0)
    nets = ["lpren", "lpostn", "lmainp", "lmainn", "lpostp", "lprep"]
    ty = {}
    rls_y = {}
    rlc_run = {}
    rls_cuts = {}
    for i, n in enumerate(nets):
        y = yb - 1.0 - 1.4 * i
        ty[n] = y
        rls_y[n] = y + 0.25
        rlc_run[n] = round(RLC_X - RLC_L - 0.13 - (S.BUS_FEED[n][0] + S.BUS_FEED[n][1]) / 2, 4)
        d.place(top, rlc, RLC_X, y, rot=1)          # R90: body x RLC_X - l .. RLC_X
        xl = RLC_X - RLC_L                            # left head: xl - 0.43 .. xl - 0.13
        # (the head's stack 0.82 um long and the Via3 box 0.8 um tall: two cuts each)
        d.rect(top, "Metal1", xl - 0.95, y + 0.02, xl - 0.13, y + 0.48)
        head = d.stack(top, "Metal1", "Metal3", xl - 0.95, y + 0.02, xl - 0.13, y + 0.48)
        bx = S.BUS_FEED[n]
        d.rect(top, "Metal3", bx[0], y + 0.02, xl - 0.13, y + 0.48)
        rls_cuts[n] = {"Via3": d.vias(top, "Via3", bx[0], y - 0.15, bx[1], y + 0.65),
                       "Via1": head[0], "Via2": head[1]}
        # right head (the sink's collector): x RLC_X + 0.13 .. + 0.43, to Metal2
        d.rect(top, "Metal1", RLC_X + 0.13, y + 0.02, RLC_X + 1.3, y + 0.48)
        d.vias(top, "Via1", RLC_X + 0.13, y + 0.02, RLC_X + 1.3, y + 0.48)
        row, col = divmod(i, 3)
        x0 = SINK_X[col]
        yt = SINK_Y[row]
        xd = x0 + 3.4 + 1.6 * row                     # the drop, over the unit's C strip
        d.rect(top, "Metal2", RLC_X + 0.13, y + 0.02, xd + 0.35, y + 0.48)
        d.vias(top, "Via2", xd - 0.35, y - 0.15, xd + 0.35, y + 0.65)
        d.rect(top, "Metal3", xd - 0.25, yt + 5.1, xd + 0.25, y + 0.65)
        d.rect(top, "Metal2", xd - 0.35, yt + 5.1, xd + 0.35, yt + 6.3)
        d.vias(top, "Via2", xd - 0.35, yt + 5.1, xd + 0.35, yt + 6.3)
        sink(d, top, x0, yt)
    # the sinks' rows: vb (Metal1 bar to the vb rail's Metal4), vss (Metal1 bar with
    # substrate ties, to the TopMetal2 rail at the right)
    tap = d.pcell("ptap1", w="1u", l="1u")
    probes = {}
    for i, n in enumerate(nets):
        row, col = divmod(i, 3)
        x0, yt = SINK_X[col], SINK_Y[row]
        xd = x0 + 3.4 + 1.6 * row
        probes["sc_" + n[1:]] = ["Metal3", xd, yt + 5.6]           # the drop to the collector
        probes["se_" + n[1:]] = ["Metal2", x0 + SINK_W / 2, yt + 3.6]   # the emitters' bar
    for yt in SINK_Y:
        xr = SINK_X[-1] + SINK_W - 3.345
        d.rect(top, "Metal1", S.RAIL_VB_T[0], yt + 1.45, xr, yt + 2.1)
        d.stack(top, "Metal1", "Metal4", S.RAIL_VB_T[0], yt + 1.45, S.RAIL_VB_T[1], yt + 2.1)
        vy = (yt - 7.3, yt - 5.13)
        d.rect(top, "Metal1", SINK_X[0] - 2.0, vy[0], S.RAIL_VSS_T[1], vy[1])
        # ties every 4 um, clear of the RE units' lower heads
        res = [(x0 + SINK_W / 2 - 3.5, x0 + SINK_W / 2 + 3.5) for x0 in SINK_X]
        x = SINK_X[0] - 1.0
        while x < S.RAIL_VSS_T[0] - 2.0:
            if not any(a - 1.0 < x < b for a, b in res):
                d.place(top, tap, x, vy[0] + 0.05)
            x += 4.0
        d.stack(top, "Metal1", "TopMetal1", S.RAIL_VSS_T[0], vy[0], S.RAIL_VSS_T[1], vy[1])
        d.vias(top, "TopVia2", S.RAIL_VSS_T[0], vy[1] - S.VSS_TV2_H, S.RAIL_VSS_T[1], vy[1])
    # -------------------------------------------------------------- level-shift tiles
    ya = yb - 9.0 - (CCM_L + 2.6)
    yrow = {"A": ya, "B": ya - 22.9, "C": ya - 45.8}
    tm = level_shift_tile(d, 25.8, "ls_main", CCM_L)
    ta = level_shift_tile(d, 18.3, "ls_alt")
    # net, base net, tile, plate height and width, x, row
    tiles = [("mainp", "lmainp", tm, CCM_L, 25.8, -29.0, "A"),
             ("postn", "lpostn", ta, 18.3, 18.3, -25.0, "B"),
             ("pren", "lpren", ta, 18.3, 18.3, -25.0, "C")]
    bus_end = {}
    tab_y, tab_cuts, tab_metal = {}, {}, {}
    for side in (1, -1):
        for x_net, l_net, cell, size, width, x0, row in tiles:
            if side < 0:
                x_net = {"mainp": "mainn", "postn": "postp", "pren": "prep"}[x_net]
                l_net = "l" + x_net
            y0 = yrow[row]
            if side > 0:
                d.place(top, cell, x0, y0)
            else:
                d.place(top, cell, -x0, y0, mirror_x=True)
            bx = S.BUS_FEED[l_net]
            # Metal5 tab from the bottom plate's upper edge onto the bus, Via4 there; a bus
            # beside the plate (main, inside it) gets the tab across to the plate's edge
            px = (x0 + 0.6, x0 + width - 0.6) if side > 0 else (-x0 - width + 0.6, -x0 - 0.6)
            bc = (bx[0] + bx[1]) / 2
            if px[0] <= bc <= px[1]:
                d.rect(top, "Metal5", bx[0] - 0.2, y0 + size + 0.5, bx[1] + 0.2, y0 + size + 2.6)
            else:
                # flush with the plate's edge (0.6 um above the MIM), and a patch that
                # overlaps both inside the plate
                d.rect(top, "Metal5", min(bx[0] - 0.2, px[1]), y0 + size + 0.6,
                       max(bx[1] + 0.2, px[0]), y0 + size + 2.6)
                e = px[1] if bc > px[1] else px[0]
                d.rect(top, "Metal5", e - 1.0, y0 + size + 0.3, e + 1.0, y0 + size + 1.6)
            d.vias(top, "Via4", bx[0], y0 + size + 0.6, bx[1], y0 + size + 2.6)
            bus_end[l_net] = y0 + size + 0.6
            tab_y[l_net] = y0 + size + 1.6
            across = 0.0 if px[0] <= bc <= px[1] else min(abs(bc - px[0]), abs(bc - px[1]))
            tab_metal[l_net] = (["Metal5", 2.1, round(across, 4)] if across > 0 else
                                ["Metal5", round(bx[1] - bx[0] + 0.4, 4), 1.0])
            tab_cuts[l_net] = via_count("Via4", bx[0], y0 + size + 0.6, bx[1], y0 + size + 2.6)
            # the input pin on its TopMetal1 tab
            tx = (x0 - 4.2, x0 - 0.5) if side > 0 else (-x0 + 0.5, -x0 + 4.2)
            d.label(top, "TopMetal1", x_net, tx[0], y0 + 2.0, tx[1], y0 + 6.0)
            # vcc: RPU's TopMetal2 pad to the centre rail
            px = (x0 - 9.5, VCC_RAIL[0]) if side > 0 else (VCC_RAIL[1], -x0 + 9.5)
            d.rect(top, "TopMetal2", px[0], y0 + RPU_PAD[0], px[1], y0 + RPU_PAD[1])
            if side > 0:
                d.vias(top, "TopVia2", VCC_RAIL[0], y0 + RPU_PAD[0], VCC_RAIL[1],
                       y0 + RPU_PAD[0] + TV2_2)
    # buses: over the segment stack at their width, below it at their feed width down
    # to their tabs
    for n, bx in S.BUS.items():
        d.rect(top, "Metal4", bx[0], Y_BOT, bx[1], -1.35)
        fx = S.BUS_FEED[n]
        d.rect(top, "Metal4", fx[0], bus_end[n], fx[1], Y_BOT + 0.5)
    # -------------------------------------------------------------- vgh generator, CDV
    yg = yrow["C"] - 2.5
    q5 = d.pcell("npn13G2V", Nx=5)
    for x0 in (-10.0, 8.1):
        d.place(top, q5, x0, yg - 8.0)
        d.vias(top, "Via1", x0 + 2.7, yg - 8.0 + 5.1, x0 + 14.4, yg - 8.0 + 5.75)
    d.rect(top, "Metal2", -7.3, yg - 2.9, 27.5, yg - 2.25)          # vghc
    d.rect(top, "Metal2", -7.3, yg - 5.18, 22.5, yg - 3.62)         # ghe
    probes["vghc"] = ["Metal2", 10.0, yg - 2.575]
    probes["ghe"] = ["Metal2", 10.0, yg - 4.4]
    probes["vgh"] = ["Metal4", sum(S.RAIL_VGH) / 2, Y_TOP - 1.0]
    for n in nets:
        probes[n] = ["Metal4", S.BUS_CX[n], Y_BOT + 1.0]              # the base buses
    d.rect(top, "Metal1", -10.8, yg - 6.55, 21.855, yg - 5.9)       # vb
    d.stack(top, "Metal1", "TopMetal1", -10.9, yg - 7.0, -8.8, yg - 5.2)   # 2 TopVia1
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
    d.stack(top, "Metal4", "TopMetal1", 40.0, yg - 9.0, 42.0, yg - 6.9)    # 2 TopVia1
    d.rect(top, "TopMetal1", 40.0, yg - 11.5, 42.0, yg - 7.2)       # overlaps the plate
    d.rect(top, "Metal5", 42.6, yg - 20.0, S.HALF_W, yg - 17.0)
    # RGH upper head on vcc
    d.rect(top, "Metal1", 32.02, yg - 1.52, 33.98, yg + 0.5)
    d.stack(top, "Metal1", "TopMetal2", 32.0, yg - 1.52, 34.0, yg - 1.52 + TV2_2)
    d.rect(top, "TopMetal2", VCC_RAIL[0], yg - 1.52, 34.0, yg + 0.5)
    d.vias(top, "TopVia2", VCC_RAIL[0], yg - 1.52, VCC_RAIL[1], yg - 1.52 + TV2_2)
    # CDV on vb: top plate to the vb rail, bottom plate to the left vss rail
    cdv = d.pcell("cmim", w="30u", l="30u")
    d.place(top, cdv, -42.0, yg - 30.0)
    d.rect(top, "TopMetal1", -13.5, yg - 7.0, -8.8, yg - 5.2)        # overlaps the plate
    d.rect(top, "TopMetal1", -42.5, yg - 3.0, -38.0, yg + 3.0)       # overlaps the plate
    d.stack(top, "Metal4", "TopMetal1", -42.5, yg + 1.2, -40.5, yg + 3.3)   # 2 TopVia1
    d.rect(top, "Metal4", S.RAIL_VB[0], yg + 1.2, S.RAIL_VB[1], Y_TOP)
    d.rect(top, "Metal5", S.RAIL_VSS_L[0], yg - 20.0, -42.6, yg - 17.0)
    d.stack(top, "Metal5", "TopMetal2", S.RAIL_VSS_L[0], yg - 20.0, -43.7, yg - 20.0 + TV2_2)
    return yg - 30.6, yg, {"tab_y": tab_y, "tab_cuts": tab_cuts, "tab_metal": tab_metal,
                           "rls_y": rls_y, "rlc_run": rlc_run, "rls_cuts": rls_cuts,
                           "probes": probes}


def build(out_gds, png=None):
    d = Drawing()
    top = d.cell("ffe_driver")
    seg = S.segment(d)
    for i, k in enumerate(ORDER):
        y = -i * S.PITCH
        d.place(top, seg, 0.0, y)
        # the alternate pair's base goes to its tap's bus
        bl, br = ("lpren", "lprep") if k < 8 else ("lpostn", "lpostp")
        for n, m in ((bl, -1), (br, 1)):
            stub = S.alt_stub(k, m)
            d.rect(top, "Metal3", stub[0], y + S.BASE_Y[0], stub[1], y + S.BASE_Y[1])
            d.vias(top, "Via3", *S.base_via_box(n, stub, y))
        tp = S.T_PORT
        d.label(top, "Metal3", code_name(k), tp[0], y + tp[1], tp[2], y + tp[3])
    y_vcc = terminations(d, top)
    y_end, yg, taps = bottom_block(d, top)
    # vertical rails
    for rx in (S.RAIL_VSS_L, S.RAIL_VSS_R):
        d.rect(top, "TopMetal2", rx[0], y_end, rx[1], Y_TOP)
    # the tail parts' rails: vss on TopMetal2 (the inner one over both parts' stacks),
    # vb on Metal4, joined to the vb rail at the left by a Metal5 strap under the stack
    d.rect(top, "TopMetal2", S.RAIL_VSS_M[0], Y_BOT, S.RAIL_VSS_M[1], Y_TOP)
    d.rect(top, "TopMetal2", S.RAIL_VSS_T[0], SINK_Y[-1] - 9.5, S.RAIL_VSS_T[1], Y_TOP)
    # the pair parts' vss rails, left (the gate MIMs) and right (the latches), joined
    # above the top segment
    d.rect(top, "Metal1", S.RAIL_VSS_L[0], Y_TOP + 0.15, S.RAIL_VSS_R[1], Y_TOP + 0.95)
    for rx in (S.RAIL_VSS_L, S.RAIL_VSS_R):
        d.stack(top, "Metal1", "TopMetal2", rx[0], Y_TOP - 0.3, rx[1], Y_TOP - 0.3 + TV2_2)
    yvb = (Y_BOT - 1.0, Y_BOT - 0.3)
    d.rect(top, "Metal4", S.RAIL_VB_T[0], SINK_Y[-1] + 1.45, S.RAIL_VB_T[1], Y_TOP)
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
    # the drawn wires' table for layout/wire_resistance.py, beside the GDS
    wires = W.table(ORDER, taps, TERM_Y, Y_BOT)
    with open(wires_path(out_gds), "w") as f:
        json.dump(wires, f, indent=1, sort_keys=True)
    # a point on each net that carries no label, for naming the nets of the via joints
    # (layout/via_joints.py; tests/test_layout_ffe_driver_cuts.py)
    probes = {n: [p] for n, p in taps["probes"].items()}
    for i, k in enumerate(ORDER):
        probes.update({n: [p] for n, p in S.net_probes(k, -i * S.PITCH).items()})
    with open(wires_path(out_gds, "probes"), "w") as f:
        json.dump(probes, f, indent=1, sort_keys=True)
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
