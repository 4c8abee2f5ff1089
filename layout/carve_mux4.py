"""carve_mux4 layout: the kit's PCells at hand-written coordinates, metal drawn here.

Run:  $PYTHON_EXE layout/carve_mux4.py build/gds/carve_mux4.gds [--png docs/plots/carve_mux4_layout.png]
(seconds; `make layout`). The GDS and the drawn wires' table beside it
(build/gds/carve_mux4.wires.json) are build products and are not committed. signoff
checks and extracts it (signoff/carve.toml: drc, lvs, pex).

Floor plan (um; x = 0 is the axis of the output pair, the driver is above the top edge;
four slices k = 0..3 at x = -40.5, -13.5, 13.5, 40.5, the right two drawn as mirror images
of the left two, so everything below is symmetric about x = 0 except the clock stems and
pins, CREF (bottom left) and the bias corner (bottom right)):

    y  25 .. 29    vcc strap (TopMetal2) along the driver-side edge over RCM's upper heads;
                   the pins onb on op opb (TopMetal1 1.8 um, at x -9.6, -3.8, 2.0, 7.8) end
                   at the edge
    y  24          RCM: four rppd w 20 um l 0.5 um, x -53.6 .. 53.6, the centre kept free
                   for the four output lines
    y  20 .. 23    vl: Metal1, Metal2 and Metal3 over the whole bar
    y  15 .. 20    the load halves RLNB RLNA | RLPA RLPB (rppd w 4 um l 1.6 um) at
                   x -10.7 .. 10.7; lower heads: on by TopMetal1 to bus B, op by a Metal5
                   jumper under bus B to bus A, onb and opb to their pins only
    y  11 .. 13.5  bus B (on), TopMetal1 2.5 um, x -49.1 .. 49.1
    y  4.5 .. 7    bus A (op), TopMetal1 2.5 um, x -37.9 .. 37.9; each slice's QDkN
                   collector stack rises into it, each QDkP collector reaches bus B by a
                   Metal5 jumper (4 um) under bus A
    y  -3 .. 4     the data pairs QDkP (outer) QDkN (inner), npn13G2 Nx=3; their emitters
                   (e) on Metal2 and Metal3, dropped 4 um wide to the steering collector
    y  -2 .. -4.6  four Metal4 tracks a side for the base nets db, from the bases' stacks
                   out to the db channel lines at x -/+60 .. 64
    y -11 .. -4    QSk npn13G2 Nx=4; its emitters down to et (Metal3, 5.2 um); its base
                   widened at the outer end into the window line (Metal4, x -/+43.65,
                   -/+16.65) that comes up from the follower
    y -15 .. -12   et bar, Metal3 3 um, x -52.5 .. 52.5
    y -39 .. -16   the output tail: twelve npn13G2v Nx=8 in three rows of four, one column
                   under each slice; row 0 on vbl, row 2 on vbh, row 1 vbl outer, vbh inner
                   (6 + 6 units, symmetric); per device two et lines (Metal3 1.5 um) and a
                   vss line (Metal3 7.1 um) run down over the columns
    y -45 .. -40   tail vss bar (Metal3 5.6 um) with substrate ties (y -43 .. -42), stacked
                   to the vss rails over their whole width from y -52 to -40
    y -52 .. -44   QFTk npn13G2v Nx=8 (collector = window line wk), RFTk (eight rppd units
                   w 0.5 um l 3.62 um) under its emitters; follower vss bar (Metal1)
    y -69 .. -62   QFk npn13G2 Nx=1 (8.5 um from the slice centre towards the axis), RWk (3 um),
                   the window line's island (TopVia1, Via4) at x -3.15; the followers'
                   vcc line (Metal3) and their vcc strap (TopMetal1)
    y -94 .. -72   CWBk 22 x 22 um: top plate wk, bottom plate wfk (QF's emitter and RW
                   reach it on Metal5); QF's base line gk (Metal4) runs under it
    y -117 .. -95  window gate k: RGk, QGA QGR QGB (npn13G2v El=1 Nx=1) at slice centre
                   -8.74, 0, +8.74, QGTk (Nx=6) under them on vbl, the gate vcc bar
                   (Metal2) and vss bar (Metal2 over Metal1 with ties)
    y -127 .. -120 the clock band: Metal4 tracks (cin, cqn, cip; cqn's stem; vref; cqp;
                   the cin and cip stems), Metal3 drops to the gate inputs' bases
    y -131 .. -128 clock pins (Metal3) at x -71.48 (cin), 0 (cqp), 44.48 (cqn),
                   71.48 (cip), each with its RR (rppd w 0.5 um l 7.5 um, lying) to the
                   vref line (Metal2) along the bottom edge; the load plates of cin and
                   cip (Metal4 4.4 x 45 um, CLK_STUB) over them; CREF 15 x 15 um at the
                   bottom left
    sides          the eight data level shifts: CD (26 x 26 um MIM, top plate db, bottom
                   plate d with the pin on a Metal5 tab at the outer edge), RD and RU beside
                   it, in a column of four a side (x -/+72 .. -/+107.5, d0p d0n d1p d1n
                   on the left from the top, d3n d3p d2n d2p on the right); the four RS
                   (rppd w 0.5 um l 78.5 um, straight) a side in a column at x -/+65 .. 70
    bottom right   vb -> vbl: QR (Nx=4) over RR (four units), MP1 MP2 (hv pmos w 10 um
                   l 0.5 um ng 2) in one well with its tie, QD (Nx=4), CVBL 10 x 10 um;
                   the vbl and vb risers (Metal2, x 61.2 and 62.4) up the right side
    rails          vss TopMetal2 at x -/+50.5 .. 54.5, vcc TopMetal2 at x -/+56.5 .. 60.5

Why: the output loads and op / on sit at the driver-side edge over the data pairs, so
op and on stay on two short TopMetal1 buses; the tail sits right under the steering
transistors (et short, its 5.5 mA on wide Metal3), the four slices share one pitch
(27 um) from the pairs down to the gates, so every window line runs straight up its
slice (gate -> follower -> CWB -> steering base) and the four are alike; the gates are
mirror images about x = 0. The data tiles are too large for the slices (eight 1 pF MIMs)
and go to the sides, where their base nets run on Metal4 tracks into the pair row.

Clock inputs: all eight branches, pin to gate-input base, have one centre-line length,
CLOCK_BRANCH_UM = 71.015 um (clock_branches(), tests/test_layout_carve_mux4.py): cqp feeds
the two outermost inputs (x -/+49.24) from x = 0; cin, cqn and cip feed neighbouring
inputs 9.52 um apart, so each takes a 44.48 um stem track (DETOUR) to make up the
difference. Equal branches alone left the Q pair more loaded than the I pair (cip 12.2,
cin 11.8, cqp 16.5, cqn 12.5 fF with 2.8 fF between cqp and cqn), and the scratch run
on that extraction gave windows of 101.4 / 97.9 / 101.8 / 98.9 ps and an I-to-Q skew of
+1.3 ps at the carve clock pins (docs/failures/carve-layout-clock-load.md). So the vref
track now lies between cqn's stem and cqp's track (cqp-cqn 0.25 fF), and cin and cip
each carry a dead-end Metal4 plate (CLK_STUB) whose size was set on the extraction so
that the pairs' mean loads match, the p-n coupling counted twice (the pair's two sides
swing opposite): I (15.57 + 14.86) / 2 = 15.22 fF, Q (17.90 + 12.74) / 2 = 15.32 fF. The
pairs' two sides still differ (cqp 17.65 against cqn 12.49 fF: cqp's long track).

Current density (the kit's standard-cell technology LEF, DCCURRENTDENSITY AVERAGE):
Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15, TopMetal2 16 mA/um; Via1 to Via4
0.4 mA a cut, TopVia1 1.4, TopVia2 10. The output tail is sized for I_TAIL_MA = 5.5 mA
(the schematic header: 4.73 mA mean at tt, 5.52 mA instantaneous), all of it through one
data pair and one steering transistor when its window is open, the twelve tail devices
0.46 mA each. tail_path() lists each piece with its width or cuts and capacity (cut
counts as Drawing.vias puts them in the drawn boxes; tests/test_layout_carve_mux4.py):
    RCM: four rppd w 20 um, 1.4 mA each (1.2 mA/um: 24 mA); upper heads 328 cuts of each
      of Via1..Via4, 92 TopVia1, 20 TopVia2 a unit; vl bar Metal1 + Metal2 + Metal3 2.4 um
      (12 mA; each side's half, 2.75 mA, runs in to the loads), 205 Via1 and Via2 cuts a
      unit's width
    load halves rppd w 4 um (4.8 mA), 2.75 mA each (main tap, the halves in parallel)
      or the pre/post tail (2.75 mA) in RLPA alone; lower-head stack 32 cuts a level
      (12.8 mA), 4 TopVia1 (5.6 mA); op jumper Metal5 3.96 um (7.9 mA), 8 TopVia1 into
      bus A (11.2 mA); buses TopMetal1 2.5 um (37.5 mA)
    data pair collector: Metal1 5.55 x 1.88 um, 33 cuts of Via1..Via4 (13.2 mA), 6 TopVia1
      (8.4 mA); QDkP jumper Metal5 4 um (8 mA), 8 TopVia1 at bus B (11.2 mA)
    e: 33 Via2 an emitter (13.2 mA), Metal2 + Metal3 1.555 um (6.2 mA), drop 4 um of
      each (16 mA); QS collector 45 Via1 and 45 Via2 (18 mA)
    et: 45 Via2 on QS's emitters (18 mA), drop Metal3 5.2 um (10.4 mA), bar Metal3 3 um
      (6 mA); per tail device 39 Via1 on its collector (15.6 mA), 2 x 3 Via2 to the two
      et lines (2.4 mA), et lines Metal3 1.5 um (3 mA; three half-devices, 0.7 mA)
    vss: 45 Via2 on each tail device's emitters (18 mA), vss lines Metal3 7.1 um (14 mA;
      three devices, 1.4 mA), tail vss bar Metal3 5.6 um (11.2 mA) with 8 Via1 and 8 Via2
      at each tie; at each end 200 Via3, 200 Via4, 56 TopVia1, 12 TopVia2 (the rail's
      width, 12.2 um tall): sized for its resistance, not its current. With 48, 48, 12
      and 2 cuts and a 3 um bar the tail's emitters sat 4.3 to 5.4 mV above the rails
      (the table's typical values), and the tail, whose base line is made against the
      bias corner's vss, lost about 10 % of its current: swing 594.5 against 660.0 mVppd
      in the carve bench at ss_hot (docs/failures/carve-layout-tail-vss-return.md)
    gate tails (0.3 mA): 29 Via1 on QGT's collector, t drop Metal2 0.8 um (1.6 mA), vss
      bar Metal2 0.8 um (1.6 mA, four tails 1.2 mA) with 2 x 12 Via1 a slice
    follower tails (0.4 mA): 39 Via1 on QFT's collector, RFT heads 21 Via1, tf plate
      Metal2 10.3 um; follower vss bar Metal1 1.87 um (1.87 mA, four tails 1.6 mA), at
      each end 48 cuts of Via1..Via4, 12 TopVia1, 2 TopVia2; QF collector 8 Via1 and 8
      Via2 to the vcc line (Metal3 0.8 um), QF emitter 12 Via2..Via4
    every via array has at least MIN_CUTS = 2 cuts (Art.v stops the script otherwise).

Area: 215.0 x 160.8 um = 34,572 um2 (signoff figure carve_mux4.area_um2 34572, `signoff
run signoff/carve.toml --only drc,lvs,pex`: DRC clean in the kit's deck, LVS "112 devices
and 21 ports match", wiring 1317 fF; about 10 s wall, 20 to 24 CPU s).

Extracted wiring capacitance (that run's netlist, Magic, capacitance only; the sum of every
wiring capacitor on the net, to any net), against the estimate each replaces (the
schematic's wire-load capacitors before this layout):
    window nets w0..w3     24.6 / 23.4 / 23.3 / 24.6 fF   (10 fF each); 11 to 13 to vss,
                           3.1 to vb, 2.8 to tf, 2.0 to wf, 1.6 to et
    follower emitters wf   14.3 / 13.8 / 13.8 / 14.3      (6.5: wire and CWB's plate)
    gate outputs g         11.3 each                      (5)
    gate emitters t        11.8 each                      (3)
    follower tails tf      12.7 / 12.6 / 12.6 / 12.7      (2)
    steering emitters e    11.5 / 11.0 / 10.8 / 11.7      (3)
    tail node et           151.6                          (5): 95 to vss, 21 to vbl,
                           19 to vbh, most of it inside the twelve Nx=8 tail cells
    clocks (inside)        cip 15.6, cin 14.9, cqp 17.7, cqn 12.5   (none); cqp-cqn 0.25,
                           cqp-vref 4.8, cqn-vref 2.7, cip-cqp and cin-cqp 1.4, cip-cqn 1.3
    op, on                 30.9 / 35.0                    (20 each, the route to the
                           driver); 7.3 between them, 15.6 / 19.1 to vss: on has the
                           longer bus (B) and the four Metal5 jumpers under bus A
    opb, onb               5.1 each                       (none)
    vl                     50.4                           (3)
    vref, pg               51.0, 9.3                      (5, 3)
    data pins d            12.5 to 13.2                   (6: CD's plate)
    base nets db           db0p 17.4, db0n 23.6, db1p 30.7, db1n 30.7, db2p 30.1, db2n 31.8,
                           db3p 21.2, db3n 18.8           (2); db1p-db1n 10.5 (tracks)
    vb, vbl, vbh           63.7, 142.8, 70.5              (none)
Resistance: the drawn wires' table (layout/carve_mux4_wires.py: the outputs' pin lines,
load heads, buses and collector stacks, vl, the emitter bars, et with its bar and lines,
the output tail's return to the vss rails, the clock branches), written beside the GDS
(NAME.wires.json), goes through layout/wire_resistance.py into Magic's capacitance-only
extraction (build/pex/carve_mux4_rc_reduced.spice, `make layout`), the netlist that
signoff and the benches run by hand simulate (benches/spicekit.py DRAWN; its figures:
docs/datasheet.md, "Wire resistance at each corner").
Magic's own resistance extraction does not serve the cell: a copy of signoff/carve.toml with
parasitics = "rc" (build/carve_rc, on the layout before the clock plates) ran in 6 s,
LVS matched, the wiring capacitance stayed 1309 fF, and Magic's log gave 187 "Missing
gate connection of device ...", 378 "Missing terminal connection ...", 312 "Missing
substrate connection ...", 12 "Orphaned node ... arbitrarily attached" and "Nets
extracted: 74 (0.406593)"; signoff noted "Magic extracts no resistance in the wires to
an npn13G2". Its 1,883 wiring resistors fell on vss (1,501), vcc, vl, opb, onb, op, on,
e, et, the data and base nets; none on a window net, one on each clock.
Simulated (scratch runs, not bench figures): benches/carve_mux4_tran.py at tt, its three
carve_mux4 replaced by this extraction (a copy of the bench under build/ whose vbl probe
reads the deck's vbl1: the bench's own probe x1.vbl names no node, vbl being a port; the
extracted HBTs renamed to the schematic's names by their nets, for its device groups):
0 errors of 255, eye 639.5 mV and 0.96 UI, 698 mVppd, windows 99.62 / 99.84 / 100.2 /
100.4 ps (0.76 ps apart), I-to-Q skew -0.13 / +0.02 ps, supply 8.22 mA, inner_vbc_ok,
vbci_margin_min_v 0.225 V; 1452 CPU s. The same copy on the schematic (no wire loads):
0 errors, 618.5 mV and 0.98 UI, 658 mVppd, windows 99.80 to 100.5 ps (0.67 apart), skew
-0.09 ps, 217 CPU s: the extraction costs the bench about seven times the CPU. Before the
clock plates the extraction gave 0 errors, 638.1 mV, 0.98 UI and the unequal windows
above (1338 CPU s). The same copy on this extraction at ss_hot / ss_cold: 0 / 0 errors of
255, eye 608.8 / 679.1 mV and 0.98 / 0.96 UI, windows 99.65 to 100.4 / 99.65 to 100.3 ps
(0.77 / 0.68 ps apart), I-to-Q skew within 0.16 ps, inner_vbc_ok, smallest inner-VBC
margin 0.037 V (data pairs) / 0.028 V (output tail: 0.592 V against 0.62 V); 1440 / 1758
CPU s. Not run with that copy: ff_cold and the mismatch samples. The carve bench
(benches/carve.py, signoff run signoff/carve.toml: this extraction, the extracted driver
and pads, cml_buf, cml_latch and bias_gen as schematics) at tt / ss_hot / ss_cold /
ff_cold: 0 errors in 127 bits, eye width 0.99 / 0.98 / 0.99 / 0.99 UI, eye height 572.9 /
515.4 / 601.6 / 554.7 mV, 286 to 328 CPU s a corner.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ffe_driver_kit import Drawing, via_count  # noqa: E402
from ffe_driver import render  # noqa: E402  (the same picture as the driver's)
import carve_mux4_wires  # noqa: E402

# ---------------------------------------------------------------- the kit's limits
# DC current density (the kit's standard-cell technology LEF, DCCURRENTDENSITY AVERAGE)
MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
             "TopMetal1": 15.0, "TopMetal2": 16.0}
MA_PER_CUT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
              "TopVia2": 10.0}
MIN_CUTS = 2
# the output tail's current at ff_cold, rounded up (the schematic's header: 4.73 mA mean
# at tt, 5.52 mA instantaneous): every wire and via of the tail path is sized for it
I_TAIL_MA = 5.5
I_GATE_MA = 0.3          # a window gate's tail (QGT)
I_FOLLOWER_MA = 0.4      # a window follower's tail (QFT over RFT)


METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_ORDER = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def width_for(layer, i_ma):
    """Smallest metal width (um) that carries i_ma at the kit's DC density."""
    return i_ma / MA_PER_UM[layer]


