# CML cells: the inner base-collector junction over its limit

**Seen.** The block benches (benches/NAME_tran.py, dcc_lim in dcc_lpf_tran.py,
bias_gen_op.py; schematic; data runs of 16 equal symbols; dcc_corr `--sweep-only`,
retime_taps `--shifts 0`) judged every HBT's inner VBC of cml_latch, cml_mux2, cml_buf,
clk_in, dcc_corr, dcc_lim, cmos2cml, bias_gen, cml_ser2, retime_taps, cml_div2 and clk_tree
per device group. cml_divrst has no HBT. Worst / limit, V, over in bold:

| group (bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cml_div2's cml_buf pair (cml_div2) | **0.78**/0.39 | **0.72**/0.19 | **0.82**/0.46 | **0.80**/0.46 |
| dcc_corr stage A pair (dcc_corr) | **0.60**/0.39 | **0.60**/0.19 | **0.66**/0.46 | **0.60**/0.46 |
| cml_buf pair (cml_buf) | 0.21/0.39 | **0.28**/0.19 | 0.26/0.46 | 0.15/0.46 |
| dcc_corr stage B pair (dcc_corr) | 0.41/0.55 | **0.44**/0.37 | 0.44/0.58 | 0.37/0.63 |
| cml_mux2 data (cml_mux2) | 0.38/0.55 | **0.42**/0.37 | 0.41/0.58 | 0.34/0.63 |
| cml_latch data, hold (cml_latch) | 0.38/0.55 | **0.41**/0.37 | 0.40/0.58 | 0.35/0.63 |
| clk_in pair (clk_in, vcc - 0.3 V in) | 0.36/0.55 | **0.40**/0.37 | 0.40/0.58 | 0.32/0.63 |

In retime_taps and cml_ser2 the latch and mux pairs reach 0.38 to 0.40 V at ss_hot; clk_in's
pair 0.50 V with inputs at vcc - 0.2 V. Every tail, bias, follower, clock and select group is
within; closest: cml_div2's latch hold pair (1 mV under at ss_hot), bias_gen's
sense unit (0.414 / 0.45 V, ss_hot).

**Causes; fixes proposed, none run.**
- cml_div2's cml_buf takes the master latch's L1 output on its npn13G2v El=2.5 pair at
  0.8 mA: 0.33 V forward at the terminals at tt (cml_buf's header), 0.45 V more inside.
  More level shift: npn13G2 followers before it, so that it takes L2.
- dcc_corr's stage A pair, npn13G2v El=1 at 0.6 mA (twice the limit's density). Larger Nx:
  Nx=2 halves density and collector drop; rerun the duty-code slope.
- cml_buf's pair at ss_hot: -0.40 V at the terminals (its header), +0.28 V inside. Larger
  Nx (Nx=2), at twice its load on dcc_corr and in the tree.
- The npn13G2 data and hold pairs, at ss_hot only (7 to 72 mV over): the L1 swing is 324 mV
  there against 301 mV at tt (rppd loads at res_wcs and 100 C, tails fixed at 50 uA a unit):
  0.35 V at the terminals, 0.06 V inside. Lower swing: tails that follow the loads'
  resistance keep 300 mV (about 25 mV less), R_L about 10 % lower takes the rest; or Nx=2,
  halving the inner 0.06 V at twice the input capacitance. Rerun retime_taps' margins and
  the lane's eye. dcc_corr's stage B also carries stage A's DAC offset (worst at code 0):
  lower swing in A or B. clk_in's pair follows the input's common mode: more level shift
  (AC-coupled input on its own bias) or lower swing.

**Limits.** The npn13G2v switched limit (El=1, 0.3 mA/um) stands for cml_buf's El=2.5 pair,
dcc_corr's at 0.6 mA/um and dcc_lim's at 0.1 mA/um; bias_gen takes the tail limit. No
circuit was changed.
