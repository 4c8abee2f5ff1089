# cml_buf: forward VBC of the pair's tail at ss_cold

**Seen.** With the 1.5 mA followers, `benches/cml_buf_tran.py --corner ss_cold` gave a
forward VBC of 0.44 to 0.46 V on the pair's tail (npn13G2v, base on vb at about
0.90 V), above the 0.4 V of docs/architecture.md.

**Cause.** The tail's collector is the pair's common emitter, one VBE below the input's
high level, and it dips by about 0.13 V at every crossover (both bases at the common
mode, each side at half the current). The input came from a 1.5 mA follower (L2 high
vcc - 0.93 V at ss_cold), and the pair ran at 1 mA.

**Fix.** Every clock follower now runs at 0.5 to 0.75 mA (dcc_corr 0.5 mA, cml_buf
0.75 mA), which raises L2 by about 25 mV at ss_cold, and the pair runs at 0.8 mA
(375 ohm loads), about 5 mV less VBE. Benched with real neighbours in
benches/clk_tree_tran.py (dcc_corr in, retime_taps, carve_mux4 and cml_div2 as loads):
the largest forward VBC of any buffer's tail is 0.377 V at ss_cold (0.24 V at tt);
the header of cells/cml_buf.sch gives the per-corner maxima. A first trial at
ss_cold (one buffer from a real dcc_corr into ten cml_latch and 25 fF, a trial deck
not kept) gave 0.372 V with a 1 mA pair and 0.365 V with the 0.8 mA pair.
