* capture: the CMOS-to-CML capture point of Quad-Carve, its early/late detector and
* a divider with a defined start, 1.2 V CMOS and 2.5 V HBT CML.
*
* Two subcircuits:
*   cml_div2r  cml_div2 (spice/cml_div2.spice) with a reset and its slave phase out.
*   capture    the 1.25 GHz CMOS clock in either polarity (cap_sel) and the detector
*              that says whether the present polarity is unsafe (cap_late).
*
* ---- cml_div2r ---------------------------------------------------------------
* Ports: ip in (L2, I at 2.5 GHz), op on (L2, 1.25 GHz, the master phase through a
* cml_buf), sp sn (L1, the slave latch outputs: the master phase 200 ps later, for the
* detector), rst (1.2 V CMOS, div_rst), vb (vb_clk), vcc, vss.
* The two cml_latch and the cml_buf of cml_div2, plus cml_divrst (cells/cml_divrst.sch)
* on the slave outputs: while rst is high it sinks about 0.7 mA from sn through 2 kohm,
* which overrides the slave's 0.4 mA and holds it at s = 1 (sp > sn); the master, when
* transparent, copies NOT s and holds m = 0: op/on stand still at op < on. The loop
* state (m, s) = (0, 1) is the one that keeps the master's output still until the first
* rising crossing of I after the release (released while I is high, the slave takes
* m = 0 at the falling crossing; released while I is low, at once), so the first edge of
* op - on is a rising one, one latch and buffer delay after that crossing of I. The
* divider's phase then no longer depends on its power-up state. The dummy branch of
* cml_divrst loads sp like sn.
.subckt cml_div2r ip in op on sp sn rst vb vcc vss
xm sn sp ip in mp mn vb vcc vss cml_latch
xs mp mn in ip sp sn vb vcc vss cml_latch
xb mp mn op on vb vcc vss cml_buf
xr rst sn sp vss cml_divrst
cw1 mp vss 5f
cw2 mn vss 5f
cw3 sp vss 5f
cw4 sn vss 5f
.ends cml_div2r

