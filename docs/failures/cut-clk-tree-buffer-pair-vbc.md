# clk_tree with four buffers: the buffers' pair inner VBC at ss_hot a little further over

**Seen.** benches/clk_tree_tran.py (schematic cells, spice/clk_tree.spice, ss_hot) judges
the inner base-collector junction (VBIC's vbc) of every cml_buf of the tree against the
switched-npn13G2v limit of docs/architecture.md, 0.19 V at ss_hot. With the divider on the
I retiming buffer xbir and the divider's buffer xbid and the Q dummy removed, the worst
pair is xbic's (the I carve buffer): 0.284 V, 94 mV over. The same bench on the
five-buffer level (the previous commit's spice/clk_tree.spice and bench) gave 0.277 V,
87 mV over, in xbid's pair. At tt the worst pair reads 0.213 V against 0.204 V before
(limit 0.39 V); at ss_cold and ff_cold it stays under its limit (0.269 and 0.157 V against
0.46 V).

**Cause.** Not traced. The excess was there before the cut (the pending entry
inner_vbc_cells lists cml_buf's pair at ss_hot, 86 to 89 mV, from
docs/failures/cml-inner-vbc-survey.md); the cut moves it by 7 mV. Each dcc_corr now
drives two buffer inputs instead of three (I) or two and a MIM dummy (Q), so the buffers'
bases see a lighter driver; that the larger or faster base swing is what moves the
junction is a guess: the dcc_corr outputs were not measured.

**Fix.** None in this change: the buffer pair's operating point (cells/cml_buf.sch) is
where the ss_hot excess has to go, together with the other cells of inner_vbc_cells. The
cut stays: 2.31 mA less at tt and at ss_hot (clock path 21.58 to 19.27 mA tt, 21.67 to
19.37 mA ss_hot, same bench), the carve and retime skews smaller (retime 1.01 to
-0.12 ps rising at tt), and no other group of the tree moved over its limit.
