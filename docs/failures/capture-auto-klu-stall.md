# capture_tran --cap-sel auto stalls with the 24-MOS cmos_ser2

## What was seen
`python3 benches/capture_tran.py --corner tt` (the default --cap-sel auto, schematic
netlists) with the C2MOS cmos_ser2 (cells/cmos_ser2.sch, 24 MOS) in ser_32to8r and in
capture's xff: after 7 CPU minutes the transient had reached 0.8 ns of 18.5 ns (the
same bench on the 40-MOS cell: 18.5 ns in 275.5 CPU s). The deck cut to 0.4 ns:
12,140 Newton iterations over 396 time points, 95 rejected (the 40-MOS cell: 216
iterations, 70 points, none rejected). Two sizings of the new cell (e1, g1 in
docs/failures/cmos-ser2-sizing.md) did the same.

## Cause
Bisected on that 0.4 ns deck (the bench's own deck with one line changed each time;
ngspice 45, `.option klu`):
- fast (216 to 348 iterations): the bench's buffer `bhb hb 0 v = v(cap_late)` made
  `v = 0`, or reading another node (capture's yc); the auto-select elements removed and
  cap_sel an ideal 0 V source; `.option klu` removed; the sampling switch put straight on
  cap_late (no buffer); the 40-MOS cell in ser_32to8r or in xff (either one).
- slow (12,000 iterations and more): the buffer as a VCVS (`ehb hb 0 cap_late 0 1`);
  the sampling switch replaced by 1e12 ohm; no wire capacitors in the cell, 5 fF on y,
  all devices one finger, 0.5 fF on every stack midpoint.
A controlled source reading cap_late, under KLU, with the new cell on both sides of the
detector: a numerical trouble of the solver with this matrix, not of the circuit (the
same deck without KLU runs through). The old cell's non-tt runs of this bench cost
2,062 to 2,592 CPU s against 276 at tt (the bench's header), which may be the same
trouble.
The cell's one change that made the deck fast, the multiplexer's data devices next to y
instead of its clocked devices, breaks the cell (docs/failures/cmos-ser2-mux-order.md).

## Status
The capture figures of the new cell come from held phases: `--cap-sel 0`, and
`--cap-sel 1` where the detector read late with 0, the two phases the auto step chooses
between (it reads cap_late with cap_sel 0 at 10.5 ns and sets cap_sel to it). Schematic
netlists, setup / hold:
- tt, cap_sel 0: 358.0 / 374.0 ps, cap_late 0 throughout (186 CPU s).
- ss_hot and ss_cold, cap_sel 0: the bench refused the run after the transient (a
  ser_d launch 201 and 174 ps from a falling clk312 edge: its launches are placed for
  auto, which flips to cap_sel 1 at 10.5 ns here); cap_late read 1 at 10.5 ns and to
  the end in both (read from their capture.txt). cap_sel 1: 432.5 / 272.3 ps and
  417.1 / 301.1 ps, cap_late 0 at the end (151 and 169 CPU s).
- ff_cold, cap_sel 0: stopped at 2.32 ns with "timestep too small" in a load latch's
  tail (xa3.xqd) after the HBT model's "temperature limiting function received NaN",
  as the bench's header records for tt with vdd 5 % low; with `--schedule long` (5 ps
  largest step): 580.3 / 169.9 ps, cap_late 0 (256 CPU s).
The 40-MOS cell the same way: 335.0 / 362.0 ps (ss_hot, cap_sel 1), 321.8 / 375.9 ps
(ss_cold, cap_sel 1), 532.1 / 216.9 ps (ff_cold, cap_sel 0, short), and at tt with
auto 290.9 / 436.3 ps (275.5 CPU s). Every figure is at least 100 ps.
Asked of benches/capture_tran.py (not changed here): sample cap_late with the switch
itself, without the B-source buffer (the switch's 1e12 ohm off resistance loads it by at
most 1.3 pA); on the 0.4 ns deck that ran in 348 iterations. A full auto run with that
change is not made.
