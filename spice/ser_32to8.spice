* ser_32to8: the 32:8 CMOS serialiser of Quad-Carve, 1.2 V (vdd), two ranks of cmos_ser2.
*
* In:  d0..d31 at 312.5 Mb/s from the logic, launched on the rising edge of clk312.
*      ck312 (clk312, 312.5 MHz) and ck625 (625 MHz), both from the cmos_div2 chain:
*      ck312 toggles on the rising edges of ck625.
* Out: q0..q7 at 1.25 Gb/s to the eight cmos2cml; they change on both edges of ck625.
*
* Bit order (docs/architecture.md, "Bit order"): cmos_ser2 sends a while its ck is high
* and b while it is low, a first. First rank #k: a = d[k], b = d[k+16], output r[k]
* carries bits k and k+16. Second rank #i: a = r[i], b = r[i+8], so q[i] carries bits
* i, i+8, i+16, i+24 of each word, in that order.
*
* Timing (benches/ser_32to8_tran.py on this level and the schematic netlists):
* - First rank, ck1 = NOT ck312: the inverted output (three stages) of a cmos_ckbuf. Its
*   latches close on the rising edge of ck1, that is the FALLING edge of ck312, half a
*   cycle (1.6 ns) from the logic's launch edge on either side: setup 1.40-1.51 ns and
*   hold 1.67-1.76 ns at latches A and B1 over the four corners. ck1 rises 167 (ff_cold)
*   to 314 ps (ss_hot) after ck312 falls, 10-90 % edges 121-217 ps.
* - r changes after each ck1 edge; the second rank, ck2 = ck625 through the true output
*   (two stages) of a second cmos_ckbuf (91-169 ps, edges 71-121 ps), samples r on the
*   NEXT rising edge of ck625: setup 0.84-1.21 ns and hold 0.34-0.66 ns at latches A and
*   B1 (the least, 338 ps, at ff_cold). On an inverted ck625 it would sample on the
*   falling edge, about 0.3 ns after r settles, so the true clock is used.
* - q changes 45-88 ps (ff_cold) to 85-166 ps (ss_hot) after each edge of ck2, 335-382
*   (ff_cold) to 622-710 ps (ss_hot) after the 1.25 GHz clock's rising edge. The second
*   rank's clock has the fewest stages because its delay is part of the latency from the
*   1.25 GHz clock to q, which the CML capture in cml_ser2 has to meet at every corner
*   (benches/capture_tran.py; cells/cmos_ser2.sch has its runs).
* Clock loads: ck1 drives 16 cmos_ser2 clock inputs (14.0 fF with ck high, 16.8 fF with
* ck low at tt, cmos_ser2_tran --cin: the cell's local ckb inverter and its C2MOS
* stages' clocked devices) and 30 fF of wire; ck2 drives 9 of them (the eight q and the
* replica qr) and 30 fF.
* Devices: 616 MOS (25 cmos_ser2 of 24 and two cmos_ckbuf of 8); 1,016 with the 40-MOS
* cmos_ser2 before it.
* Runs (ser_32to8_tran, schematic netlists, 160 PRBS7 bits over the eight q, the whole
* 127-bit period, and 160 over the sixteen r; tt / ss_hot / ss_cold / ff_cold):
* 0 errors and 0 extra crossings on q and r at each corner; ck2 to q 61-119 / 85-166 /
* 83-163 / 45-88 ps; the 1.25 GHz input to q 448-513 / 622-710 / 611-698 / 335-382 ps;
* q 10-90 % rise / fall 124 / 108, 167 / 149, 155 / 135, 94 / 90 ps (the slowest of the
* eight q); vdd 982 / 905 / 900 / 1073 uA (1048 / 971 / 968 / 1137 uA with the 40-MOS
* cell, the same bench and words); the least latch margin of the second rank is latch
* B2's hold, 104 / 147 / 143 / 77 ps: B2's input bn changes when B1 opens on the same
* falling edge that closes B2, which C2MOS tolerates (cells/cmos_ser2.sch).
* 649 / 747 / 646 / 590 CPU s (the 40-MOS cell 668 / 599 / 544 / 615 CPU s, run
* beside it: the same 19,100 to 19,700 Newton iterations; this bench's default solver
* spends the device time saved on a costlier factorisation, while under KLU, as the
* lane runs, the same deck cut to 10 ns took 174 CPU s against 206).
* The lane (benches/lane.py --corner tt --codes 0,5,33,33 --cap-sel 0, schematic netlists
* and the drawn blocks, run beside the same with the 40-MOS cell): 0 errors in 128 bits,
* 210.8 mVppd, 0.875 UI, 20.52 pJ/bit, capture setup / hold 398.1 / 401.7 ps; 26,033
* Newton iterations and 899.5 CPU s for the lane deck (the 40-MOS cell: 0 errors,
* 209.2 mVppd, 0.891 UI, 20.53 pJ/bit, 348.2 / 451.5 ps, 26,072 iterations, 1,032.3 CPU s).
* The --clock cml variant was not run. Each cmos_ser2 makes its own ckb for its latches.
* Wire estimates: 30 fF on ck1 and ck2, 5 fF on each r (first to second rank) and on
* each q (to its cmos2cml). The unused output of each cmos_ckbuf is left open.
* Only x instances: cmos_ckbuf, cmos_ser2 and plain capacitors for wire.

