* cml_ser2: HBT CML 2:1 serialiser, 2 x 1.25 Gb/s in, 2.5 Gb/s out, 1.25 GHz clock.
*
* Ports: ap an bp bn (L1, 1.25 Gb/s from cmos2cml), ckp ckn (L2, 1.25 GHz),
* yp yn (L1, 2.5 Gb/s), vb (tail bias, vb_dat), vcc, vss.
*
* Made of three cml_latch and one cml_mux2 (cells/cml_latch.sch, cells/cml_mux2.sch):
*   xla  : a through a latch transparent while ck is low (ckp/ckn swapped); it
*          holds while ck is high, when the selector sends it.
*   xlb1 : b through a latch transparent while ck is low, then
*   xlb2 : a latch transparent while ck is high; it holds while ck is low, when
*          the selector sends it.
*   xmux : y = a (xla) while ckp > ckn, y = b (xlb2) while ckn > ckp.
* Timing: a and b change about 300 ps after a rising clock edge (during ck high,
* while xla and xlb1 hold); xla and xlb1 take them on the falling edge and close
* on the next rising edge T. Output: a during [T, T + 400 ps), then b during
* [T + 400 ps, T + 800 ps), so a is the earlier bit. The output changes 12.6 ps
* after each clock crossing at tt (14.2 ps ss_cold, 10.2 ps ff_cold, measured by
* benches/cml_ser2_tran.py with 0 errors over 52 bits at each); xlb2 changes its
* output during ck high, 400 ps before the selector sends it.
* Output L1: swing 302 mV tt, 327 mV ss_cold, 277 mV ff_cold; 1.6 mA from vcc.
* Clock fan-out: three latch clock inputs (xla, xlb1, xlb2) plus the mux select
* pair, four differential clock loads on ckp/ckn.
* Wires between the cells: 5 fF estimated per net (cap_cpara).
.subckt cml_ser2 ap an bp bn ckp ckn yp yn vb vcc vss
xla  ap an ckn ckp a1p a1n vb vcc vss cml_latch
xlb1 bp bn ckn ckp b1p b1n vb vcc vss cml_latch
xlb2 b1p b1n ckp ckn b2p b2n vb vcc vss cml_latch
xmux a1p a1n b2p b2n ckp ckn yp yn vb vcc vss cml_mux2
cw1 a1p vss 5f
cw2 a1n vss 5f
cw3 b1p vss 5f
cw4 b1n vss 5f
cw5 b2p vss 5f
cw6 b2n vss 5f
.ends cml_ser2
