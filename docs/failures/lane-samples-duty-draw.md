# Lane samples: the duty flow corrected other devices than the lane's

**Seen.** Run H (`bash .ci/run` on a clean clone of commit b62228b; the lane through
signoff, tt samples 1 to 5, 50 % input duty, schematic netlists, driver and pads
extracted): the carve windows of samples 1, 4 and 5 implied 2.08, 1.51 and 2.16 % of duty
error; in sample 5 (windows 100.5 / 93.1 / 98.2 / 108.1 ps) I and Q were 48.4 and 47.8 %
after correction with the codes 31 / 27 that the duty flow had found. The duty flow
itself (benches/dcc.py) gave at most 0.75 % on the duty_error_mismatch row (45 and 55 %
in), and at the lane's 50 % in, on the same codes, I / Q 50.13 / 49.62 % in sample 5
(`signoff sim signoff/quadcarve.toml dcc --corner tt --samples 5 --at duty_in=50`,
build/sim/before50, commit f4d241f). Run F showed the same (samples 2, 3, 5: 1.05, 0.76,
1.04 %).

**Cause 1 (traced): the draw.** ngspice draws a sample's mismatch device after device,
in the order of the flattened instance list, from one random sequence; the duty flow's
decks and the lane's deck held different instance lists, so the same seed gave each
device other parameters in each deck.