* ---- capture -----------------------------------------------------------------
* Ports: dvp dvn (L2, cml_div2r op/on), sp sn (L1, cml_div2r slave), qr (1.2 V CMOS,
* ser_32to8r's replica stream: a cmos_ser2 with a = 1, b = 0 on the second rank's
* clock, so it toggles with the same delay as the eight data streams), cap_sel (1.2 V
* CMOS, static, from the logic), ck1g (1.2 V CMOS 1.25 GHz clock to the cmos_div2
* chain), cap_late (1.2 V CMOS, to the logic), vb (vb_dat), vcc, vdd, vss.
*
* Clock polarity: xca gives the CMOS clock of dvp - dvn, xcb (inputs swapped) its
* inverse with the same delay; cmos_ckmux passes xca while cap_sel = 0, xcb while
* cap_sel = 1. cap_sel = 1 moves the whole CMOS side (dividers, clk312, ser_32to8 and
* the streams into cmos2cml) by 400 ps, half a 1.25 GHz period, against the CML
* divider; cml_ser2's clock and its output timing against I do not move.
*
* Detector: the replica stream qr reaches the CML side through its own cmos2cml (xcr),
* like the data. Two CML flip-flops sample it on the slave phase: X on the rising edge
* of sp - sn (200 ps after the master's rising edge), Y on its falling edge (600 ps).
* cml_ser2 captures on the falling edge of dvp - dvn (400 ps). The replica changes once
* every 800 ps; X and Y are taken 400 ps apart, so Y (taken 400 ps before X) equals X
* exactly when the stream does not change within 200 ps of the master's rising edge,
* that is when it changes within 200 ps of the capture edge: then the present capture
* is unsafe. X and Y become CMOS through cml2cmos (the same path for both), and a
* cmos_ser2 with a = b = Y clocked by X is a flip-flop: it takes Y at each rising edge
* of X, 400 ps from either change of Y. cap_late = 1: the streams change within
* 200 ps of the capture edge for the present cap_sel (setting the other cap_sel moves
* them 400 ps and cap_late reads 0); cap_late = 0: they change at least about 200 ps
* from it. cap_late is static while the clocks run.
* Near the boundary (the streams about 200 ps from the capture edge) cap_late may read
* either value from one read to the next; both phases then leave the capture at least
* 200 ps less half the streams' spread from a change (about 130 ps in the runs below).
* Keep the phase that reads cap_late = 0; if both read 1 at times, either is safe.
*
* What moves and what is kept: cml_ser2's clock is still the master latch through one
* cml_buf (op/on of cml_div2r, as of cml_div2), so its 2.5 Gb/s outputs change at the
* same time against I whatever cap_sel is (61.5-62.1 ps after a rising crossing of I at
* ss_cold with vdd 5 % low, 54 ps at tt; retime_taps expects 50 to 100 ps). cap_sel = 1
* moves the CMOS side and with it the words by 400 ps: 4 UI more or less latency, and
* clk312 and wclk move once by 400 ps when cap_sel changes.
*
* Run: benches/capture_tran.py (schematic netlists; the whole chain from ser_d to the
* cml_ser2 outputs as transistors; with --cap-sel auto the bench sets cap_sel from
* cap_late as the logic's bring-up does, then measures; capture_setup_ps and
* capture_hold_ps per condition). Asked: at least 100 ps of each at tt, ss_hot, ss_cold
* and ff_cold with vdd at its value and 5 % low and high (12 conditions).
* Runs with the I clock as three harmonics (the bench as it is):
* - ff_cold, vdd 5 % high (1.323 V), schedule long (read at 10 ns, 8 edges from 13.5 ns,
*   5 ps step): cap_late read 1, cap_sel 1, read 0 after: capture_setup_ps 191.6,
*   capture_hold_ps 561.4; first clk312 0.877 ns after the release; cml_ser2 out 48 ps
*   after I; 1,895 CPU s.
* - ss_hot, vdd 5 % low (1.083 V), schedule long, auto: cap_late read 0 at 10.0 ns while
*   the CMOS timing was still settling (it read 1 before 9.9 ns and after 11.5 ns), so
*   cap_sel stayed 0: setup 584.1, hold 103.1 ps (docs/failures/capture-read-during-
*   settling.md); about 2,400 CPU s. The same condition with cap_sel held at 1 (what the
*   sequencer sets once settled), schedule short: cap_late reads 0 with it,
*   capture_setup_ps 192.6, capture_hold_ps 495.0; first clk312 4.49 ns after the
*   release (the divider starts 1.2 ns after it at this condition); cml_ser2 out 74.5-
*   74.8 ps after I; 314 CPU s.
* - ss_cold, vdd 5 % low (1.083 V), schedule short (read at 10.5 ns, 6 edges from
*   13.3 ns, 7 ps step), auto: cap_late read 1, cap_sel 1, read 0 after:
*   capture_setup_ps 131.5, capture_hold_ps 558.0 (the least margin found); first clk312
*   4.42 ns after the release; 2,729 CPU s.
* - tt, vdd 5 % high (1.26 V), schedule short, cap_sel held at 0: cap_late reads 0 at
*   10.5 and 12.9 ns (the sequencer keeps 0): capture_setup_ps 379.8, capture_hold_ps
*   355.7; first clk312 3.41 ns after the release; 379 CPU s.
* Runs of the first bench version (pulse I clock):
* - tt (vdd 1.2 V), the bench as it was then (div_rst released at 3.0 ns, cap_late read
*   at 8 ns, measured 12.5-21.7 ns, 11 capture edges): cap_late read 0 (it fell from 1
*   to 0 at 8 ns as the CMOS timing settled), cap_sel 0: capture_setup_ps 298,
*   capture_hold_ps 423; cml_ser2 out 54 ps after I; first clk312 1.084 ns after the
*   release; 1,173 CPU seconds.
* - ss_cold, vdd 5 % low (1.083 V): cap_late read 0 at 9.9 ns (it reads 1 before and
*   after: the streams change 150-180 ps after the capture edge, at the detector's
*   boundary), cap_sel 0: capture_setup_ps 528, capture_hold_ps 152 (13.5-20.3 ns, 8
*   edges); cml_ser2 out 61.5-62.1 ps after I; first clk312 1.605 ns after the release;
*   ck1g duty 52.7 %; 1,517 CPU seconds; the other phase would give about 128 ps of
*   setup and 552 ps of hold (estimated: the same streams 400 ps later).
* In the lane (benches/lane.py, qc_tx with this level, 5 ps step, signoff sim):
* - tt: cap_late read 0 1.0 ns after the second clk312 edge (11.54 ns), cap_sel 0, read 0
*   again at the third edge; 0 errors in 128 bits, 201.1 mVppd, 0.859 UI.
* - ss_cold: cap_late read 1, cap_sel 1, read 1 again at the third edge (both phases at
*   the detector's boundary: docs/failures/capture-both-phases-late.md); 0 errors in 128
*   bits, 207.8 mVppd, 0.859 UI; clk312 edges 3.584 ns apart across the change.
* Later runs (ss_cold and ss_hot at vdd 5 % low, ff_cold at its own vdd) and the table of
* all conditions with figures are in the header of benches/capture_tran.py. Least margin
* over the eight conditions with figures, with the phase the detector chooses once
* settled: 131.5 ps of setup (ss_cold, vdd 5 % low) and 212.4 ps of hold (ff_cold, vdd
* 1.26 V); every run met 100 ps of each. Not run: ss_hot and ss_cold with vdd 5 % high,
* ff_cold with vdd 5 % low; tt with vdd 5 % low stopped at 6.85 ns ("timestep too small"
* in a load latch's tail at a 7 ps step; docs/failures/capture-bench-cost.md).
* cap_late takes 2.3 ns (ss_hot) to 3.6 ns (ss_cold) to show a new phase after cap_sel
* flips: a read sooner than that sees the old phase (the logic waits 422 ns).
* Power sequence (benches/power_seq_tran.py, vcc first and vdd first): cml_divrst holds
* the divider with 0.76 mA (ss_cold) and 0.87 mA (ff_cold); the first clk312 edge comes
* 1.279 / 1.275 ns (ss_cold) and 0.778 / 0.774 ns (ff_cold) after div_rst's release,
* the same edge in both sequences; the next rising crossing of I came 235 ps (ss_cold)
* and 214 ps (ff_cold) after the release. Not run at tt and ss_hot.
* Devices: cml_div2r adds 2 MOS (hv) to cml_div2; capture has 4 cml2cmos, cmos_ckmux,
* cmos2cml, cml_buf, 4 cml_latch, cmos_ser2: 100 MOS and 38 HBT; with the replica
* cmos_ser2 in ser_32to8r, 132 MOS more than qc_tx had (one cml2cmos moves into capture).
* Current: about 6.2 mA more from vcc (the cml_buf 4.1 mA, four latches 1.6 mA, cmos2cml
* 0.5 mA) and about 0.8 mA more from vdd (three cml2cmos, cmos_ckmux, two cmos_ser2).
.subckt capture dvp dvn sp sn qr cap_sel ck1g cap_late vb vcc vdd vss
* the two polarities of the 1.25 GHz CMOS clock and the choice between them
xca dvp dvn cka vcc vdd vss cml2cmos
xcb dvn dvp ckb vcc vdd vss cml2cmos
xmx cka ckb cap_sel ck1g vdd vss cmos_ckmux
cwa cka vss 3f
cwb ckb vss 3f
cwg ck1g vss 10f
* replica stream to L1, slave phase to L2
xcr qr crp crn vb vcc vdd vss cmos2cml
xbs sp sn ssp ssn vb vcc vss cml_buf
cwr1 crp vss 5f
cwr2 crn vss 5f
cws1 ssp vss 10f
cws2 ssn vss 10f
* X: flip-flop on the rising edge of sp - sn (first latch transparent while it is low)
xx1 crp crn ssn ssp x1p x1n vb vcc vss cml_latch
xx2 x1p x1n ssp ssn xp xn vb vcc vss cml_latch
* Y: flip-flop on the falling edge of sp - sn
xy1 crp crn ssp ssn y1p y1n vb vcc vss cml_latch
xy2 y1p y1n ssn ssp yp yn vb vcc vss cml_latch
cwx1 x1p vss 3f
cwx2 x1n vss 3f
cwy1 y1p vss 3f
cwy2 y1n vss 3f
* to CMOS, and the compare: cap_late = Y at the rising edge of X
xcx xp xn xc vcc vdd vss cml2cmos
xcy yp yn yc vcc vdd vss cml2cmos
xff yc yc xc cap_late vdd vss cmos_ser2
cwl cap_late vss 10f
.ends capture