def cuts_for(via, i_ma):
    """Cuts a via array needs for i_ma, never fewer than MIN_CUTS."""
    n = -(-i_ma // MA_PER_CUT[via])
    return max(MIN_CUTS, int(n))


def capacity_ma(layer, width):
    return MA_PER_UM[layer] * width


# ---------------------------------------------------------------- floor plan (um)
P = 27.0                                  # pitch of the four slices (group k at C[k])
C = [(k - 1.5) * P for k in range(4)]
SIDE = [-1, -1, 1, 1]                     # left slices drawn as is, right ones mirrored
# output band
BUS_A = (4.5, 7.0)                        # op bus, TopMetal1
BUS_B = (11.0, 13.5)                       # on bus, TopMetal1
Y_RL = 17.8                               # RLN, RLP body bottom (l 1.6)
VL_BAR = (20.2, 22.6)                     # vl, Metal2 + Metal3
Y_RCM = 24.0                              # RCM bodies (l 0.5)
VCC_TOP = (25.2, 29.2)                    # vcc strap, TopMetal2, the driver-side edge
RCM_X = (-53.6, -31.8, 11.8, 33.6)         # RCM units' left edges
RL_X = ((-10.7, "onb"), (-4.9, "on"), (0.9, "op"), (6.7, "opb"))   # load halves
# pair row
YD = 0.0                                  # data pairs' emitter line
COL_STACK = (1.5, 2.9)                    # the data pairs' collector stacks (y)
YS = -8.0                                 # steering transistors' emitter line
DB_TRACK = [-2.0, -2.85, -3.7, -4.55]       # the base nets' Metal4 tracks (centres)
ET_BAR = (-15.2, -12.2)                   # et, Metal3
YT = [-22.8, -31.0, -39.2]                # tail rows (npn13G2v Nx=8 origins)
TAIL_VSS = (-42.8, -39.8)                 # tail vss ties (Metal1 strip at its bottom)
TAIL_VSS_BAR = (-45.4, -39.8)             # tail vss bar, Metal3 (5.6 um)
TAIL_VSS_STACK_Y = (-52.0, -39.8)         # its stacks to the vss rails (the rails' width)
# follower slice
YF = -51.6                                # QFT origin
YR = YF - 7.0                             # RFT bodies
FVSS = (YR - 2.0, YR - 0.13)              # follower vss bar, Metal1
FVCC = (-62.9, -62.1)                     # QF collectors' vcc line, Metal3
YQF = -66.0                               # QF emitter line
YW = -69.0                                # RW body bottom
Y_CWB = -94.0                             # CWB bottom (22 x 22)
# gate slice
YG = -108.5                               # QGA QGR QGB origins
YGT = YG - 8.2                            # QGT origin
GVCC = (YG + 12.2, YG + 13.0)             # gate vcc bar, Metal2
GVSS = (YGT - 2.6, YGT - 1.8)             # gate vss bar, Metal2
Q_IN = 8.74                               # gate input devices at c -/+ Q_IN
# clock band: Metal4 tracks, Metal3 stems and drops
Y_T1 = -120.5                             # cin, cqn, cip distribution
Y_CQN_S = -122.0                          # cqn stem track
Y_VREF = -123.5                           # vref track, between cqn's stem and cqp
Y_T2 = -125.0                             # cqp distribution
Y_S2 = -126.5                             # cin, cip stem tracks
Y_PIN = -128.5                            # clock pins (bottom edge)
Y_RR = -129.6                             # RR0..RR3 (lying, l 7.5)
VREF_LINE = (-131.6, -131.0)              # vref, Metal2
# rails
VSS_RAIL = (50.5, 54.5)                   # TopMetal2, mirrored
VCC_RAIL = (56.5, 60.5)                   # TopMetal2, mirrored
VBL_X = (61.2, 61.8)                      # vbl riser, Metal2 (right)
VB_X = (62.4, 63.0)                       # vb riser, Metal2 (right)
VBL_JOIN = (55.0, 55.6)                   # tail rows 0 and 1 joined (Metal1), mirrored
# data tiles
TILE_X0 = -104.0                          # MIM left edge of the left column
TILE_Y0 = [-8.0, -36.5, -65.0, -93.5]
RS_X = [-69.5, -68.1, -66.7, -65.3]       # RS bodies (0.5 wide), left column
RS_Y0 = -70.0                             # RS body bottom of the first, then +1.5
RS_STEP = 1.5
FVCC_TM1 = (-65.0, -62.6)                 # vcc strap for the followers, TopMetal1
CH_X = [-64.2, -62.9, -61.6, -60.3]       # db channel lines (Metal3 centres), left

# branch lengths of the clock net: the input devices' base centres
Y_BASE = YG + 1.775
CLK_IN = {   # clock -> x of the two gate inputs it drives
    "cqp": (C[0] - Q_IN, C[3] + Q_IN),
    "cin": (C[0] + Q_IN, C[1] - Q_IN),
    "cqn": (C[1] + Q_IN, C[2] - Q_IN),
    "cip": (C[2] + Q_IN, C[3] - Q_IN),
}
CQP_HALF = (CLK_IN["cqp"][1] - CLK_IN["cqp"][0]) / 2
SHORT_HALF = (CLK_IN["cin"][1] - CLK_IN["cin"][0]) / 2
DETOUR = CQP_HALF - SHORT_HALF
# each clock: pin x, [(layer, points)] of its stem up to the junction, distribution y
CLK_PIN_X = {"cqp": 0.0, "cqn": DETOUR, "cin": -27.0 - DETOUR, "cip": 27.0 + DETOUR}
CLK_TRACK = {"cqp": Y_T2, "cin": Y_T1, "cqn": Y_T1, "cip": Y_T1}


def clock_stem(name):
    """Centre-line points of a clock's stem, from its pin to its junction."""
    xp = CLK_PIN_X[name]
    xj = sum(CLK_IN[name]) / 2
    yt = CLK_TRACK[name]
    if name == "cqp":
        return [(xp, Y_PIN), (xj, yt)]
    ys = Y_CQN_S if name == "cqn" else Y_S2
    return [(xp, Y_PIN), (xp, ys), (xj, ys), (xj, yt)]


# dead-end stubs (Metal4, from the pin's stem towards the axis) that give cin, cqn and
# cip the wire cqp's long distribution has, so the four clock nets load the clock tree
# alike (the windows' edges are the clocks' crossings): clock -> (y, direction, length)
CLK_STUB = {"cin": (-129.3, 1, 45.0, 4.4), "cip": (-129.3, -1, 45.0, 4.4)}


def clock_total(name):
    """Centre-line length of all of a clock net's stem, track, drops and stub (um)."""
    xs = CLK_IN[name]
    stem = clock_stem(name)
    yt = stem[-1][1]
    stub = CLK_STUB.get(name, (0.0, 0, 0.0, 0.0))[2]
    return path_length(stem) + (max(xs) - min(xs)) + 2 * (Y_BASE - yt) + stub


def path_length(points):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))


