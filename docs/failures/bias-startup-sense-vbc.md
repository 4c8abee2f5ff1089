# bias_gen: the start-up sense device QS sits at 0.41 to 0.55 V of forward VBC

**Seen.** benches/clk_tree_tran.py on the schematic netlists with the present bias_gen
(clk_in, dcc_corr, clk_tree into retime_taps, three carve_mux4 and cml_div2) prints its
largest forward VBC over every HBT of clk_in, dcc_corr, bias_gen and the tree:
0.497 V at tt, 0.491 V at ss_cold, 0.549 V at ff_cold, 0.413 V at ss_hot, each time on
xbias.xqs, with a VCE of 6 to 9 mV. With the former bias_gen the same bench's largest
was 0.234 / 0.382 / 0.216 / 0.250 V (tt / ss_cold / ff_cold / ss_hot), on a buffer's
tail at ss_cold. That is above the 0.4 V that spice/clk_tree.spice and
cells/cml_buf.sch quote as the limit.

**Cause.** QS (npn13G2v Nx=8, base on vbm, collector on sg) is the sense unit of the
new start-up latch. Once the lines are up it pulls sg down to about 0.4 V and stays
there with MQS, in its emitter, off (cells/bias_gen.sch: "sg rests near 0.4 V (QS's
base-collector junction, MQS off)"): its base is at vbm, about 0.86 V, its collector
about 0.4 V, so its base-collector junction is forward-biased by design, and it carries
nA (the start-up takes 12 to 22 nA in all). It does not switch and carries no signal.
The 0.4 V limit of docs/architecture.md is written for a switching npn13G2 in soft
saturation; QS is neither.

**Status.** Nothing was redesigned. Among the switching devices the largest forward
VBC on the clock path is 0.237 V at tt (dcc_corr stage B), 0.386 V at ss_cold (a
buffer's pair tail, every buffer of the tree within 0.379 to 0.386 V), 0.218 V at
ff_cold and 0.258 V at ss_hot (dcc_corr stage B): within 0.4 V. The headers of
spice/clk_tree.spice and cells/cml_buf.sch give both the bench's maximum and that of
the switching devices. Whether the parked junction matters (its charge at a restart,
the junction's leakage at ss_hot, the rating of a saturated npn13G2v over the part's
life) was not studied; bias_gen's own bench reports no VBC of QS.
