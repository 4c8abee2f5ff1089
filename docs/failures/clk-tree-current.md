# clk_tree: 32.5 mA drawn where the header said 16 mA

**Seen.** spice/clk_tree.spice had eight cml_buf (two deep on I and on Q, and a whole
dummy buffer on Q) and said "about 2 mA each, 16 mA"; each buffer drew 4.06 mA
(1.5 mA followers). benches/clk_tree_tran.py at tt on that netlist: clk_tree 31.8 mA,
clk_in x 2 3.95 mA, dcc_corr x 2 6.70 mA, 42.4 mA in all for the clock path, about
10.6 pJ/bit of the 24.9 pJ/bit that the lane measured.

**Cause.** The followers were sized for the fall edge into ten latch clock inputs
(docs/failures/cml-buf-fall-edge.md) and the number was not rerun; the first level
of buffers only re-drove the second, and the Q dummy was a buffer drawing current.

**Fix.** One level of buffers: each dcc_corr drives its phase's buffers directly (I:
retime, carve, divider; Q: retime, carve and a MIM dummy equal to one buffer input),
five cml_buf of 2.3 mA (pair 0.8 mA, followers 0.75 mA); clk_in's followers from 0.5
to 0.3 mA; the tree's wire estimates now follow the floor plan of qc_tx. Same bench at
tt: clk_tree 11.4 mA, clock path 21.2 mA (from 42.4 mA); the carve edges go from
20.9 / 17.4 ps to 28.3 / 19.9 ps (20-80 %, rise / fall) and the delay from the pins
from 74.8 to 65.8 ps. cml_div2 with the same cml_buf draws 3.34 mA at tt (4.9 mA
before), from a copy of its bench run with the new netlist.