def clock_branches():
    """{(clock, x_in): centre-line length from the pin to the gate input's base}."""
    out = {}
    for name, xs in CLK_IN.items():
        stem = clock_stem(name)
        xj, yt = stem[-1]
        for x in xs:
            out[(name, x)] = path_length(stem) + abs(x - xj) + (Y_BASE - yt)
    return out


CLOCK_BRANCH_UM = 71.015      # the length every branch has (clock_branches())

def tail_vss_stack(sx):
    """The box of the output tail's vss stack (Metal3 to TopMetal2) on the rail of side
    sx (-1 left, 1 right): the rail's whole width, from the bar's top down to
    TAIL_VSS_STACK_Y[0]."""
    x1, x2 = sorted((sx * VSS_RAIL[0], sx * VSS_RAIL[1]))
    return (x1, TAIL_VSS_STACK_Y[0], x2, TAIL_VSS_STACK_Y[1])


# ---------------------------------------------------------------- the tail path's sizes
WQ8 = 7.74 + 7 * 2.34                     # npn13G2v Nx=8 cell width
XP0 = -5.6 - 1.85                         # QDkP's first emitter (slice-local)


def _metal(name, layer, width, i_ma):
    return {"piece": name, "kind": layer, "size": width,
            "capacity_ma": round(capacity_ma(layer, width), 4), "current_ma": i_ma}


def _stacked(name, layers, width, i_ma):
    cap = sum(capacity_ma(layer, width) for layer in layers)
    return {"piece": name, "kind": "+".join(layers), "size": width,
            "capacity_ma": round(cap, 4), "current_ma": i_ma}


def _cuts(name, via, box, i_ma):
    n = via_count(via, *box)
    return {"piece": name, "kind": via, "size": n,
            "capacity_ma": round(n * MA_PER_CUT[via], 4), "current_ma": i_ma}


def tail_path():
    """Every wire and via array of the output tail's path with its capacity at the kit's
    DC limits and the current it carries (I_TAIL_MA, or the part of it a piece takes),
    from the boxes the drawing uses."""
    it = I_TAIL_MA
    half = it / 2
    unit = it / 12                        # one of twelve tail devices
    rcm = it / 4
    out = [
        {"piece": "RCM unit", "kind": "rppd", "size": 20.0, "capacity_ma": 24.0, "current_ma": rcm},
        {"piece": "load half", "kind": "rppd", "size": 4.0, "capacity_ma": 4.8, "current_ma": half},
        # vl: the current of each side's two RCM units runs in to the load halves
        _stacked("vl bar", ("Metal1", "Metal2", "Metal3"), VL_BAR[1] - VL_BAR[0], it / 2),
        _metal("op jumper", "Metal5", 3.96, it),
        _metal("bus A", "TopMetal1", BUS_A[1] - BUS_A[0], it),
        _metal("bus B", "TopMetal1", BUS_B[1] - BUS_B[0], it),
        _metal("QDkP jumper", "Metal5", 4.0, it),
        # e: all of the tail from one pair's emitters along the bar to the drop
        _stacked("e bar", ("Metal2", "Metal3"), 1.555, it),
        _metal("e drop Metal2", "Metal2", 4.0, it),
        _metal("et drop", "Metal3", 5.2, it),
        _metal("et bar", "Metal3", ET_BAR[1] - ET_BAR[0], it),
        _metal("et line", "Metal3", 1.5, 3 * unit / 2),
        _metal("tail vss line", "Metal3", 7.1, 3 * unit),
        _metal("tail vss bar", "Metal3", TAIL_VSS_BAR[1] - TAIL_VSS_BAR[0], it),
    ]
    for v in ("Via1", "TopVia1"):
        out.append(_cuts("RCM upper head " + v, v, (0.02, VCC_TOP[0], 19.98, VCC_TOP[1]), rcm))
    out.append(_cuts("RCM upper head TopVia2", "TopVia2", (0.02, VCC_TOP[0], 19.98, VCC_TOP[1]), rcm))
    out.append(_cuts("load lower head Via1", "Via1", (0.02, Y_RL - 2.4, 3.98, Y_RL - 0.6), half))
    out.append(_cuts("load lower head TopVia1", "TopVia1", (0.02, Y_RL - 2.4, 3.98, Y_RL - 0.6), half))
    out.append(_cuts("op jumper into bus A", "TopVia1", (0.02, BUS_A[0], 3.98, BUS_A[1]), it))
    col = (XP0 - 0.925, COL_STACK[0], XP0 + 4.625, COL_STACK[1])
    for v in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        out.append(_cuts("data pair collector " + v, v, col, it))
    out.append(_cuts("QDkP jumper into bus B", "TopVia1", (-2.0, BUS_B[0], 2.0, BUS_B[1]), it))
    out.append(_cuts("data pair emitters Via2", "Via2", (XP0 - 0.925, YD - 0.785, XP0 + 4.625, YD + 0.77), it))
    out.append(_cuts("steering collector Via1", "Via1", (-3.7, YS + 1.02, 3.7, YS + 2.7), it))
    out.append(_cuts("steering collector Via2", "Via2", (-3.7, YS + 1.4, 3.7, YS + 2.7), it))
    out.append(_cuts("steering emitters Via2", "Via2", (-3.7, YS - 0.785, 3.7, YS + 0.77), it))
    out.append(_cuts("tail collector Via1", "Via1", (2.7, 5.1, WQ8 - 2.7, 5.75), unit))
    out.append(_cuts("tail collector Via2 (an et line)", "Via2", (4.0, 5.1, 5.5, 5.75), unit / 2))
    out.append(_cuts("tail emitters Via2", "Via2", (8.5, 2.82, 15.6, 4.38), unit))
    vss_box = tail_vss_stack(1)
    for v in ("Via3", "Via4", "TopVia1", "TopVia2"):
        out.append(_cuts("tail vss stack " + v, v, vss_box, it))
    return out


