# carve_mux4: window-gate tails at 0.47 V forward VBC with the real clock levels

**Seen.** carve_mux4's bench (benches/carve_mux4_tran.py before commit ddf668e) set its
clock levels from a 0.5 mA follower's VBE, while the clocks come from cml_buf's 1.5 mA
followers, 51 mV lower at tt and 56 mV at ss_cold. The gate tails' collectors follow the
clocks' high level down, so their forward VBC, 0.41 V as benched at ss_cold, is about
0.47 V with the real clocks; the output tail was at 0.40 V, on the limit.

**Cause.** The gate tails (npn13G2v on vb) sit one VBE under the clock's high level
(vcc - 0.94 V at ss_cold) with their base at vb = VBE + 0.1 V; the output tail sits under
the window followers and steering pair. As in cml_latch, only the base line or the collector
node can give room (docs/failures/cml-latch-tail-vbc.md).

**First attempt (commit ddf668e): a local bias line vbl 0.1 V below vb.** A reference
unit on vb into an hv pmos mirror, a diode unit QD with a beta helper, 1.35 pF of MIM on
the helper loop's node; the output tail and the four gate tails on vbl with no emitter
resistor, the follower tails on vb. The bench now has the real clock tree and data
latches. Block bench at ss_cold: output tail at most 0.35 V, gate tails 0.33 V (tt and
ss_hot not run). In the lane (`signoff run`, benches/lane.py, tt and its five mismatch
samples, schematic) the far end stayed under 7.4 mV peak to peak up to 27.7 ns, where
the previous carve_mux4 gave 0 errors in 128 bits in all six runs: a 50 uA mirror
charging 1.35 pF takes tens of ns (docs/failures/carve-vbl-startup.md). Reverted in
commit 3af189f.

**Fix (commit 696cb2b): a local line that starts with the bias.** Four reference units
QR (npn13G2v Nx=4 on vb over 2 kohm / 4, 200 uA) through a 1:1 hv pmos mirror MP1 MP2 (w
10 um, l 0.5 um, ng 2) into a diode of four units QD: the 78 units on vbl take their
base current from 200 uA, so no helper and no compensation capacitor. The output tail
(48 units) and the gate tails (Nx=6) sit on vbl. benches/carve_mux4_tran.py (clocks
through clk_tree, data from four cml_latch, bias_gen, driver stand-in, 127 bits,
schematic), tt / ss_hot / ss_cold / ff_cold: forward VBC of the gate tails at most 0.097
/ 0.067 / 0.333 / 0.005 V, of the output tail 0.097 / 0.061 / 0.331 / 0.007 V; 0 errors
at each corner. The lane (`signoff sim signoff/quadcarve.toml lane`, schematic blocks):
tt (build/work/carve/lane_tt) 0 errors in 128 bits, 198.8 mVppd, 0.875 UI, 21.11 pJ/bit
(20.90 with the cell of commit 3af189f); ss_cold (build/work/carve/lane_ss_cold) 0
errors, 203.5 mVppd, 0.875 UI, 19.68 pJ/bit (206.3 mVppd, 19.54 pJ/bit with that cell).
ss_hot and ff_cold lanes not run.

The present cell (96-unit tail, 60.5 ohm loads, level shifts) and its figures at the
inner junction: the header of cells/carve_mux4.sch.