* ser_32to8r is the serialiser with one more port, qr: the replica stream of the
* capture detector (spice/capture.spice), a ninth second-rank cmos_ser2 with a = 1 and
* b = 0 on ck2, so qr toggles on every edge of ck2 with the delay of the eight q.
* qc_tx instantiates ser_32to8r (qr to its capture level, 5 fF of wire there); its
* ck625 comes from the cmos_div2 chain on ck1g, the 1.25 GHz CMOS clock of the
* polarity that cap_sel chooses, so q and qr move together by 400 ps with cap_sel.
* ser_32to8 (the original ports, blocks.md) is ser_32to8r with qr left open, for the
* block benches.
.subckt ser_32to8 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xs d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 q0 q1 q2 q3 q4 q5 q6 q7 qr vdd vss ser_32to8r
.ends ser_32to8

.subckt ser_32to8r d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 q0 q1 q2 q3 q4 q5 q6 q7 qr vdd vss

* clock buffers and clock wire
xb312 ck312 ck1x ck1 vdd vss cmos_ckbuf
xb625 ck625 ck2  ck2x vdd vss cmos_ckbuf
cwck1 ck1 vss 30f
cwck2 ck2 vss 30f

* first rank, 312.5 MHz: #k has a = d[k], b = d[k+16]
xr0  d0  d16 ck1 r0  vdd vss cmos_ser2
xr1  d1  d17 ck1 r1  vdd vss cmos_ser2
xr2  d2  d18 ck1 r2  vdd vss cmos_ser2
xr3  d3  d19 ck1 r3  vdd vss cmos_ser2
xr4  d4  d20 ck1 r4  vdd vss cmos_ser2
xr5  d5  d21 ck1 r5  vdd vss cmos_ser2
xr6  d6  d22 ck1 r6  vdd vss cmos_ser2
xr7  d7  d23 ck1 r7  vdd vss cmos_ser2
xr8  d8  d24 ck1 r8  vdd vss cmos_ser2
xr9  d9  d25 ck1 r9  vdd vss cmos_ser2
xr10 d10 d26 ck1 r10 vdd vss cmos_ser2
xr11 d11 d27 ck1 r11 vdd vss cmos_ser2
xr12 d12 d28 ck1 r12 vdd vss cmos_ser2
xr13 d13 d29 ck1 r13 vdd vss cmos_ser2
xr14 d14 d30 ck1 r14 vdd vss cmos_ser2
xr15 d15 d31 ck1 r15 vdd vss cmos_ser2

* wire from the first rank to the second
cwr0 r0 vss 5f
cwr1 r1 vss 5f
cwr2 r2 vss 5f
cwr3 r3 vss 5f
cwr4 r4 vss 5f
cwr5 r5 vss 5f
cwr6 r6 vss 5f
cwr7 r7 vss 5f
cwr8 r8 vss 5f
cwr9 r9 vss 5f
cwr10 r10 vss 5f
cwr11 r11 vss 5f
cwr12 r12 vss 5f
cwr13 r13 vss 5f
cwr14 r14 vss 5f
cwr15 r15 vss 5f

* second rank, 625 MHz: #i has a = r[i], b = r[i+8]
xq0 r0 r8  ck2 q0 vdd vss cmos_ser2
xq1 r1 r9  ck2 q1 vdd vss cmos_ser2
xq2 r2 r10 ck2 q2 vdd vss cmos_ser2
xq3 r3 r11 ck2 q3 vdd vss cmos_ser2
xq4 r4 r12 ck2 q4 vdd vss cmos_ser2
xq5 r5 r13 ck2 q5 vdd vss cmos_ser2
xq6 r6 r14 ck2 q6 vdd vss cmos_ser2
xq7 r7 r15 ck2 q7 vdd vss cmos_ser2
* replica for the capture detector: a = 1, b = 0
xqr vdd vss ck2 qr vdd vss cmos_ser2

* wire from each q to its cmos2cml
cwq0 q0 vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f
cwq4 q4 vss 5f
cwq5 q5 vss 5f
cwq6 q6 vss 5f
cwq7 q7 vss 5f
cwqr qr vss 5f

.ends ser_32to8r