# ---------------------------------------------------------------- drawing helpers
class Art:
    """Rectangles and via arrays; every via array drawn has at least MIN_CUTS cuts, or
    the script stops."""

    def __init__(self, d):
        self.d = d

    def r(self, c, layer, x1, y1, x2, y2):
        self.d.rect(c, layer, x1, y1, x2, y2)

    def v(self, c, via, x1, y1, x2, y2, metals=True):
        n = self.d.vias(c, via, x1, y1, x2, y2, metals=metals)
        if n < MIN_CUTS:
            raise ValueError("%s at (%.3f %.3f %.3f %.3f): %d cut" % (via, x1, y1, x2, y2, n))
        return n

    def s(self, c, a, b, x1, y1, x2, y2):
        lo, hi = METAL_ORDER.index(a), METAL_ORDER.index(b)
        return [self.v(c, VIA_ORDER[k], x1, y1, x2, y2) for k in range(lo, hi)]


def npn_h(d, c, nx, x, y, rot=0):
    d.place(c, d.pcell("npn13G2", Nx=nx), x, y, rot=rot)


def npn_v(d, c, nx, x, y):
    d.place(c, d.pcell("npn13G2V", Nx=nx), x, y)


def w_v(nx):
    return 7.74 + (nx - 1) * 2.34


# ---------------------------------------------------------------- the slices
def pair_slice(d):
    """Data pair QDkP (outer) QDkN (inner), steering QSk below, e and its drop; the
    collectors' stacks (QDkN to the op bus A on TopMetal1, QDkP by a Metal5 jumper under
    bus A to the on bus B); the steering base's stack to the window line (Metal4).
    Drawn for a left slice (x = 0 at the slice centre); the right ones are mirrored."""
    a = Art(d)
    c = d.cell("carve_pair")
    xp, xn = -5.6 - 1.85, 5.6 - 1.85            # first-emitter origins
    for xo in (xp, xn):
        npn_h(d, c, 3, xo, YD)
    xs = -2.775
    npn_h(d, c, 4, xs, YS)
    # e: both pairs' emitters, Metal2 and Metal3 with Via2, and the drop to QS's collector
    a.r(c, "Metal2", xp - 0.925, YD - 0.785, xn + 4.625, YD + 0.77)
    for xo in (xp, xn):
        a.v(c, "Via2", xo - 0.925, YD - 0.785, xo + 4.625, YD + 0.77)
    a.r(c, "Metal3", xp - 0.925, YD - 0.785, xn + 4.625, YD + 0.77)
    a.r(c, "Metal2", -2.0, YS + 1.02, 2.0, YD - 0.785)
    a.r(c, "Metal3", -2.0, YS + 1.4, 2.0, YD - 0.785)
    a.r(c, "Metal1", -3.7, YS + 1.02, 3.7, YS + 2.7)
    a.v(c, "Via1", -3.7, YS + 1.02, 3.7, YS + 2.7)
    a.v(c, "Via2", -3.7, YS + 1.4, 3.7, YS + 2.7)
    # et: QS's emitters to Metal3, the drop on the inner side down to the et bar
    a.v(c, "Via2", -3.7, YS - 0.785, 3.7, YS + 0.77)
    a.r(c, "Metal3", -1.5, ET_BAR[1] - 0.1, 3.7, YS + 0.77)
    # window: QS's base widened at the outer end, stacked to Metal4
    a.r(c, "Metal1", -3.75, YS - 2.4, -2.55, YS - 1.02)
    a.s(c, "Metal1", "Metal4", -3.75, YS - 2.4, -2.55, YS - 1.8)
    # collectors: Metal1 widened upwards over each pair
    for xo in (xp, xn):
        a.r(c, "Metal1", xo - 0.925, YD + 1.02, xo + 4.625, COL_STACK[1])
        a.s(c, "Metal1", "Metal5", xo - 0.925, COL_STACK[0], xo + 4.625, COL_STACK[1])
    # QDkN (op): TopVia1 over the collector, TopMetal1 up to bus A
    a.v(c, "TopVia1", xn - 0.925, COL_STACK[0], xn + 4.625, COL_STACK[1])
    a.r(c, "TopMetal1", xn - 0.925, COL_STACK[0], xn + 4.625, BUS_A[1])
    # QDkP (on): Metal5 jumper under bus A, TopVia1 at bus B
    jx = (xp + 1.85 - 2.0, xp + 1.85 + 2.0)
    a.r(c, "Metal5", jx[0], COL_STACK[0], jx[1], BUS_B[1])
    a.v(c, "TopVia1", jx[0], BUS_B[0], jx[1], BUS_B[1])
    return c


def follower_slice(d):
    """QFT (window follower's tail, collector on the window line w), RFT (eight units),
    QF (the follower), RW, CWB and the window line's island; drawn for a left slice."""
    a = Art(d)
    c = d.cell("carve_follower")
    x0 = -w_v(8) / 2
    npn_v(d, c, 8, x0, YF)
    # collector strip (w) to Metal2, stacked to the Metal4 window line at x -3.15
    a.v(c, "Via1", x0 + 2.7, YF + 5.1, -x0 - 2.7, YF + 5.75)
    a.v(c, "Via2", -3.75, YF + 5.1, -2.55, YF + 5.75)
    a.v(c, "Via3", -3.75, YF + 5.1, -2.55, YF + 5.75)
    # RFT: eight units under the emitters
    rft = d.pcell("rppd", w="0.5u", l="3.62u", b=0)
    for j in range(8):
        d.place(c, rft, -5.15 + 1.4 * j, YR)
    a.r(c, "Metal1", -5.15, YR + 3.75, 5.15, YR + 4.25)
    a.v(c, "Via1", -5.15, YR + 3.75, 5.15, YR + 4.25)
    a.r(c, "Metal2", -5.15, YR + 3.75, 5.15, YF + 4.38)        # tf plate up to E
    a.r(c, "Metal1", -5.15, YR - 0.43, 5.15, YR - 0.13)
    a.r(c, "Metal1", -P / 2, FVSS[0], P / 2, FVSS[1])           # vss bar
    tap = d.pcell("ptap1", w="1u", l="1u")
    for x in (-12.0, -9.5, -7.0, 6.0, 8.5, 11.0):
        d.place(c, tap, x, FVSS[0] + 0.4)
    # QF at x 8.5: collector to the vcc line, emitter (wf) to the CWB plate, base (g) down
    xq = 8.5
    npn_h(d, c, 1, xq, YQF)
    a.r(c, "Metal1", xq - 0.925, YQF + 1.01, xq + 0.925, FVCC[1])
    a.v(c, "Via1", xq - 0.925, FVCC[0], xq + 0.925, FVCC[1])
    a.v(c, "Via2", xq - 0.925, FVCC[0], xq + 0.925, FVCC[1])
    a.s(c, "Metal2", "Metal5", xq - 0.925, YQF - 0.785, xq + 0.925, YQF + 0.77)
    a.r(c, "Metal5", xq - 0.925, Y_CWB + 22.6, xq + 0.925, YQF + 0.77)
    a.r(c, "Metal1", xq - 0.975, YQF - 2.6, xq + 0.975, YQF - 1.02)
    a.s(c, "Metal1", "Metal4", xq - 0.975, YQF - 2.6, xq + 0.975, YQF - 2.0)
    a.r(c, "Metal4", xq - 0.3, YG + 5.1, xq + 0.3, YQF - 2.0)   # g line down to the gate
    # RW at x 2.5 .. 3.5: upper head to w (Metal4 jog), lower head to wf (the plate)
    d.place(c, d.pcell("rppd", w="1u", l="1.43u", b=0), 2.5, YW)
    yh = YW + 1.43
    a.r(c, "Metal1", 2.52, yh + 0.13, 3.48, yh + 1.7)
    a.s(c, "Metal1", "Metal4", 2.4, yh + 1.1, 3.6, yh + 1.7)
    a.r(c, "Metal4", -3.45, yh + 1.1, 3.6, yh + 1.7)
    a.r(c, "Metal1", 2.52, YW - 1.9, 3.48, YW - 0.13)
    a.s(c, "Metal1", "Metal5", 2.4, YW - 1.9, 3.6, YW - 1.3)
    a.r(c, "Metal5", 2.4, Y_CWB + 22.6, 3.6, YW - 1.3)
    # CWB and the window line's island: TopMetal1 tab, TopVia1, Metal5, Via4
    d.place(c, d.pcell("cmim", w="22u", l="22u"), -11.0, Y_CWB)
    isl = (-3.97, Y_CWB + 23.1, -2.33, Y_CWB + 25.2)
    a.r(c, "TopMetal1", isl[0], Y_CWB + 21.0, isl[2], isl[3])
    a.v(c, "TopVia1", *isl)
    a.v(c, "Via4", *isl)
    a.r(c, "Metal4", -3.45, isl[1], -2.85, YF + 5.75)           # window line
    return c