How the kit writes the mismatch (`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, the
`*_mismatch` sections that signoff's sample header loads, with `.option seed=N`, N the
sample's number): inside each device's own subcircuit, per instance. npn13G2 and
npn13G2v: `.param qarea='agauss(1, 0.1, 1)'`, used once as the inner Q's area. MOS
(sg13_lv/hv_nmos/pmos): `w`, `l`, `delvto`, `factuo` as agauss expressions on the inner
PSP line, written in each of six `.if` branches. rppd: three `gauss(1, 1, 1)` on its
r3_cmc line (nsmm_rsh, nsmm_w, nsmm_l). cap_cmim: `.param cap_carea_mm='agauss(1,
0.01, 1)'`, used in the C line of its two `.if` branches. agauss and gauss each take one
value of one generator (ngspice's numparam, src/frontend/numparam/xpressn.c).

Experiments (build/work/draw, ngspice-45, the tt mismatch header at seed 1; each drawn
parameter printed with `print @q.X.qnpn13g2[area]` or `@n.X.nsg13_lv_nmos[w]` from the
parsed deck, no analysis needed; g is the draw in sigmas):
- 40 npn13G2 in a row draw g = -1.1397, 0.9041, 1.1040, -0.4211, 0.5330, -0.2576, ...
  (d1, d2, ...), one each, in line order.
- One HBT added before the first: every HBT after it moves one draw on (xq1 takes d2).
- An sg13_lv_nmos first takes d1..d4 for its w, l, delvto and factuo, and the HBT after
  it d25: a MOS takes 24 draws whatever its parameters (with ng = 2 it uses d5..d8 of its
  24, its second branch's): every `.if` branch is evaluated. A MOS at position k, any
  k, moves the devices after it on by 24. rppd takes 3, cap_cmim 2 (its .param draws at
  each of its two uses), an HBT 1.
- Names and levels: the same HBTs renamed, wrapped in a subcircuit or two levels deep
  draw d1, d2, ... in the flattened (depth first, line order) order; plain R, C and E
  elements between them take none.
- A top-level `.param p='agauss(0, 1, 1)'` draws where a line uses it, anew at each use
  (two resistors using it took d2 and d4 between HBTs at d1, d3, d5).
tests/test_lane_draw.py pins these (one sequence, 24 for a MOS, names and levels, the
.param), so that an ngspice that draws otherwise fails the tests.

The former decks against the lane deck of the same header and netlist (lane.deck(),
parsed only; every kit device's drawn parameter, paired by block), at seeds 1 and 5:
the clock-path deck 764 of its 793 devices unequal (bias_gen's 29 equal: it came first
in both), the comparator-offset deck 94 of 94. The lane listed bias_gen, four bias_sw,
clk_in I and Q, dcc_corr I and Q, clk_tree, the divider chain, capture, dcc_det
(limiters, filters, comparators), ...; the clock-path deck bias_gen, clk_in I, dcc_corr
I, clk_in Q, dcc_corr Q, clk_tree, three carve_mux4, the limiters and filters; the offset
deck the filters and comparators alone.

**Cause 2 (found with the draw fixed): the thermal start.** With the same draw the duty
flow found 31 / 31 in sample 5 and read 49.97 / 49.78 % after correction, and the lane on
those codes 49.46 / 50.43 % (build/sim/after50, build/sim/lane_s5). The clock path at
31 / 31 run 24 ns (benches/clkpath.py, estimated loads, sample 5) drifted from 49.97 /
49.78 % at 1.3 ns to 49.51 / 50.32 % at 23 ns; with every HBT's self-heating off
(selft=0) it held 49.49 / 50.48 % from 1.7 ns on. The path deck's operating point, with
the clocks at their mid level, heats each device by its DC current; a sample's offsets,
amplified along the chain, put more of a pair's current in one half, and the two halves
then cool and warm towards their clocked average over 5 to 20 ns, as in
dcc-bench-thermal-start.md. The lane starts from power-up with every node at 0, cold,
and from 6 ns to its end its duty held 49.45 to 49.49 % (I) and 50.32 to 50.47 % (Q).

**Fix.**
- spice/qc_tx.spice: instance order only (no port, value or wire capacitor changed):
  dcc_det, bias_gen, clk_in I and Q, dcc_corr I and Q, clk_tree, carve_mux4 pre, main,
  post, retime_taps, cml_div2r, then the rest; its header says why.
- spice/dcc_det.spice: its two dcc_lpf and two strongarm first, its two dcc_lim after
  them, so that the comparator-offset deck (benches/strongarm_tran.py, its deck
  unchanged: the filters and comparators alone) draws as the lane's first blocks.
- benches/clkpath.py: the detector is dcc_det's own lines in its order
  (detector_lines(), the two comparators held in reset, dcc_clk and dcc_swap low through
  1 kohm), then bias_gen, clk_in I and Q, dcc_corr I and Q, clk_tree, carve_mux4 pre,
  main, post (and retime_taps, cml_div2r with its lane loads). check_lane_draw()
  flattens a deck and qc_tx (spice/*.spice) and refuses a deck whose leaves are not the
  lane's first leaves, the same blocks of the same cells in the same order; path_deck()
  and offset_deck() call it, so a later edit of qc_tx's order stops the duty flow with a
  message rather than drawing other devices. `python3 benches/clkpath.py --draws 1,5`
  compares every drawn parameter of the three decks with the lane deck's.
- benches/clkpath.py, cold start: every HBT's thermal node is held at 0 K through the
  operating point by a 1 mohm switch to ground that its control source opens 0.1 fs into
  the transient (cold_start_lines; an initial condition on a temperature node, no
  electrical net). `.ic v(node)=0` gives the same waveforms (the four sweep codes of
  sample 5 equal to 0.001 %) but ngspice's operating point then costs 0.15 s more an
  iteration with 298 nodes: the sweep 184 CPU s against 62, the switches 68.

**Result.** Drawn parameters, sign-off decks of `signoff sim signoff/quadcarve.toml dcc
--corner tt --samples 5 --at duty_in=50` (build/sim/after50) against the lane deck
built from signoff's lane netlist and the sample's header: samples 1 and 5, the
clock-path deck's 867 devices and the offset deck's 94, 0 unequal (sample 5:
xlpi.xr1p nsmm_rsh 0.3121336, xsaq.xm1 delvto -0.00730323, xcm2.xqf0 area 0.9159838 in
both). `--draws 1,5` on the by-hand netlists: 867, 1,246 (lane loads) and 94 devices, 0
unequal.

The duty flow at 50 % in, tt and samples 1 to 5 (same command), codes and the duty at
the carve pins after correction, I / Q %: the former decks (build/sim/before50), the
lane's draw (build/sim/after50), the lane's draw and the cold start (build/sim/cold50):

| run | former | lane's draw | and cold start |
|---|---|---|---|
| tt | 33 / 33: 50.31 / 50.39 | 33 / 33: 50.31 / 50.39 | 33 / 33: 50.31 / 50.39 |
| sample 1 | 33 / 29: 50.21 / 50.31 | 32 / 38: 50.19 / 49.97 | 32 / 36: 49.99 / 49.97 |
| sample 2 | 31 / 36: 50.38 / 49.75 | 34 / 34: 50.70 / 49.94 | 36 / 32: 50.73 / 49.91 |
| sample 3 | 34 / 32: 50.06 / 50.02 | 30 / 32: 49.94 / 49.96 | 29 / 32: 49.73 / 50.13 |
| sample 4 | 31 / 35: 50.26 / 50.41 | 36 / 33: 50.29 / 49.72 | 34 / 31: 50.25 / 49.82 |
| sample 5 | 31 / 27: 50.13 / 49.62 | 31 / 31: 49.97 / 49.78 | 32 / 29: 49.82 / 49.81 |

The lane (benches/lane.py with signoff's sample header and lane netlist, as signoff
runs it; its own duty flow found the codes above, on waveforms identical, file for
file, to the sign-off dcc run's), window duties I / Q %:

| run | codes | lane | dcc after | lane - dcc | eye mVppd | CPU s |
|---|---|---|---|---|---|---|
| run H sample 5 | 31 / 27 | 48.40 / 47.83 | 50.13 / 49.62 | -1.73 / -1.79 | 176.6 | 1,085 |
| sample 5, lane's draw | 31 / 31 | 49.46 / 50.43 | 49.97 / 49.78 | -0.51 / +0.65 | 199.0 | 1,411 |
| sample 5, and cold start | 32 / 29 | 49.821 / 49.806 | 49.824 / 49.806 | -0.003 / 0.000 | 203.9 | 1,607 |
| sample 1, and cold start | 32 / 36 | 49.994 / 50.039 | 49.985 / 49.967 | +0.009 / +0.072 | 171.2 | 1,643 |

(build/sim/lane_s5, lane_cold_s5, lane_cold_s1; 0 errors in 128 bits each; the lane's
window duty error 0.19 and 0.04 %.) Sample 1's eye (171.2 against 172.3 mVppd in run H)
and its model error (14.2 %) did not move with its duty: its window duty error was
2.08 % and is 0.04 %, so the rest of its eye loss lies elsewhere (latch and driver
offsets; not looked into).

Cost: the present and the former dcc bench run at once on sample 5's header and netlist,
141.9 against 152.8 CPU s (+8 %: the two strongarm held in reset in the clock-path deck,
3.7 % of its sweep, and the cold start's switches); both on a machine loaded by other
runs, which is why both lie above the 60 to 89 s of a quiet one. The tt corner's figures
moved by 0.003 % (50.314 / 50.394 against 50.314 / 50.391 %).

**Not done.** The duty_error_mismatch row at 45 and 55 % was not rerun (its samples now
draw the lane's devices and start cold, so its ten values will change), nor the
corners' rows; lane samples 2 to 4 and the corners' lanes were not run (qc_tx's new
order may move the corners' figures in the last digits). benches/clkpath.py with its
lane loads (by hand, not in the flow) stopped on "timestep too small" at 0.28 ns in the
limiter xlmi.xq1 at sample 5, codes 31 / 31, before the cold start; with it, at 32 / 29,
it ran: 49.84 / 49.81 % over 16 to 24 ns (411 CPU s), beside the lane's 49.82 / 49.81.
