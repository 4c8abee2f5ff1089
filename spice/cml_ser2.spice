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
* [T + 400 ps, T + 800 ps), so a is the earlier bit. The output changes 13.4 ps
* after each clock crossing at tt (15.0 ps ss_cold, 11.0 ps ff_cold; at most 13.6 /
* 15.3 / 11.2 ps), 0 errors over 52 bits at each; xlb2 changes its output during
* ck high, 400 ps before the selector sends it.
* Output L1: swing 298 mV tt, 316 mV ss_cold, 276 mV ff_cold; 2.00 / 1.96 / 2.03 mA
* from vcc (three cml_latch and one cml_mux2 at 0.5 mA each, their local bias branches
* included; the 1.6 mA quoted here before predates those branches:
* docs/failures/cml-ser2-div2-supply-figures.md).
* Largest VCE of the selector's HBTs, tt / ss_cold / ff_cold: pairs npn13G2 1.23 /
* 1.26 / 1.22 V (1.4 V rating), tail npn13G2v 0.77 / 0.58 / 0.88 V (2.2 V); forward
* VBC of the pairs at most 0.33 / 0.35 / 0.30 V, of the tail 0.10 / 0.33 / 0.02 V
* (0.4 V limit).
* Those figures: benches/cml_ser2_tran.py on the schematic netlists of cml_latch and
* cml_mux2, tt, ss_cold and ff_cold, run as a copy in which the tail's VCE is read
* against ground as v(c) alone: the bench as it stands writes v(0), which ngspice 45
* rejects ("no such vector 0"), and stops before it prints. ss_hot not run.
* Clock fan-out: three latch clock inputs (xla, xlb1, xlb2) plus the mux select
* pair, four differential clock loads on ckp/ckn.
* Wires between the cells: 5 fF estimated per net (plain capacitors).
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
