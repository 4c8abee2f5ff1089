# carve_mux4: window-gate tails at 0.47 V forward VBC with the real clock levels

**Seen.** carve_mux4's bench set its clock levels from a 0.5 mA follower's VBE, while
the clocks come from cml_buf's 1.5 mA followers, 51 mV lower at tt and 56 mV at
ss_cold. The gate tails' collectors follow the clocks' high level down, so the forward
VBC of the gate tails, 0.41 V as benched at ss_cold, is about 0.47 V with the real
clocks; the output tail was at 0.40 V, on the limit.

**Cause.** The gate tails (npn13G2v on vb) sit one VBE under the clock's high level
(vcc - 0.94 V at ss_cold) with their base at vb = VBE + 0.1 V; the output tail sits
under the window followers and steering pair. As in cml_latch, only the base line or
the collector node can give room (docs/failures/cml-latch-tail-vbc.md).

**Fix.** A local bias line vbl inside the cell, 0.1 V below vb: the reference unit on vb
into an hv pmos mirror (w 20 um, l 1 um, ng 4), a diode unit QD with a beta helper QH
(74 tail units hang on vbl: without the helper their base current, 1/285 of their
current at ss_hot, would take a quarter of the 50 uA), a 19 kohm pull-down that keeps
the helper on, a 30 x 30 um MIM on the helper's base node (the loop's dominant pole)
and a 10 x 10 um MIM on vbl. The output tail (50 units: QT[5:0] Nx=8 and QT6 Nx=2) and
the four gate tails (Nx=6) sit on vbl with no emitter resistor; the follower tails,
whose VBC is reverse, stay on vb with their 2 kohm / 6. The bench now clocks the cell
through the real clock tree (spice/clk_tree.spice) and feeds its data from real
cml_latch outputs. Measured at ss_cold and ff_cold (figures in the header; tt and ss_hot were not run on this version): output tail at most 0.35 V and gate tails 0.33 V forward VBC at ss_cold.

**Reverted in the lane.** The carve_mux4 with the local bias line vbl (tails on vbl,
its mirror's node dq held by 1.35 pF of MIM) left the far end of the lane dead: in the
five mismatch samples at tt (signoff run, benches/lane.py, schematic netlists) the
far-end differential stayed under 7.4 mV peak to peak up to 27.7 ns, while the clocks
ran at the carve pins and clk312 started at 7.1 ns; the lane with the first
carve_mux4 and every other cell the same passed with 0 errors in 128 bits in all six
runs (tt and its five samples). The likely cause is the start-up of vbl: a 50 uA
mirror charging 1.35 pF takes tens of ns. cells/carve_mux4.sch is back to its first
version (tails on vb over emitter resistors, forward VBC 0.47 V at ss_cold with the real
clock levels, `m=` multipliers in the emitter-length string); the repair stays open
until vbl starts within the lane's first nanoseconds.

**Second attempt: a local line that starts with the bias.** The same local line vbl,
built so that it needs no helper loop: four reference units QR (npn13G2v Nx=4 on vb
over 2 kohm / 4, 200 uA) through a 1:1 hv pmos mirror MP1 MP2 (w 10 um, l 0.5 um, ng 2)
into a diode of four units QD; the 78 units on vbl take their base current from 200 uA
instead of 50 uA, so no helper and no compensation capacitor (docs/failures/carve-vbl-startup.md).
The output tail (48 units, QT0..QT5 Nx=8) and the gate tails (QGTk Nx=6) sit on vbl
with no emitter resistor; the follower tails stay on vb. benches/carve_mux4_tran.py
(clocks through clk_tree's cml_buf, data from four cml_latch, bias_gen, driver
stand-in, 127 bits, schematic netlist), tt / ss_hot / ss_cold / ff_cold: forward VBC of
the gate tails at most 0.097 / 0.067 / 0.333 / 0.005 V, of the output tail 0.097 /
0.061 / 0.331 / 0.007 V; 0 errors at each corner. `--startup` (power-up from 0 V, uic,
bias_gen, the real driver): vbl at 90 % of its final value at 4 ns at tt, 47 % at
ss_cold, then within 4 % from 6 ns. The lane at tt (signoff sim lane, build/work/carve/lane_tt):
0 errors in 128 bits, 198.8 mVppd, 0.875 UI, 21.11 pJ/bit (20.90 with the first cell).
The lane at ss_cold (build/work/carve/lane_ss_cold): 0 errors in 128 bits, 203.5
mVppd, 0.875 UI, 19.68 pJ/bit (206.3 mVppd, 0.859 UI, 19.54 pJ/bit with the first cell).
Status: met at the four corners on the block bench (driver stand-in); the lane runs
at tt and ss_cold; ss_hot and ff_cold lanes not run.