def gate_slice(d):
    """Window gate: RG, QGA QGR QGB (npn13G2v El=1), QGT (Nx=6) on vbl; t, g, the vcc
    and vss bars; drawn for a left slice."""
    a = Art(d)
    c = d.cell("carve_gate")
    xs = [-Q_IN - 3.87, -3.87, Q_IN - 3.87]
    for x in xs:
        npn_v(d, c, 1, x, YG)
    xt = -w_v(6) / 2
    npn_v(d, c, 6, xt, YGT)
    # t: the three emitters on Metal2, down to QGT's collector
    a.r(c, "Metal2", xs[0] + 2.7, YG + 2.82, xs[2] + 5.04, YG + 4.38)
    a.v(c, "Via1", xt + 2.7, YGT + 5.1, -xt - 2.7, YGT + 5.75)
    a.r(c, "Metal2", 1.2, YGT + 5.1, 2.0, YG + 2.82)
    # g: QGA and QGB collectors to a Metal3 bar
    for x in (xs[0], xs[2]):
        a.v(c, "Via1", x + 2.7, YG + 5.1, x + 5.04, YG + 5.75)
        a.v(c, "Via2", x + 2.7, YG + 5.1, x + 5.04, YG + 5.75)
    a.r(c, "Metal3", xs[0] + 2.7, YG + 5.1, xs[2] + 5.04, YG + 5.75)
    a.v(c, "Via3", 7.9, YG + 5.1, 9.1, YG + 5.75)               # the g line from QF
    # QGR's collector up to the vcc bar
    a.r(c, "Metal1", -1.17, YG + 5.1, 1.17, GVCC[1])
    a.v(c, "Via1", -1.17, GVCC[0], 1.17, GVCC[1])
    # RG: lower head on g, upper head on vcc
    d.place(c, d.pcell("rppd", w="1u", l="3.6u", b=0), 3.0, YG + 8.2)
    a.r(c, "Metal1", 3.02, YG + 5.1, 3.98, YG + 8.07)
    a.s(c, "Metal1", "Metal3", 3.02, YG + 5.1, 3.98, YG + 5.75)
    a.r(c, "Metal1", 3.02, YG + 11.93, 3.98, GVCC[1])
    a.v(c, "Via1", 3.02, GVCC[0], 3.98, GVCC[1])
    a.r(c, "Metal2", -P / 2, GVCC[0], P / 2, GVCC[1])
    # QGT: emitters to the vss bar, Metal1 under it with substrate ties
    a.r(c, "Metal2", -5.0, GVSS[1], 5.0, YGT + 2.82)
    a.r(c, "Metal2", -P / 2, GVSS[0], P / 2, GVSS[1])
    a.r(c, "Metal1", -P / 2, GVSS[0] - 0.2, P / 2, GVSS[1] + 0.2)
    for x0, x1 in ((-7.5, -4.5), (4.5, 7.5)):
        a.v(c, "Via1", x0, GVSS[0], x1, GVSS[1], metals=False)
    tap = d.pcell("ptap1", w="1u", l="1u")
    for x in (-12.0, -6.5, 5.5, 11.0):
        d.place(c, tap, x, GVSS[0] - 0.15)
    # vbl: QGT's base, Metal1 across the slice
    a.r(c, "Metal1", -P / 2, YGT + 1.45, P / 2, YGT + 2.1)
    # the inputs' and the reference's base stacks to Metal3 (drops come from the top cell)
    for x in xs:
        a.s(c, "Metal1", "Metal3", x + 3.345, YG + 1.45, x + 4.395, YG + 2.1)
    return c


def tile_slice(d):
    """Data level shift of one input, left column: CD (MIM 26 x 26, top plate db, bottom
    plate d), RD and RU right of it; the pin d on a Metal5 tab at the left; db on a
    TopMetal1 tab to a Metal5 island and Metal4; RU's upper head to the vcc line."""
    a = Art(d)
    c = d.cell("carve_tile")
    d.place(c, d.pcell("cmim", w="26u", l="26u"), 0.0, 0.0)
    a.r(c, "Metal5", -3.5, 10.0, 0.0, 16.0)                     # d pin tab
    rd = d.pcell("rppd", w="0.5u", l="6.22u", b=0)
    ru = d.pcell("rppd", w="0.5u", l="11.54u", b=0)
    d.place(c, rd, 28.0, 2.0)
    d.place(c, ru, 29.4, 2.0)
    # lower heads (d) joined, stacked to Metal5 and a tab to the plate
    a.r(c, "Metal1", 28.02, 0.6, 29.88, 1.87)
    a.s(c, "Metal1", "Metal5", 27.9, 0.6, 30.0, 1.2)
    a.r(c, "Metal5", 26.0, 0.6, 30.0, 1.2)
    # RD upper head (db) stacked to Metal4, up to the db island
    a.r(c, "Metal1", 28.02, 8.35, 28.48, 9.9)
    a.s(c, "Metal1", "Metal4", 27.9, 9.3, 28.9, 9.9)
    a.r(c, "Metal4", 27.9, 9.3, 28.6, 21.0)
    isl = (28.3, 20.0, 31.0, 24.0)
    a.r(c, "TopMetal1", 25.0, isl[1], isl[2], isl[3])
    a.v(c, "TopVia1", *isl)
    a.v(c, "Via4", *isl)
    # RU upper head (vcc) to the column's vcc line (Metal3, x 30.4 .. 31.2)
    a.r(c, "Metal1", 29.42, 13.67, 29.88, 15.3)
    a.s(c, "Metal1", "Metal3", 29.3, 14.7, 30.8, 15.3)
    a.r(c, "Metal3", 29.3, 14.7, 32.6, 15.3)
    return c


# ---------------------------------------------------------------- the top cell
def place_slice(d, top, cell, k):
    if SIDE[k] < 0:
        d.place(top, cell, C[k], 0.0)
    else:
        d.place(top, cell, C[k], 0.0, mirror_x=True)


def mx(k, x):
    """Slice-local x (left orientation) to the top cell's x for slice k."""
    return C[k] + x if SIDE[k] < 0 else C[k] - x


def output_band(d, top):
    a = Art(d)
    # buses
    # each bus covers its outermost collector stack whole (its TopMetal1 or jumper
    # joins the bus over the stack's full width)
    xa = max(abs(mx(k, x)) for k in range(4) for x in (5.6 - 1.85 - 0.925, 5.6 - 1.85 + 4.625)) + 0.2
    a.r(top, "TopMetal1", -xa, BUS_A[0], xa, BUS_A[1])
    xb = max(abs(mx(k, -5.6 - 1.85 - 0.925)) for k in range(4)) + 0.2
    a.r(top, "TopMetal1", -xb, BUS_B[0], xb, BUS_B[1])
    # the load halves: RLNB (onb) RLNA (on) | RLPA (op) RLPB (opb), w 4 um l 1.6 um;
    # lower heads to the buses (on, op) or the pins only (onb, opb), upper heads to vl
    rl = d.pcell("rppd", w="4u", l="1.6u", b=0)
    for x0, net in RL_X:
        d.place(top, rl, x0, Y_RL)
        a.r(top, "Metal1", x0 + 0.02, Y_RL - 2.4, x0 + 3.98, Y_RL - 0.13)
        a.s(top, "Metal1", "Metal5", x0 + 0.02, Y_RL - 2.4, x0 + 3.98, Y_RL - 0.6)
        a.v(top, "TopVia1", x0 + 0.02, Y_RL - 2.4, x0 + 3.98, Y_RL - 0.6)
        if net == "on":
            a.r(top, "TopMetal1", x0 + 0.02, BUS_B[0], x0 + 3.98, Y_RL - 0.6)
        elif net == "op":
            a.r(top, "Metal5", x0 + 0.02, BUS_A[0], x0 + 3.98, Y_RL - 0.6)
            a.v(top, "TopVia1", x0 + 0.02, BUS_A[0], x0 + 3.98, BUS_A[1])
        yu = Y_RL + 1.6 + 0.13
        a.r(top, "Metal1", x0 + 0.02, yu, x0 + 3.98, VL_BAR[0])
        # the output up to its pin at the driver-side edge, TopMetal1
        x1, x2 = x0 + 1.1, x0 + 2.9
        a.r(top, "TopMetal1", x1, Y_RL - 2.4, x2, VCC_TOP[1])
        d.label(top, "TopMetal1", net, x1, VCC_TOP[1] - 2.0, x2, VCC_TOP[1])
    # vl bar: Metal1, Metal2 and Metal3 over the whole bar
    xv = RCM_X[-1] + 20.0
    a.r(top, "Metal1", -xv, VL_BAR[0], xv, VL_BAR[1])
    a.v(top, "Via1", -xv, VL_BAR[0], xv, VL_BAR[1])
    a.v(top, "Via2", -xv, VL_BAR[0], xv, VL_BAR[1])
    # RCM: four units w 20 um l 0.5 um, lower heads on vl, upper heads on vcc
    rcm = d.pcell("rppd", w="20u", l="0.5u", b=0)
    for x0 in RCM_X:
        d.place(top, rcm, x0, Y_RCM)
        a.r(top, "Metal1", x0 + 0.02, VL_BAR[1], x0 + 19.98, Y_RCM - 0.13)
        yu = Y_RCM + 0.5 + 0.13
        a.r(top, "Metal1", x0 + 0.02, yu, x0 + 19.98, VCC_TOP[1])
        a.s(top, "Metal1", "TopMetal2", x0 + 0.02, VCC_TOP[0], x0 + 19.98, VCC_TOP[1])
    a.r(top, "TopMetal2", TILE_X0 + 30.0, VCC_TOP[0], -TILE_X0 - 30.0, VCC_TOP[1])
    d.label(top, "TopMetal2", "vcc", -30.0, VCC_TOP[0], -24.0, VCC_TOP[1])


