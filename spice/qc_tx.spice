* qc_tx: the Quad-Carve analog macro, 10 Gb/s NRZ quarter-rate pulse-carving
* transmitter with a 3-tap FFE, on IHP SG13G2. Hand-written SPICE of the blocks
* of blocks.md; every leaf below it is an xschem schematic (cells/), every level in
* between is hand-written SPICE (spice/).
*
* Data path: ser_d[31:0] at 312.5 Mb/s -> ser_32to8 (1.2 V CMOS 2:1 tree) -> 8 x
* 1.25 Gb/s -> 8 cmos2cml -> 4 cml_ser2 (HBT 2:1, 1.25 GHz clock) -> 4 x 2.5 Gb/s
* -> retime_taps (latch chains on I and Q: pre, main, post copies 1 UI apart) ->
* 3 carve_mux4 (windows carved by ANDing adjacent quadrature phases) -> ffe_driver
* (16 segmented units, rppd back-termination) -> pad_esd -> txp/txn.
* Clock path: clkip/clkin, clkqp/clkqn -> clk_in (100 ohm termination, receiver) ->
* dcc_corr (offset DAC, codes dcc_i / dcc_q) -> clk_tree (cml_buf) -> retime_taps,
* carve_mux4, and from I: cml_div2r (the divider with a reset on div_rst) -> capture
* (cml2cmos of either polarity, chosen by cap_sel in its glitch-free ckswitch) ->
* cmos_div2 x 3 -> ck625, clk312, wclk. The divider clock also clocks cml_ser2.
* Capture phase (spice/capture.spice): cml_ser2 captures the CMOS streams on a fixed
* edge of the CML divider; cap_sel (CMOS pin from the logic, static but for the capture
* step's flips, which capture's glitch-free ckswitch takes while the clocks run) moves
* the whole CMOS side by 400 ps against it, and the detector in capture compares a replica
* stream (qr of ser_32to8r) with the divider's slave phase: cap_late = 1 when the
* streams change within 200 ps of the capture edge. The logic's bring-up sequencer
* reads cap_late several times on each phase and keeps the phase with fewer late reads
* (rtl/qc_logic.sv, capture step; CAP_BOTH flags late reads on both).
* Measured: benches/capture_tran.py (the header of spice/capture.spice lists the
* conditions and figures).
* Bias: bias_gen mirrors iref (50 uA) onto vb_clk (clock path), vb_dat (serialiser
* and retiming) and vb_drv (carving and driver).
* Power-down of what the running lane does not use: four bias_sw (cells/bias_sw.sch)
* switch a block's own tail-bias line off its bias_gen line. The pre and post carve_mux4
* (vb_pre, vb_post from vb_drv) follow bit 0 of their thermometer code (ffe_pre0,
* ffe_post0: high exactly when the code is 1 or more); the capture detector (vb_det from
* vb_dat, capture's port vbd) follows cap_det_en and dcc_det's two dcc_lim (vb_dcc from
* vb_clk) follow dcc_det_en, two 1.2 V CMOS pins from the logic, high from reset until its
* capture step and duty loop are done, low after unless a register bit holds them on.
* With cap_det_en low cap_late means nothing (it drifts to 1 within microseconds as its
* flop's clock stands still: cells/cmos_ser2.sch; spice/capture.spice);
* with dcc_det_en low the decisions dcc_i_dec, dcc_q_dec mean nothing.
* What each cut removes from vcc at tt / ss_hot / ss_cold / ff_cold (benches/bias_sw_tran.py,
* schematic netlists, inputs held): a carve_mux4 strapped as pre or post 5.56 / 5.38 / 5.47 /
* 5.63 mA, the capture detector 4.72 / 4.67 / 4.69 / 4.73 mA, dcc_det's limiters 0.601 /
* 0.601 / 0.602 / 0.598 mA; the switches' own current from vdd is leakage (3.7 nA at most);
* the tails behind a switch lose at most 0.35 % of their current (the detector, ss_hot).
* A switch's turn-on takes 11 to 30 ns and moves the cells left on its line by 2.5 % at
* most while it lasts (cells/bias_sw.sch).
* The lane at tt (python3 benches/lane.py --corner tt, by hand: schematic blocks, driver
* and pads extracted; codes 0 / 5 from the training, duty codes 33 / 33, cap_sel 0 from
* the capture run; cap_det_en and dcc_det_en low through 1 kohm, as after the bring-up):
* the pre carve_mux4 (code 0), the detector and the limiters off, 10.88 mA from vcc by
* the block bench, 2.72 pJ/bit at 10 Gb/s. 0 errors in 128 bits, 208.8 mVppd, 0.875 UI,
* 21.52 pJ/bit, model eye 208.0 mVppd (0.37 %), window duty error 0.316 %; 854.7 CPU s
* (the lane deck 644.6 s). The same bench at commit 08114cc, before the switches (all on):
* 0 errors, 208.6 mVppd, 0.875 UI, 24.27 pJ/bit, 830.8 CPU s: 2.75 pJ/bit saved. Other
* corners, the mismatch samples and the sign-off run (signoff sim: its [library] cells do
* not list bias_sw yet) not run with them.
*
* Duty detector: dcc_det (spice/dcc_det.spice) takes I and Q at the carve clock pins
* (cip/cin, cqp/cqn) through replica low-pass filters into two StrongARM comparators
* clocked by dcc_clk, their inputs swapped by dcc_swap; the decisions dcc_i_dec and
* dcc_q_dec go to the logic's duty loop, which sets the codes dcc_i / dcc_q.
*
* Buses are written least significant bit first (docs/architecture.md).
*
* Instance order. ngspice draws a mismatch sample's device parameters (the kit's agauss
* and gauss, in each device's own subcircuit) from one sequence seeded by the sample's
* seed, device after device in the order of the flattened instance list: a device's
* draw depends on how many draws the devices before it took, not on its name or level
* (docs/failures/lane-samples-duty-draw.md, with the experiments). The duty flow
* (benches/dcc.py) finds the lane's codes in decks of its own, so its blocks come first
* here, in the order its decks hold them: dcc_det (its filters and comparators, then
* its limiters: spice/dcc_det.spice), bias_gen, clk_in I and Q, dcc_corr I and Q,
* clk_tree, the three carve_mux4 (pre, main, post), retime_taps, cml_div2r; the rest
* follows. The comparator-offset deck (benches/strongarm_tran.py) holds dcc_det's
* filters and comparators, the clock-path deck (benches/clkpath.py) the blocks up to the
* carve_mux4 (and retime_taps and cml_div2r with its lane loads); both check this order
* against this file and refuse another. Keep it when adding or moving an instance.
*
* Wire loads between blocks. Rule: 0.1 fF per um of route (a minimum-width Metal2 or
* Metal3 route over the substrate and its neighbours, area, fringe and coupling
* together), times the floor-plan distance below, on each net (each side of a pair).
* Floor plan (um, x from the data input side to the pads, y across):
*   ser_32to8 (CMOS, 60 x 80) at x 0..60; the cmos_div2 chain beside it at x 0..40,
*   y 90..120; capture (its cml2cmos, ckswitch and detector) at x 50..90,
*   y 90..120; cmos2cml x 8 in a column at x 70; cml_ser2 x 4 at x 100;
*   cml_div2r at x 100, y 100; retime_taps at x 130..190; the clock receivers,
*   dcc_corr and the clock tree at x 130..190, y 100..150; carve_mux4 x 3 at x 200;
*   ffe_driver at x 220..300; pad_esd x 2 at x 310; bias_gen at x 150, y 160; each
*   bias_sw at its block, at the end of its line's route from bias_gen: xswpre, xswpost
*   beside their carve_mux4 at x 200, xswdet beside capture's detector at x 90, y 100,
*   xswdcc beside dcc_det at the carve clock pins, x 195.
*   net (from -> to)                              route   load
*   q0..q7 (ser_32to8 -> cmos2cml)                 30 um   3 fF
*   c0..c7 p/n (cmos2cml -> cml_ser2)              30 um   3 fF
*   t0..t3 p/n (cml_ser2 -> retime_taps)           40 um   4 fF
*   dvp/dvn (cml_div2r -> capture and 4 cml_ser2) 100 um 10 fF
*   sp/sn (cml_div2r slave -> capture detector)    40 um   4 fF
*   ck1g (capture's ckswitch -> cmos_div2)         30 um   3 fF
*   qr (ser_32to8r replica -> capture)             50 um   5 fF
*   cap_sel, cap_late (pins -> / <- capture)       90 um   9 fF
*   div_rst (pin -> cmos_div2 x 3, cml_div2r, capture) 110 um 11 fF
*   ck625 (cmos_div2 -> cmos_div2, ser_32to8)      60 um   6 fF
*   clk312 (cmos_div2 -> cmos_div2, ser_32to8, pin) 100 um 10 fF
*   wclk (cmos_div2 -> pin)                        50 um   5 fF
*   iinp/iinn, qinp/qinn (clk_in -> dcc_corr)      30 um   3 fF
*   icp/icn, qcp/qcn (dcc_corr -> clk_tree)        30 um   3 fF
*   vb_clk, vb_dat, vb_drv (bias_gen -> tails)    300 um  30 fF
*   vb_pre, vb_post, vb_det, vb_dcc (bias_sw -> its block) 20 um 2 fF
*   ffe_pre0, ffe_post0 (the driver's code route -> bias_sw) 20 um 2 fF (a branch)
*   cap_det_en (pin -> xswdet)                     90 um   9 fF
*   dcc_det_en (pin -> xswdcc)                    190 um  19 fF
*   prep..postn (carve_mux4 -> the driver's tap inputs, at the driver's far edge)
*                                                 200 um  20 fF
* Counted in the levels below, not here: the clock tree's wires to the retime and
* carve clock pins (spice/clk_tree.spice), the latch-to-latch and retime-to-carve
* routes (spice/retime_taps.spice) and the driver-to-pad straps (ffe_driver). The
* drawn carve_mux4 and ffe_driver carry their own wiring (extracted); the route between
* them is counted here.
.subckt qc_tx
+ ser_d0 ser_d1 ser_d2 ser_d3 ser_d4 ser_d5 ser_d6 ser_d7
+ ser_d8 ser_d9 ser_d10 ser_d11 ser_d12 ser_d13 ser_d14 ser_d15
+ ser_d16 ser_d17 ser_d18 ser_d19 ser_d20 ser_d21 ser_d22 ser_d23
+ ser_d24 ser_d25 ser_d26 ser_d27 ser_d28 ser_d29 ser_d30 ser_d31
+ clk312 wclk clkip clkin clkqp clkqn iref
+ ffe_pre0 ffe_pre1 ffe_pre2 ffe_pre3 ffe_pre4 ffe_pre5 ffe_pre6 ffe_pre7
+ ffe_post0 ffe_post1 ffe_post2 ffe_post3 ffe_post4 ffe_post5 ffe_post6 ffe_post7
+ dcc_i0 dcc_i1 dcc_i2 dcc_i3 dcc_i4 dcc_i5 dcc_q0 dcc_q1 dcc_q2 dcc_q3 dcc_q4 dcc_q5
+ dcc_clk dcc_swap dcc_i_dec dcc_q_dec en div_rst cap_sel cap_late cap_det_en dcc_det_en
+ txp txn vcc vdd vss

* ---- drawn first: the duty loop's blocks ------------------------------------
* ngspice draws a mismatch sample's device parameters in the order of the flattened
* instance list (header: instance order). These blocks come first, in this order, so
* that the duty flow's decks, which hold the same blocks in the same order before
* anything else that draws, find the codes on the devices the lane runs.
* duty detector at the point of use (the carve clock pins)
xdet cip cin cqp cqn dcc_clk dcc_swap dcc_i_dec dcc_q_dec vcc vdd vss vb_dcc dcc_det
* bias
xbias iref en vb_clk vb_dat vb_drv vcc vss bias_gen
* clocks
xcki clkip clkin iinp iinn vb_clk vcc vss clk_in
xckq clkqp clkqn qinp qinn vb_clk vcc vss clk_in
xdcci iinp iinn icp icn dcc_i0 dcc_i1 dcc_i2 dcc_i3 dcc_i4 dcc_i5 vb_clk vcc vdd vss dcc_corr
xdccq qinp qinn qcp qcn dcc_q0 dcc_q1 dcc_q2 dcc_q3 dcc_q4 dcc_q5 vb_clk vcc vdd vss dcc_corr
xtree icp icn qcp qcn rip rin cip cin rqp rqn cqp cqn vb_clk vcc vss clk_tree
* one HBT 4:1 carving multiplexer per tap. Strap (ports opb onb vbl vbh): main ties
* opb, onb to its outputs and vbh to its own local line vbl: 60.5 ohm loads and a
* 96-unit tail, 4.8 mA, for the fast edges into the driver's 16 main pairs; pre and post
* tie opb, onb to vcc and vbh to vss: 121 ohm loads and 48 units, 2.4 mA, the same
* 300 mV swing into their 8 alternate pairs.
xcpre  pr0p pr0n pr1p pr1n pr2p pr2n pr3p pr3n cip cin cqp cqn prep pren vcc vcc vb_pre vblpre vss vcc vss carve_mux4
xcmain mn0p mn0n mn1p mn1n mn2p mn2n mn3p mn3n cip cin cqp cqn mainp mainn mainp mainn vb_drv vblmain vblmain vcc vss carve_mux4
xcpost po0p po0n po1p po1n po2p po2n po3p po3n cip cin cqp cqn postp postn vcc vcc vb_post vblpost vss vcc vss carve_mux4
* pre, main and post copies for the four carve windows
xret t0p t0n t1p t1n t2p t2n t3p t3n rip rin rqp rqn
+ pr0p pr0n pr1p pr1n pr2p pr2n pr3p pr3n
+ mn0p mn0n mn1p mn1n mn2p mn2n mn3p mn3n
+ po0p po0n po1p po1n po2p po2n po3p po3n vb_dat vcc vss retime_taps
* divider chain: 2.5 GHz I -> 1.25 GHz CML (held by div_rst) -> CMOS of the polarity
* cap_sel chooses -> 625 / 312.5 / 156.25 MHz; the capture level's detector gives cap_late.
* The divider takes I from the retiming buffer (rip, rin: spice/clk_tree.spice).
xdiv rip rin dvp dvn sp sn div_rst vb_clk vcc vss cml_div2r

* ---- bias switches -----------------------------------------------------------
* bias_sw: the blocks the running lane does not use are turned off through their own
* tail-bias lines (cells/bias_sw.sch; enable 1.2 V CMOS, high = on). Each switch sits at
* its block, at the end of its line's route from bias_gen: the pre and post carve_mux4
* on vb_drv, on while their code is 1 or more (bit 0 of the thermometer code); the
* capture detector on vb_dat (cap_det_en) and the duty detector's limiters on vb_clk
* (dcc_det_en), on from reset until the logic's capture step and duty loop are done
xswpre  vb_drv ffe_pre0   vb_pre  vdd vss bias_sw
xswpost vb_drv ffe_post0  vb_post vdd vss bias_sw
xswdet  vb_dat cap_det_en vb_det  vdd vss bias_sw
xswdcc  vb_clk dcc_det_en vb_dcc  vdd vss bias_sw

* ---- divider chain (cml_div2r above) and capture -----------------------------
xcap dvp dvn sp sn qr cap_sel div_rst ck1g cap_late vb_det vcc vdd vss capture
xd625 ck1g div_rst ck625 ck625b vdd vss cmos_div2
xd312 ck625 div_rst clk312 clk312b vdd vss cmos_div2
xd156 clk312 div_rst wclk wclkb vdd vss cmos_div2

* ---- data path --------------------------------------------------------------
xser ser_d0 ser_d1 ser_d2 ser_d3 ser_d4 ser_d5 ser_d6 ser_d7
+ ser_d8 ser_d9 ser_d10 ser_d11 ser_d12 ser_d13 ser_d14 ser_d15
+ ser_d16 ser_d17 ser_d18 ser_d19 ser_d20 ser_d21 ser_d22 ser_d23
+ ser_d24 ser_d25 ser_d26 ser_d27 ser_d28 ser_d29 ser_d30 ser_d31
+ clk312 ck625 q0 q1 q2 q3 q4 q5 q6 q7 qr vdd vss ser_32to8r
* 1.2 V CMOS to HBT CML, one per 1.25 Gb/s stream
xcc0 q0 c0p c0n vb_dat vcc vdd vss cmos2cml
xcc1 q1 c1p c1n vb_dat vcc vdd vss cmos2cml
xcc2 q2 c2p c2n vb_dat vcc vdd vss cmos2cml
xcc3 q3 c3p c3n vb_dat vcc vdd vss cmos2cml
xcc4 q4 c4p c4n vb_dat vcc vdd vss cmos2cml
xcc5 q5 c5p c5n vb_dat vcc vdd vss cmos2cml
xcc6 q6 c6p c6n vb_dat vcc vdd vss cmos2cml
xcc7 q7 c7p c7n vb_dat vcc vdd vss cmos2cml
* HBT 2:1 at 1.25 GHz: serialiser j sends q[j] then q[j+4]. Its input latches close
* on the rising edge of its clock. The CMOS streams change about 450 ps after a
* rising edge of the divider output (dvp - dvn) at tt, so the serialisers take the
* divider output inverted: they sample 450 ps after a change and 350 ps before the
* next (with dvp on ckp they sampled 50 ps before a change, and missed bits:
* docs/failures/lane-ser2-capture-phase.md). That latency moves by about 600 ps over
* the corners and vdd (docs/failures/capture-fixed-phase.md): cap_sel moves the CMOS side
* by 400 ps so that one of the two phases lies well clear of the changes (at least
* 131.5 ps in the five conditions run, spice/capture.spice's header lists them); the clock of
* cml_ser2 is the same whatever cap_sel is.
xs0 c0p c0n c4p c4n dvn dvp t0p t0n vb_dat vcc vss cml_ser2
xs1 c1p c1n c5p c5n dvn dvp t1p t1n vb_dat vcc vss cml_ser2
xs2 c2p c2n c6p c6n dvn dvp t2p t2n vb_dat vcc vss cml_ser2
xs3 c3p c3n c7p c7n dvn dvp t3p t3n vb_dat vcc vss cml_ser2
* segmented driver: main - pre - post; ffe_pre / ffe_post are thermometer codes from
* the logic (bit k sends segment k, or 8 + k, to its tap)
xdrv prep pren mainp mainn postp postn
+ ffe_pre0 ffe_pre1 ffe_pre2 ffe_pre3 ffe_pre4 ffe_pre5 ffe_pre6 ffe_pre7
+ ffe_post0 ffe_post1 ffe_post2 ffe_post3 ffe_post4 ffe_post5 ffe_post6 ffe_post7
+ txp txn vb_drv vcc vdd vss ffe_driver
xpadp txp vcc vss pad_esd
xpadn txn vcc vss pad_esd

* ---- wire loads (rule and distances in the header) ---------------------------
cwq0 q0 vss 3f
cwq1 q1 vss 3f
cwq2 q2 vss 3f
cwq3 q3 vss 3f
cwq4 q4 vss 3f
cwq5 q5 vss 3f
cwq6 q6 vss 3f
cwq7 q7 vss 3f
cwc0p c0p vss 3f
cwc0n c0n vss 3f
cwc1p c1p vss 3f
cwc1n c1n vss 3f
cwc2p c2p vss 3f
cwc2n c2n vss 3f
cwc3p c3p vss 3f
cwc3n c3n vss 3f
cwc4p c4p vss 3f
cwc4n c4n vss 3f
cwc5p c5p vss 3f
cwc5n c5n vss 3f
cwc6p c6p vss 3f
cwc6n c6n vss 3f
cwc7p c7p vss 3f
cwc7n c7n vss 3f
cwt0p t0p vss 4f
cwt0n t0n vss 4f
cwt1p t1p vss 4f
cwt1n t1n vss 4f
cwt2p t2p vss 4f
cwt2n t2n vss 4f
cwt3p t3p vss 4f
cwt3n t3n vss 4f
cwdvp dvp vss 10f
cwdvn dvn vss 10f
cwsp sp vss 4f
cwsn sn vss 4f
cwck1g ck1g vss 3f
cwqr qr vss 5f
cwcapsel cap_sel vss 9f
cwcaplate cap_late vss 9f
cwdivrst div_rst vss 11f
cwck625 ck625 vss 6f
cwclk312 clk312 vss 10f
cwwclk wclk vss 5f
cwiinp iinp vss 3f
cwiinn iinn vss 3f
cwqinp qinp vss 3f
cwqinn qinn vss 3f
cwicp icp vss 3f
cwicn icn vss 3f
cwqcp qcp vss 3f
cwqcn qcn vss 3f
cwvbc vb_clk vss 30f
cwvbd vb_dat vss 30f
cwvbv vb_drv vss 30f
cwvbpre vb_pre vss 2f
cwvbpost vb_post vss 2f
cwvbdet vb_det vss 2f
cwvbdcc vb_dcc vss 2f
cwpre0 ffe_pre0 vss 2f
cwpost0 ffe_post0 vss 2f
cwcapdet cap_det_en vss 9f
cwdccdet dcc_det_en vss 19f
* carve_mux4 -> ffe_driver tap inputs, 200 um
cwtprep prep vss 20f
cwtpren pren vss 20f
cwtmainp mainp vss 20f
cwtmainn mainn vss 20f
cwtpostp postp vss 20f
cwtpostn postn vss 20f
.ends qc_tx
