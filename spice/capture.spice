* capture: the CMOS-to-CML capture point of Quad-Carve, its early/late detector and
* a divider with a defined start, 1.2 V CMOS and 2.5 V HBT CML.
*
* Three subcircuits:
*   cml_div2r  cml_div2 (spice/cml_div2.spice) with a reset and its slave phase out.
*   capture    the 1.25 GHz CMOS clock in either polarity (cap_sel) and the detector
*              that says whether the present polarity is unsafe (cap_late).
*   ckswitch   capture's glitch-free switch between the two polarities (cmos_ckmux and
*              four cmos_dffnr).
*
* ---- cml_div2r ---------------------------------------------------------------
* Ports: ip in (L2, I at 2.5 GHz), op on (L2, 1.25 GHz, the master phase through a
* cml_buf), sp sn (L1, the slave latch outputs: the master phase 200 ps later, for the
* detector), rst (1.2 V CMOS, div_rst), vb (vb_clk), vcc, vss.
* The two cml_latch and the cml_buf of cml_div2, plus cml_divrst (cells/cml_divrst.sch),
* which forces the slave only while the slave is transparent (in > ip): a pair clocked by
* I (its transistor on in steers a tail of 16 units into sn, the one on ip into vcc),
* switched by rst; in the hold phase a second pair takes about 0.1 mA from sp. While rst
* is high the slave holds s = 1 (sp > sn) at about 0.23 V (its full swing is 0.3 V), the
* master, when transparent, copies NOT s and holds m = 0 at its full swing: op/on stand
* still at op < on. Nothing saturates: the force is off while the slave holds, and the
* slave's hold transistor sees its reduced swing (docs/failures/divider-reset-overpowers-
* slave.md). The loop state (m, s) = (0, 1) keeps the master's output still until the
* first rising crossing of I after the release (released while I is high, the slave
* takes m = 0 at the falling crossing; released while I is low, at once), so the first
* edge of op - on is a rising one, one latch and buffer delay after that crossing of I.
* The divider's phase then no longer depends on its power-up state. The force pair's
* collectors (QA on sn, QD on sp) load both slave outputs alike; its four bases load ip
* and in alike.
* The latches' tails sit on vb (vb_clk) over their own emitter resistors (cells/
* cml_latch.sch): the divider is biased as soon as vb_clk is, with no local line.
* Power-up in the lane (benches/power_up.py, the lane deck, schematic cells with the
* extracted driver, carve_mux4 and pads; codes 0 / 5 / 32 / 32, cap_sel 0, the corner's
* input duty; div_rst's ramp at 8.268 ns, run to 12.268 ns; bias_gen's RB at 33.5 kohm,
* before the mirror's retune), tt / ss_hot / ss_cold / ff_cold:
*   held at the release, master mp - mn -0.323 / -0.245 / -0.317 / -0.274 V, slave sp - sn
*   0.286 / 0.144 / 0.231 / 0.326 V, op - on -0.325 / -0.253 / -0.321 / -0.275 V (at ss_hot
*   the lines were 2 to 3 % low at that release: docs/failures/lane-driver-start-load.md);
*   inner VBC of the slave's hold transistor (xs.xq3) 0.347 / 0.237 / 0.304 / 0.437 V against
*   0.55 / 0.37 / 0.58 / 0.63 V; the master's conducting hold transistor (xm.xq4) 0.387 /
*   0.310 / 0.385 / 0.321 V (the cell's own swing);
*   first clk312 edge 2.747 / 3.092 / 3.080 / 1.693 ns after the release (ckswitch, cap_sel 0);
*   403.8 / 346.0 / - / 476.1 CPU s (ss_cold: the run stopped at its settled check, the
*   tails within 2 % only 11.27 ns into a 12.27 ns run; figures from its files).
* The runs at each corner's earliest release are in the header of cells/cml_divrst.sch.
* The dummy branch of the former cml_divrst (2 kohm and an off hv NMOS on sp) is gone.
.subckt cml_div2r ip in op on sp sn rst vb vcc vss
xm sn sp ip in mp mn vb vcc vss cml_latch
xs mp mn in ip sp sn vb vcc vss cml_latch
xb mp mn op on vb vcc vss cml_buf
xr rst in ip sn sp vb vcc vss cml_divrst
cw1 mp vss 5f
cw2 mn vss 5f
cw3 sp vss 5f
cw4 sn vss 5f
.ends cml_div2r

* ---- capture -----------------------------------------------------------------
* Ports: dvp dvn (L2, cml_div2r op/on), sp sn (L1, cml_div2r slave), qr (1.2 V CMOS,
* ser_32to8r's replica stream: a cmos_ser2 with a = 1, b = 0 on the second rank's
* clock, so it toggles with the same delay as the eight data streams), cap_sel (1.2 V
* CMOS, from the logic: static but for the flips of the logic's capture step), rst
* (1.2 V CMOS, div_rst: holds ckswitch's enables at 0), ck1g (1.2 V CMOS 1.25 GHz clock
* to the cmos_div2 chain), cap_late (1.2 V CMOS, to the logic), vbd (the detector's
* own tail-bias line: in qc_tx vb_dat through a bias_sw on cap_det_en), vcc, vdd, vss.
* Only the detector's cells (xcr, xbs, xx1, xx2, xy1, xy2) have tails; the CMOS clock
* path (xca, xcb, ckswitch) has none, so vbd is the level's one bias port and the
* detector can be turned off with the clock path running.
*
* Clock polarity: xca gives the CMOS clock of dvp - dvn, xcb (inputs swapped) its
* inverse with the same delay; ckswitch passes xca while cap_sel = 0, xcb while
* cap_sel = 1, and changes from one to the other with no runt while the clocks run
* (the logic flips cap_sel on wclk, which these clocks make). cap_sel = 1 moves the
* whole CMOS side (dividers, clk312, ser_32to8 and the streams into cmos2cml) by
* 400 ps, half a 1.25 GHz period, against the CML divider; cml_ser2's clock and its
* output timing against I do not move.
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
* Detector off (vbd at vss, cap_det_en low after the logic's capture step): every tail of
* xcr, xbs and the four latches carries no current, so xp = xn = yp = yn = vcc and both
* cml2cmos stages xcx, xcy rest at y = 0 (xc, yc 16 / 23 / 31 / 14 mV at tt / ss_hot /
* ss_cold / ff_cold); X makes no more rising edge, so cmos_ser2 takes nothing and cap_late
* holds the value it last took (it read 1 / 1 / 0 / 1 with the inputs held, on and off
* alike): while the detector is off cap_late means nothing and the logic must not read it.
* Turned on again (not run with running clocks), the latches start from no state and the
* line takes the turn-on below: cap_late reads the phase only after that and X's edges.
* benches/bias_sw_tran.py --load det (this level with its inputs held, vbd behind bias_sw,
* schematic netlists): the detector draws 4.72 / 4.67 / 4.69 / 4.73 mA from vcc that the
* switch removes, 0.13 / 0.12 / 0.12 / 0.15 mA from vcc stay (the rest of the level, held
* clocks); turn-on to 1 % 19.1 / 30.0 / 19.0 / 15.7 ns, turn-off 13.4 /
* 16.7 / 14.7 / 11.4 ns; the switch costs the detector's tails -0.09 / -0.35 / -0.13 /
* -0.03 % of their current (46 / 51 / 53 / 65 CPU s).
*
* What moves and what is kept: cml_ser2's clock is still the master latch through one
* cml_buf (op/on of cml_div2r, as of cml_div2), so its 2.5 Gb/s outputs change at the
* same time against I whatever cap_sel is (61.5-62.1 ps after a rising crossing of I at
* ss_cold with vdd 5 % low, 54 ps at tt; retime_taps expects 50 to 100 ps). cap_sel = 1
* moves the CMOS side and with it the words by 400 ps: 4 UI more or less latency. At a
* change ck1g stays low for two periods (ckswitch below), so clk312 and wclk pause
* once: one phase of each is 1.2 ns long (1.5 periods of 800 ps) longer than nominal.
*
* Run: benches/capture_tran.py (schematic netlists; the whole chain from ser_d to the
* cml_ser2 outputs as transistors; with --cap-sel auto the bench sets cap_sel from
* cap_late as the logic's bring-up does, then measures; capture_setup_ps and
* capture_hold_ps per condition). Asked: at least 100 ps of each at tt, ss_hot, ss_cold
* and ff_cold with vdd at its value and 5 % low and high (12 conditions).
* The runs listed from here to the power sequence were made with the static multiplexer
* that ckswitch replaced (tri-state inverters, two gates from cka or ckb to ck1g as in
* ckswitch; ck1g followed its input from the divider's first edge, one or two periods
* sooner than ckswitch's; the bench's --cap-sel auto flip came while the clocks ran);
* they are not rerun with ckswitch but where a run says so.
* Runs with ckswitch:
* - tt (vdd 1.2 V), schedule short, auto: cap_late read 0 at 10.5 ns, cap_sel stayed 0,
*   read 0 at 12.9 ns and at the end: capture_setup_ps 298.0, capture_hold_ps 430.8;
*   first clk312 3.457 ns after the release; ckswitch 91.2 ps from cka to ck1g, ck1g duty
*   49.3 %; cml_ser2 out 58.5-59.0 ps after I; 276 CPU s.
* - benches/capture_run.py at tt (the lane's capture step): cap_sel 0 kept with 0 late
*   reads of 8 (181 CPU s); cap_sel 1 held from the start (--phase 1) read late 8 times
*   of 8 (144 CPU s).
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
* Runs of capture_tran at commit 1d9689c (pulse I clock):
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
* - tt with ckswitch (python3 benches/lane.py --corner tt --codes 0,5,35,35 --cap-sel 0,
*   by hand, not signoff): 0 errors in 128 bits, 201.7 mVppd, 0.859 UI; first clk312
*   2.754 ns after the release; capture setup 346.4 ps, hold 453.3 ps; 1,016 CPU s.
* Later runs (ss_cold and ss_hot at vdd 5 % low, ff_cold at its own vdd) and the table of
* all conditions with figures are in the header of benches/capture_tran.py. Least margin
* over the eight conditions with figures, with the phase the detector chooses once
* settled: 131.5 ps of setup (ss_cold, vdd 5 % low) and 212.4 ps of hold (ff_cold, vdd
* 1.26 V); every run met 100 ps of each. Not run: ss_hot and ss_cold with vdd 5 % high,
* ff_cold with vdd 5 % low; tt with vdd 5 % low stopped at 6.85 ns ("timestep too small"
* in a load latch's tail at a 7 ps step; docs/failures/capture-bench-cost.md).
* cap_late takes 2.3 ns (ss_hot) to 3.6 ns (ss_cold) to show a new phase after cap_sel
* flips: a read sooner than that sees the old phase (the logic waits 422 ns). These were
* static-multiplexer runs; ckswitch starts the new clock 2.8 to 3.5 ns after cap_sel's
* crossing (below), 2 to 3 ns later than the static multiplexer did.
* Power sequence (benches/power_seq_tran.py, vcc first and vdd first, schematic netlists,
* this cml_divrst; the bench's bias stand-in), tt / ss_hot / ss_cold / ff_cold, vcc first
* (vdd first where it differs): cml_divrst holds the divider with 0.92 / 0.62 / 0.75 / 1.17
* mA; sp - sn 0.266 / 0.183 / 0.233 / 0.310 V, mp - mn -0.298 / -0.314 / -0.321 / -0.273 V,
* dvp - dvn -0.302 / -0.328 / -0.326 / -0.276 V; inner VBC of the slave's hold transistor
* at most 0.342 (0.356) / 0.314 (0.319) / 0.317 (0.336) / 0.424 (0.470) V against 0.55 /
* 0.37 / 0.58 / 0.63 V, of the master's conducting one 0.366 (0.387) / 0.388 (0.394) /
* 0.392 (0.428) / 0.336 (0.359) V (the cell's own swing); no clk312 edge before the
* release; the next rising crossing of I 203.8 / 215.2 / 219.4 / 189.8 ps after the
* release, the divider's first edge 0.237 ns (tt) and 0.217 ns (ff_cold) after it in both
* sequences; first clk312 edge 1.793 (2.606) / 3.743 / 3.755 (3.757) / 1.578 (2.381) ns
* after the release: at tt and ff_cold the CMOS chain's first ck625 edge came one ck1g
* period (0.81 ns) sooner with vcc first than with vdd first, with the CML divider's edges
* the same in both (before this cell both sequences gave 2.378 ns at ff_cold; the CMOS
* start, ckswitch and cmos_div2, not traced); 775 / 621 / 669 / 823 CPU s.
* Devices (counted in the schematic netlists): cml_div2r is cml_div2 and cml_divrst,
* 1 MOS (hv) and 31 HBT (6 MOS and 28 HBT before the latches lost their local bias branch
* and cml_divrst became a clocked pair); capture has 4 cml2cmos, ckswitch (cmos_ckmux and
* four cmos_dffnr: 112 MOS), cmos2cml, cml_buf, 4 cml_latch and cmos_ser2: 184 MOS (lv)
* and 41 HBT (208 and 49 before the latches lost their local bias branch and cmos_ser2
* went from 40 MOS to 24). ckswitch has 100 MOS more than the static multiplexer it replaced
* (12), and so have qc_tx and the lane's deck.
* Current (benches/capsel_flip.py, capture's own vcc and vdd, the mean over one wclk
* period of running clocks before the first flip): 4.94 mA from vcc and 1.11 mA from
* vdd at tt, 4.95 and 0.85 mA at ss_hot, 4.89 and 0.77 mA at ss_cold, 4.96 and 1.78 mA
* at ff_cold.
* From vcc: the detector's cml_buf, four cml_latch and cmos2cml; from vdd: the four
* cml2cmos, ckswitch and cmos_ser2. These runs have the detector on (vbd on the line, no
* switch); with it off (above) the level keeps about 0.13 mA from vcc.
.subckt capture dvp dvn sp sn qr cap_sel rst ck1g cap_late vbd vcc vdd vss
* the two polarities of the 1.25 GHz CMOS clock and the choice between them
xca dvp dvn cka vcc vdd vss cml2cmos
xcb dvn dvp ckb vcc vdd vss cml2cmos
xmx cka ckb cap_sel rst ck1g vdd vss ckswitch
cwa cka vss 3f
cwb ckb vss 3f
cwg ck1g vss 10f
* replica stream to L1, slave phase to L2
xcr qr crp crn vbd vcc vdd vss cmos2cml
xbs sp sn ssp ssn vbd vcc vss cml_buf
cwr1 crp vss 5f
cwr2 crn vss 5f
cws1 ssp vss 10f
cws2 ssn vss 10f
* X: flip-flop on the rising edge of sp - sn (first latch transparent while it is low)
xx1 crp crn ssn ssp x1p x1n vbd vcc vss cml_latch
xx2 x1p x1n ssp ssn xp xn vbd vcc vss cml_latch
* Y: flip-flop on the falling edge of sp - sn
xy1 crp crn ssp ssn y1p y1n vbd vcc vss cml_latch
xy2 y1p y1n ssn ssp yp yn vbd vcc vss cml_latch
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

* ---- ckswitch -----------------------------------------------------------------
* Ports: a b (1.2 V CMOS, the 1.25 GHz clock in its two polarities: capture's xca and
* xcb, b = NOT a), sel (cap_sel), rst (div_rst), y (ck1g), vdd, vss.
* A glitch-free 2:1 clock switch, the cross-coupled break-before-make scheme: each input
* has an enable, the output of two cmos_dffnr in series clocked on the falling edge of
* that input (xa1, xa2 on a; xb1, xb2 on b; each flop takes its own input as ck and the
* other input as ckn); cmos_ckmux gives y = (a AND ena) OR (b AND enb) and the chains'
* inputs da = NOT sel AND NOT enb, db = sel AND NOT ena.
* No runt: an enable changes only after a falling edge of its own clock and is settled
* before that clock rises again, so a branch starts or stops passing its clock only
* while that clock is low, and every high phase of y is a whole high phase of a or b. A
* chain starts only once the other enable is 0: the two are never 1 together, and y is
* low between the last falling edge of the old clock and the first rising edge of the
* new one.
* A flip, in periods T = 800 ps (sel 0 -> 1; 1 -> 0 is the same with a and b swapped):
* xa1 takes sel's change (da falls) at the first falling edge of a that comes at least
* a setup time after it (a change within that time may leave xa1 metastable: it has a
* whole period to settle before xa2 takes it); xa2 takes it at the next falling edge of
* a, where ena falls: y's last high phase is a's high phase that ends there. db rises in
* that low phase of a, which is the high phase of b; xb1 takes it at b's next falling
* edge (T/2 later), xb2 one period after that, and y follows b from b's next rising edge
* (T/2 later). So y is low for 2 T (1.6 ns) once instead of T/2, its rising edges lie
* 2.5 T apart once instead of T, and every other phase is whole. The old clock stops at
* the second falling edge of a after sel's change (the third when sel comes within the
* setup time of the first), and the new one starts 2 T later. For the dividers the
* edges of ck1g after a flip come 1.5 T (1.2 ns) later than the old clock's would have
* (half a period for the new polarity, one period more), and clk312 and wclk each have
* one phase 1.2 ns longer than nominal (clk312 2.8 ns, wclk 4.4 ns, high or low by
* where the flip falls in their count); none is shorter than nominal.
* Start: rst (div_rst) holds the four flops at 0: ena = enb = 0 and y = 0 while div_rst
* is high. cml_div2r, released by the same div_rst, holds a low and b high until its
* first edge, where a rises. With sel = 0 (cap_sel's value while the logic is reset)
* xa1 takes 1 at the first falling edge of a, xa2 at the second, and ck1g's first rising
* edge is a's third rising edge: two periods (1.6 ns) after the static multiplexer's,
* whose ck1g followed a from its first edge. With sel = 1 at the release (the lane and
* the capture run hold cap_sel from the start) the first falling edge of b is the
* divider's first edge: xb1 takes 1 there and xb2 one period later, and ck1g's first
* rising edge is b's second rising edge, one period after the static multiplexer's
* (whose ck1g, b, was high through the reset). At tt (benches/capture_run.py, its run
* and --phase 1) clk312's first rising edge came 2.405 ns after the divider's first edge
* with cap_sel 0 and 2.063 ns with cap_sel 1 from the start: 0.34 ns sooner, half a
* period as counted (cka's and ckb's rising edges come from the two edges of the
* divider's output, not exactly 400 ps apart). b's flops are transparent (their
* masters) while b is high through the reset, so that first falling edge of b must come
* at least one NAND delay after the release (cmos_dffnr); cml_div2r makes it at least
* one CML latch, cml_buf and cml2cmos delay after the release (the next rising crossing
* of I, then the master latch, the buffer, cml2cmos).
* Measured (benches/capsel_flip.py, schematic netlists: the capture level with its real
* cml_div2r on the clock tree's divider buffer, I from clocksrc through 50 ohm, the
* cmos_div2 chain with its loads; cap_sel 0 -> 1 and 1 -> 0 through 1 kohm and 49 fF,
* 100 ps edges, at fixed times that are no multiple of a clock period: cap_sel crossed
* 458 and 570 ps after a falling edge of cka at tt, 386 and 497 ps at ss_hot, 352 and
* 464 ps at ss_cold, 512 and 624 ps at ff_cold; min over both flips):
*   corner   ck1g high/low min  ck1g low max  clk312 high/low min  wclk high/low min  CPU s
*   tt       394.9 / 404.4 ps   1.603 ns      1.610 / 1.590 ns     3.209 / 3.191 ns   401
*   ss_hot   398.8 / 400.6 ps   1.599 ns      1.613 / 1.586 ns     3.211 / 3.190 ns   250
*   ss_cold  406.3 / 391.2 ps   1.590 ns      1.613 / 1.586 ns     3.212 / 3.187 ns   387
*   ff_cold  387.6 / 411.7 ps   1.611 ns      1.607 / 1.593 ns     3.205 / 3.196 ns   620
* (the nominal halves 400 ps, 1.6 ns, 3.2 ns; the shortest over both flips is 0.987 of
* nominal at tt, 0.991 at ss_hot, 0.978 at ss_cold and 0.969 at ff_cold: the clocks'
* own duty); no runt (20 / 80 % of vdd) on any of the three; ck1g's rising edges 2.498
* to 2.499 periods apart across each flip; the longest clk312 phase 2.809, 2.812, 2.813
* and 2.806 ns (tt, ss_hot, ss_cold, ff_cold), wclk 4.409, 4.409, 4.388 and 4.405 ns.
* cap_sel's crossing to the end of ck1g's last high phase 1.24 and 1.53 ns (tt, the two
* flips), 1.35 and 1.63 ns (ss_hot), 1.38 and 1.67 ns (ss_cold), 1.16 and 1.45 ns
* (ff_cold); to its next rising edge 1.59 to 1.61 ns more. The enables change 89-114 ps
* (tt), 120-157 ps (ss_hot), 114-155 ps (ss_cold) and 70-85 ps (ff_cold) after their
* clock's falling crossing, settled 261, 244, 241 and 308 ps before it rises again.
* Start: ck1g's first rising edge 2.09 ns (tt), 2.21 ns (ss_hot), 3.86 ns (ss_cold) and
* 2.01 ns (ff_cold) after div_rst's release, on cka's third rising edge, as above
* (cap_sel 0); clk312's 2.68, 3.04, 4.67 and 2.44 ns (at ss_cold cml_div2r's first edge
* came 1.86 ns after the release). The divider's first cycles after the release are not
* whole (cka's first low phase 310 ps at tt, 360 ps at ss_hot, 268 ps at ss_cold, 346 ps
* at ff_cold; ckb's first high 261 ps at tt, 312 ps at ss_hot, 306 ps at ff_cold): the
* enables pass none of them, and ck1g's shortest phase in the 6 ns after the release
* (7 ns at ss_cold) is 375 ps (tt), 383 ps (ss_hot), 386 ps (ss_cold) and 391 ps
* (ff_cold), with no runt. Near a clock edge (--shift 330 -212, ss_hot): cap_sel
* crossed 84 ps before the falling edge of a on which xa1 would take it (flip 1) and
* 115 ps before that of b (flip 2); both flops took it one edge later (ck1g's last high
* phase ended 1.82 and 1.85 ns after cap_sel's crossing, at the third falling edge),
* with the same figures otherwise: ck1g's shortest high and low 398.5 and 400.6 ps,
* pulse_min_ratio 0.991, no runt; 319 CPU s. Not run: a flip placed to leave xa1 or xb1
* metastable (within picoseconds of its decision time); the extracted netlist; vdd 5 %
* off the corners' values.
* Wire estimates (wire capacitor): 1 fF on qa1, qb1 (flop to flop), da, db (cmos_ckmux to
* a flop), 2 fF on ena and enb (a flop to two gates of cmos_ckmux); the inputs' wires are
* capture's cwa and cwb.
.subckt ckswitch a b sel rst y vdd vss
xg a b sel ena enb y da db vdd vss cmos_ckmux
xa1 da a b rst qa1 vdd vss cmos_dffnr
xa2 qa1 a b rst ena vdd vss cmos_dffnr
xb1 db b a rst qb1 vdd vss cmos_dffnr
xb2 qb1 b a rst enb vdd vss cmos_dffnr
cwa1 qa1 vss 1f
cwb1 qb1 vss 1f
cwea ena vss 2f
cweb enb vss 2f
cwda da vss 1f
cwdb db vss 1f
.ends ckswitch