def tail_block(d, top):
    a = Art(d)
    a.r(top, "Metal3", C[0] - 12.0, ET_BAR[0], C[3] + 12.0, ET_BAR[1])
    wq = w_v(8)
    bases = {0: ["vbl"] * 4, 1: ["vbl", "vbh", "vbh", "vbl"], 2: ["vbh"] * 4}
    for r, y in enumerate(YT):
        for k in range(4):
            x0 = C[k] - wq / 2
            npn_v(d, top, 8, x0, y)
            # collector strip to Metal2; et lines (Metal3) at local 4.0 .. 5.5, 18.6 .. 20.1
            a.v(top, "Via1", x0 + 2.7, y + 5.1, x0 + wq - 2.7, y + 5.75)
            for ex in (4.0, 18.6):
                a.v(top, "Via2", x0 + ex, y + 5.1, x0 + ex + 1.5, y + 5.75)
            # emitters to the vss line (Metal3, local 8.5 .. 15.6)
            a.v(top, "Via2", x0 + 8.5, y + 2.82, x0 + 15.6, y + 4.38)
    for k in range(4):
        x0 = C[k] - wq / 2
        for ex in (4.0, 18.6):
            a.r(top, "Metal3", x0 + ex, YT[2] + 5.1, x0 + ex + 1.5, ET_BAR[0] + 0.1)
        a.r(top, "Metal3", x0 + 8.5, TAIL_VSS_BAR[0], x0 + 15.6, YT[0] + 4.38)
    # bases: rows 0 and 2 one bar each, row 1 its outer pair on vbl, inner on vbh
    a.r(top, "Metal1", -VBL_JOIN[1], YT[0] + 1.45, VBL_X[1], YT[0] + 2.1)
    a.v(top, "Via1", VBL_X[0], YT[0] + 1.45 - 0.3, VBL_X[1], YT[0] + 2.1 + 0.3)
    a.r(top, "Metal1", -VBL_JOIN[1], YT[2] + 1.45, VBL_JOIN[1], YT[2] + 2.1)
    d.label(top, "Metal1", "vbh", -VBL_JOIN[1], YT[2] + 1.45, -VBL_JOIN[1] + 2.0, YT[2] + 2.1)
    y1 = YT[1]
    a.r(top, "Metal1", -VBL_JOIN[1], y1 + 1.45, C[0] + wq / 2 - 3.345, y1 + 2.1)
    a.r(top, "Metal1", C[1] - wq / 2 + 3.345, y1 + 1.45, C[2] + wq / 2 - 3.345, y1 + 2.1)
    a.r(top, "Metal1", C[3] - wq / 2 + 3.345, y1 + 1.45, VBL_JOIN[1], y1 + 2.1)
    # vbl joins rows 0 and 1 at both outer ends; vbh joins rows 1 and 2 at the axis
    for x1, x2 in ((-VBL_JOIN[1], -VBL_JOIN[0]), VBL_JOIN):
        a.r(top, "Metal1", x1, y1 + 1.45, x2, YT[0] + 2.1)
    a.r(top, "Metal1", -0.4, YT[2] + 1.45, 0.4, y1 + 2.1)
    # tail vss bar to the rails
    a.r(top, "Metal3", -VSS_RAIL[1], TAIL_VSS_BAR[0], VSS_RAIL[1], TAIL_VSS_BAR[1])
    for sx in (-1, 1):
        box = tail_vss_stack(sx)
        a.s(top, "Metal3", "TopMetal1", *box)
        a.v(top, "TopVia2", *box, metals=False)
    # substrate ties under the vss bar
    tap = d.pcell("ptap1", w="1u", l="1u")
    a.r(top, "Metal1", -48.0, TAIL_VSS[0], 48.0, TAIL_VSS[0] + 1.1)
    for x in range(-46, 47, 6):
        d.place(top, tap, x - 0.5, TAIL_VSS[0] + 0.05)
    for x in range(-45, 46, 6):
        a.v(top, "Via1", x - 1.0, TAIL_VSS[0], x + 1.0, TAIL_VSS[0] + 1.1)
        a.v(top, "Via2", x - 1.0, TAIL_VSS[0], x + 1.0, TAIL_VSS[0] + 1.1)


# ---------------------------------------------------------------- data inputs
# tile j of the left column (from the top) and the base it feeds: (input, slice, device)
LEFT_TILES = [("d0p", 0, "P"), ("d0n", 0, "N"), ("d1p", 1, "P"), ("d1n", 1, "N")]
RIGHT_TILES = [("d3n", 3, "N"), ("d3p", 3, "P"), ("d2n", 2, "N"), ("d2p", 2, "P")]
BASE_STRIP = {"P": (-8.425, -7.225), "N": (2.775, 3.975)}   # slice-local, left orientation


def data_inputs(d, top):
    """The eight level-shift tiles (left column as drawn, right column mirrored), RS
    columns, db channel lines, the db tracks to the data pairs' bases, the tiles' vcc
    line and the RS vss bar."""
    a = Art(d)
    tile = tile_slice(d)
    rs = d.pcell("rppd", w="0.5u", l="78.5u", b=0)
    tap = d.pcell("ptap1", w="1u", l="1u")
    for sx, tiles in ((-1, LEFT_TILES), (1, RIGHT_TILES)):
        def X(x):
            return x if sx < 0 else -x

        def R(layer, x1, y1, x2, y2):
            a.r(top, layer, min(X(x1), X(x2)), y1, max(X(x1), X(x2)), y2)

        def V(via, x1, y1, x2, y2, metals=True):
            a.v(top, via, min(X(x1), X(x2)), y1, max(X(x1), X(x2)), y2, metals=metals)

        def S(m1, m2, x1, y1, x2, y2):
            a.s(top, m1, m2, min(X(x1), X(x2)), y1, max(X(x1), X(x2)), y2)

        for j, (net, k, dev) in enumerate(tiles):
            y0 = TILE_Y0[j]
            if sx < 0:
                d.place(top, tile, TILE_X0, y0)
            else:
                d.place(top, tile, -TILE_X0, y0, mirror_x=True)
            lx = (TILE_X0 - 3.5, TILE_X0 - 1.0)
            d.label(top, "Metal5", net, min(X(lx[0]), X(lx[1])), y0 + 11.0,
                    max(X(lx[0]), X(lx[1])), y0 + 15.0)
            # db: the tile's island (Metal4) to its channel line
            ch = CH_X[j]
            yi = y0 + 21.7
            R("Metal4", TILE_X0 + 28.3, yi, ch + 0.6, yi + 0.6)
            V("Via3", ch - 0.6, yi, ch + 0.6, yi + 0.6)
            # RS j: upper head (db) by a Metal2 stub to the channel, lower head to vss
            xr = RS_X[j]
            yb = RS_Y0 + RS_STEP * j
            if sx < 0:
                d.place(top, rs, xr, yb)
            else:
                d.place(top, rs, -xr, yb, mirror_x=True)
            yt = yb + 78.5
            R("Metal1", xr + 0.02, yt + 0.13, xr + 0.48, yt + 1.4)
            V("Via1", xr + 0.02, yt + 0.3, xr + 0.48, yt + 1.4)
            R("Metal2", xr + 0.02, yt + 0.5, ch + 0.6, yt + 1.1)
            V("Via2", ch - 0.6, yt + 0.5, ch + 0.6, yt + 1.1)
            R("Metal1", xr + 0.02, RS_Y0 - 1.6, xr + 0.48, yb - 0.13)
            # the base: strip down from the base, stacked to the track, track to the channel
            ty = DB_TRACK[j]
            bx = BASE_STRIP[dev]
            xb = sorted((mx(k, bx[0]), mx(k, bx[1])))
            a.r(top, "Metal1", xb[0], ty - 0.3, xb[1], YD - 1.02)
            a.s(top, "Metal1", "Metal4", xb[0], ty - 0.3, xb[1], ty + 0.3)
            xt = xb[0] if sx < 0 else xb[1]
            R("Metal4", ch - 0.6, ty - 0.25, X(xt), ty + 0.25)
            V("Via3", ch - 0.6, ty - 0.3, ch + 0.6, ty + 0.3)
            ys = sorted((yi, yi + 0.6, yt + 0.5, yt + 1.1, ty - 0.3, ty + 0.3))
            R("Metal3", ch - 0.3, ys[0], ch + 0.3, ys[-1])
        # RS vss bar, substrate ties, stack to the vss rail
        R("Metal1", RS_X[0] - 0.6, RS_Y0 - 2.6, -VSS_RAIL[0] - 0.5, RS_Y0 - 0.6)
        for x in (RS_X[0] - 0.2, RS_X[2] - 0.2, -58.0, -56.0):
            xx = x if sx < 0 else -x - 1.0
            d.place(top, tap, xx, RS_Y0 - 2.45)
        # (above the bar: the outer CWB plate lies under its right end)
        S("Metal1", "TopMetal1", -VSS_RAIL[1] + 0.5, RS_Y0 - 0.6, -VSS_RAIL[0] - 0.5, RS_Y0 + 3.3)
        V("TopVia2", -VSS_RAIL[1] + 0.5, RS_Y0 - 0.6, -VSS_RAIL[0] - 0.5, RS_Y0 + 3.3, metals=False)
        # the tiles' vcc line (Metal3) up to the vcc strap
        vx = (TILE_X0 + 30.6, TILE_X0 + 32.6)
        R("Metal3", vx[0], TILE_Y0[3] + 14.7, vx[1], VCC_TOP[1])
        S("Metal3", "TopMetal1", vx[0], VCC_TOP[0], vx[1], VCC_TOP[1])
        V("TopVia2", vx[0], VCC_TOP[0], vx[1], VCC_TOP[1], metals=False)


# ---------------------------------------------------------------- clocks and vref
def metal_path(a, top, points, w=0.6):
    """Centre-line points drawn as Metal3 (vertical runs) and Metal4 (horizontal runs),
    Via3 at every corner."""
    for p, q in zip(points, points[1:]):
        if p[0] == q[0]:
            a.r(top, "Metal3", p[0] - w / 2, min(p[1], q[1]) - w / 2, p[0] + w / 2,
                max(p[1], q[1]) + w / 2)
        else:
            a.r(top, "Metal4", min(p[0], q[0]) - w / 2, p[1] - w / 2, max(p[0], q[0]) + w / 2,
                p[1] + w / 2)
    for p in points[1:-1]:
        a.v(top, "Via3", p[0] - 0.6, p[1] - 0.3, p[0] + 0.6, p[1] + 0.3)


def clocks(d, top):
    a = Art(d)
    rr = d.pcell("rppd", w="0.5u", l="7.5u", b=0)
    for name, xs in CLK_IN.items():
        stem = clock_stem(name)
        xj, yt = stem[-1]
        if len(stem) == 2:
            stem = [stem[0], (stem[0][0], yt)]
        metal_path(a, top, stem)
        # distribution track and the drops to the inputs' base stacks
        a.r(top, "Metal4", min(xs) - 0.6, yt - 0.3, max(xs) + 0.6, yt + 0.3)
        a.v(top, "Via3", xj - 0.6, yt - 0.3, xj + 0.6, yt + 0.3)
        for x in xs:
            a.v(top, "Via3", x - 0.6, yt - 0.3, x + 0.6, yt + 0.3)
            a.r(top, "Metal3", x - 0.3, yt - 0.3, x + 0.3, YG + 2.1)
        # the pin at the stem's foot, RR lying to its right: clock to vref
        xp = CLK_PIN_X[name]
        if name in CLK_STUB:
            ys, sx, ln, wd = CLK_STUB[name]
            a.r(top, "Metal4", min(xp, xp + sx * ln) - 0.3, ys - wd / 2, max(xp, xp + sx * ln) + 0.3,
                ys + wd / 2)
            a.v(top, "Via3", xp - 0.6, ys - 0.3, xp + 0.6, ys + 0.3)
        a.r(top, "Metal3", xp - 0.3, Y_RR - 0.1, xp + 0.3, Y_PIN)
        d.label(top, "Metal3", name, xp - 0.3, Y_PIN - 0.6, xp + 0.3, Y_PIN)
        d.place(top, rr, xp + 8.5, Y_RR, rot=1)
        a.r(top, "Metal1", xp - 0.6, Y_RR - 0.1, xp + 0.87, Y_RR + 0.6)
        a.s(top, "Metal1", "Metal3", xp - 0.6, Y_RR - 0.1, xp + 0.6, Y_RR + 0.6)
        a.r(top, "Metal1", xp + 8.63, VREF_LINE[0], xp + 9.23, Y_RR + 0.48)
        a.v(top, "Via1", xp + 8.63, VREF_LINE[0], xp + 9.83, VREF_LINE[1])
    # vref: the line along the bottom, a riser at slice 1's centre to the vref track,
    # the drops to the four reference bases
    xl = -83.5
    a.r(top, "Metal2", xl, VREF_LINE[0], CLK_PIN_X["cip"] + 9.83, VREF_LINE[1])
    xv = C[1]
    a.v(top, "Via2", xv - 0.6, VREF_LINE[0], xv + 0.6, VREF_LINE[1])
    a.r(top, "Metal3", xv - 0.3, VREF_LINE[0], xv + 0.3, Y_VREF)
    a.r(top, "Metal4", C[0] - 0.6, Y_VREF - 0.3, C[3] + 0.6, Y_VREF + 0.3)
    for x in C:
        a.v(top, "Via3", x - 0.6, Y_VREF - 0.3, x + 0.6, Y_VREF + 0.3)
        a.r(top, "Metal3", x - 0.3, Y_VREF - 0.3, x + 0.3, YG + 2.1)
    # CREF 15 x 15 at the bottom left: top plate on vref, bottom plate on vcc
    x0, y0 = -100.0, -131.0
    d.place(top, d.pcell("cmim", w="15u", l="15u"), x0, y0)
    isl = (x0 + 16.5, y0 + 3.0, x0 + 19.5, y0 + 7.0)
    a.r(top, "TopMetal1", x0 + 14.0, isl[1], isl[2], isl[3])
    a.v(top, "TopVia1", *isl)
    a.s(top, "Metal2", "Metal5", *isl)
    a.r(top, "Metal2", isl[0], VREF_LINE[0], isl[2], isl[1])
    a.r(top, "Metal5", x0 - 4.0, y0 + 5.0, x0, y0 + 11.0)
    vi = (x0 - 4.0, y0 + 5.0, x0 - 1.8, y0 + 11.0)
    a.v(top, "TopVia1", *vi)
    a.v(top, "TopVia2", *vi, metals=False)
    a.r(top, "TopMetal2", vi[0], vi[1], -VCC_RAIL[0], vi[3])


# ---------------------------------------------------------------- bias: vbl from vb
def bias(d, top):
    a = Art(d)
    # QR (pg, vb, er) over RR (four units) to vss
    xq, yq = 62.0, -106.0
    npn_v(d, top, 4, xq, yq)
    wq = w_v(4)
    rr = d.pcell("rppd", w="0.5u", l="3.62u", b=0)
    for j in range(4):
        d.place(top, rr, 65.5 + 1.4 * j, -113.0)
    a.r(top, "Metal1", 65.5, -113.0 + 3.75, 70.7, -113.0 + 4.25)
    a.v(top, "Via1", 65.5, -113.0 + 3.75, 70.7, -113.0 + 4.25)
    a.r(top, "Metal2", 65.5, -113.0 + 3.75, 70.7, yq + 4.38)
    for j in range(4):
        x = 65.5 + 1.4 * j
        a.r(top, "Metal1", x + 0.02, -116.2, x + 0.48, -113.13)
    # bias vss bar (Metal1) with ties, to the vss rail's stack
    a.r(top, "Metal1", VSS_RAIL[0] + 0.5, -118.0, 101.0, -116.2)
    tap = d.pcell("ptap1", w="1u", l="1u")
    for x in (57.0, 59.0, 63.0, 72.5, 75.0, 78.0, 93.0):
        d.place(top, tap, x, -117.6)
    a.s(top, "Metal1", "TopMetal1", VSS_RAIL[0] + 0.5, -121.5, VSS_RAIL[1] - 0.5, -116.2)
    a.v(top, "TopVia2", VSS_RAIL[0] + 0.5, -121.5, VSS_RAIL[1] - 0.5, -116.2, metals=False)
    a.s(top, "Metal2", "TopMetal1", -VSS_RAIL[1] + 0.5, -121.5, -VSS_RAIL[0] - 0.5, -116.2)
    a.v(top, "TopVia2", -VSS_RAIL[1] + 0.5, -121.5, -VSS_RAIL[0] - 0.5, -116.2, metals=False)
    # vb: the riser to QR's base
    a.r(top, "Metal1", VB_X[0], yq + 1.45, xq + 3.345, yq + 2.1)
    a.v(top, "Via1", VB_X[0] - 0.3, yq + 1.2, VB_X[1], yq + 2.35)
    # MP1 (pg diode) and MP2 (vbl) in one well with its tie; sources up to the vcc bar
    xm1, xm2, ym = 80.0, 84.0, -102.0
    pm = d.pcell("pmosHV", w="10u", l="0.5u", ng=2)
    for x in (xm1, xm2):
        d.place(top, pm, x, ym)
        for xs in (x + 0.07, x + 1.83):
            a.r(top, "Metal1", xs, ym, xs + 0.16, -95.8)
        a.r(top, "GatPoly", x + 0.34, ym - 0.6, x + 1.72, ym - 0.18)
    d.place(top, d.pcell("ntap1", w="1u", l="1u"), 88.0, ym)
    a.r(top, "Metal1", 88.08, ym + 0.08, 88.92, -95.8)
    a.r(top, "NWell", 78.8, -103.4, 90.2, -95.3)
    a.r(top, "ThickGateOx", 78.8, -103.4, 90.2, -95.3)
    a.r(top, "Metal1", 78.6, -96.4, 90.0, -95.8)                      # vcc bar
    a.r(top, "Metal1", VCC_RAIL[0], -96.4, 78.6, -95.8)
    # gate pads beside the active: MP1 at the left, MP2 at the right
    for xp, bar in ((xm1 - 0.45, (xm1 - 0.66, xm1 + 1.72)), (xm2 + 2.51, (xm2 + 0.34, xm2 + 2.72))):
        a.r(top, "GatPoly", bar[0], ym - 0.6, bar[1], ym - 0.18)
        a.r(top, "Cont", xp - 0.08, ym - 0.47, xp + 0.08, ym - 0.31)
        a.r(top, "Metal1", xp - 0.18, ym - 1.5, xp + 0.18, ym - 0.21)
    # MP1: drain down to its gate pad and a Via1 to pg (Metal2)
    a.r(top, "Metal1", xm1 + 0.7, ym - 1.5, xm1 + 1.36, ym + 4.0)
    a.r(top, "Metal1", xm1 - 0.63, ym - 1.5, xm1 + 1.36, ym - 1.1)
    a.v(top, "Via1", xm1 + 0.7, ym - 1.5, xm1 + 1.36, ym - 0.4)
    # MP2's gate pad to pg on Metal2
    a.v(top, "Via1", xm2 + 2.33, ym - 1.5, xm2 + 2.69, ym - 0.21)
    a.r(top, "Metal2", xm1 + 0.7, ym - 1.5, xm2 + 2.69, ym - 0.9)
    # pg: QR's collector to MP1 (Metal2)
    a.v(top, "Via1", xq + 2.7, yq + 5.1, xq + wq - 2.7, yq + 5.75)
    a.r(top, "Metal2", xq + 2.7, yq + 5.1, xm1 + 1.36, yq + 5.75)
    a.r(top, "Metal2", xm1 + 0.7, ym - 1.5, xm1 + 1.36, yq + 5.75)
    # MP2: drain down to the vbl line (Metal3)
    yv = (-105.5, -104.9)
    a.r(top, "Metal1", xm2 + 0.7, yv[0], xm2 + 1.36, ym + 4.0)
    a.v(top, "Via1", xm2 + 0.7, yv[0], xm2 + 1.36, yv[1] + 0.6)
    a.v(top, "Via2", xm2 + 0.7, yv[0], xm2 + 1.36, yv[1] + 0.6)
    # QD (vbl diode): collector and base joined at its right end, emitters to vss
    xd, yd = 78.0, -114.0
    npn_v(d, top, 4, xd, yd)
    wd = w_v(4)
    xr = xd + wd - 2.7
    a.r(top, "Metal1", xd + wd - 3.345, yd + 1.45, xr + 0.64, yd + 2.1)
    a.r(top, "Metal1", xr, yd + 1.45, xr + 0.64, yv[1] + 0.6)
    a.v(top, "Via1", xr, yv[0], xr + 0.64, yv[1] + 0.6)
    a.v(top, "Via2", xr, yv[0], xr + 0.64, yv[1] + 0.6)
    a.r(top, "Metal2", xd + 4.0, -118.0, xd + 10.0, yd + 4.38)
    a.v(top, "Via1", xd + 4.0, -118.0, xd + 10.0, -116.2, metals=False)
    # the vbl line (Metal3) from the riser to MP2, QD and CVBL
    a.r(top, "Metal3", VBL_X[0] - 0.4, yv[0], 96.0, yv[1])
    a.v(top, "Via2", VBL_X[0] - 0.4, yv[0] - 0.6, VBL_X[1], yv[1])
    # CVBL 10 x 10: top plate (vbl) by a TopMetal1 tab and island, bottom plate to vss
    x0, y0 = 95.0, -112.0
    d.place(top, d.pcell("cmim", w="10u", l="10u"), x0, y0)
    isl = (x0 - 1.5 - 2.4 + 0.9, -106.0, x0 - 1.2, -103.5)
    a.r(top, "TopMetal1", isl[0], isl[1], x0 + 1.0, isl[3])
    a.v(top, "TopVia1", *isl)
    a.s(top, "Metal3", "Metal5", isl[0], yv[0], isl[2], isl[3])
    a.r(top, "Metal5", x0 + 2.0, -118.0, x0 + 6.0, y0)
    a.s(top, "Metal1", "Metal5", x0 + 2.0, -118.0, x0 + 6.0, -116.2)
    # vcc: the bar and the gate slices' vcc bar to the vcc rail
    a.s(top, "Metal1", "TopMetal1", VCC_RAIL[0], -97.0, VCC_RAIL[1], -94.8)
    a.v(top, "TopVia2", VCC_RAIL[0], -97.0, VCC_RAIL[1], -94.8, metals=False)
    a.r(top, "Metal2", 54.0, GVCC[0], VCC_RAIL[0], GVCC[1])
    a.r(top, "Metal2", -VCC_RAIL[0], GVCC[0], -54.0, GVCC[1])
    a.s(top, "Metal2", "TopMetal1", -VCC_RAIL[1], -97.0, -VCC_RAIL[0], -94.8)
    a.v(top, "TopVia2", -VCC_RAIL[1], -97.0, -VCC_RAIL[0], -94.8, metals=False)
    # the risers and their pins
    a.r(top, "Metal2", VBL_X[0], YGT + 1.2, VBL_X[1], YT[0] + 2.4)
    a.r(top, "Metal2", VB_X[0], yq + 1.2, VB_X[1], YF + 2.4)
    d.label(top, "Metal2", "vbl", VBL_X[0], yv[0] - 0.0, VBL_X[1], yv[0] + 2.0)
    d.label(top, "Metal2", "vb", VB_X[0], yq + 2.4, VB_X[1], yq + 4.4)


def rails(d, top):
    """vss and vcc rails (TopMetal2), the followers' vcc strap (TopMetal1), the slices'
    vss bars' stacks, the vbl and vb bars to their risers."""
    a = Art(d)
    for sx in (-1, 1):
        x1, x2 = sorted((sx * VSS_RAIL[0], sx * VSS_RAIL[1]))
        a.r(top, "TopMetal2", x1, Y_PIN, x2, VCC_TOP[0] - 2.2)
        x1, x2 = sorted((sx * VCC_RAIL[0], sx * VCC_RAIL[1]))
        a.r(top, "TopMetal2", x1, -131.0 + 5.0 if sx < 0 else -97.0, x2, VCC_TOP[1])
        # follower vss bar (Metal1) to the rail
        x1, x2 = sorted((sx * (VSS_RAIL[0] + 0.5), sx * (VSS_RAIL[1] - 0.5)))
        a.r(top, "Metal1", min(x1, -54.0) if sx < 0 else 54.0, FVSS[0],
            x1 if sx < 0 else x2, FVSS[1])
        a.s(top, "Metal1", "TopMetal1", x1, FVSS[0], x2, FVSS[1] + 2.0)
        a.v(top, "TopVia2", x1, FVSS[0], x2, FVSS[1] + 2.0, metals=False)
        # followers' vcc strap into the vcc rails
        x1, x2 = sorted((sx * VCC_RAIL[0], sx * VCC_RAIL[1]))
        a.v(top, "TopVia2", x1, FVCC_TM1[0], x2, FVCC_TM1[1])
    a.r(top, "TopMetal1", -VCC_RAIL[1], FVCC_TM1[0], VCC_RAIL[1], FVCC_TM1[1])
    a.r(top, "Metal3", -33.0, FVCC[0], 33.0, FVCC[1])
    a.s(top, "Metal3", "TopMetal1", -2.0, FVCC_TM1[0], 2.0, FVCC[1])
    d.label(top, "TopMetal2", "vss", VSS_RAIL[0], Y_PIN, VSS_RAIL[1], Y_PIN + 3.0)
    # vbl: the gate tails' base bar to the riser; vb: the followers' tails' base bar
    a.r(top, "Metal1", 54.0, YGT + 1.45, VBL_X[1], YGT + 2.1)
    a.v(top, "Via1", VBL_X[0], YGT + 1.2, VBL_X[1], YGT + 2.35)
    a.r(top, "Metal1", C[0] - w_v(8) / 2 + 3.345, YF + 1.45, VB_X[1], YF + 2.1)
    a.v(top, "Via1", VB_X[0], YF + 1.2, VB_X[1], YF + 2.35)


def wires_path(gds):
    """The wire table written beside the GDS: NAME.gds -> NAME.wires.json."""
    base = gds[:-4] if gds.endswith(".gds") else gds
    return base + ".wires.json"


def main_build(out_gds):
    d = Drawing()
    top = d.cell("carve_mux4")
    a = Art(d)
    pair = pair_slice(d)
    fol = follower_slice(d)
    gate = gate_slice(d)
    for k in range(4):
        for cell in (pair, fol, gate):
            place_slice(d, top, cell, k)
    output_band(d, top)
    tail_block(d, top)
    # window lines from the followers up to the steering bases (Metal4)
    for k in range(4):
        x = mx(k, -3.15)
        a.r(top, "Metal4", x - 0.3, YF + 5.1, x + 0.3, YS - 1.8)
    data_inputs(d, top)
    clocks(d, top)
    bias(d, top)
    rails(d, top)
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    d.ly.write(out_gds)
    # the drawn wires' table for layout/wire_resistance.py, beside the GDS
    with open(wires_path(out_gds), "w") as f:
        json.dump(carve_mux4_wires.table(sys.modules[__name__]), f, indent=1)
    bb = top.dbbox()
    print("carve_mux4: %.1f x %.1f um = %.0f um2 -> %s" % (bb.width(), bb.height(),
                                                          bb.width() * bb.height(), out_gds))
    return d, top


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", help="output GDS (build/gds/carve_mux4.gds)")
    ap.add_argument("--png", help="also write a picture of the cell (docs/plots/carve_mux4_layout.png)")
    args = ap.parse_args()
    main_build(args.gds)
    if args.png:
        render(args.gds, args.png, width=420)


if __name__ == "__main__":
    main()
