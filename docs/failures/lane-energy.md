# Energy at tt: 24.9 pJ/bit, 20.9 after the clock path was halved, 25.4 later, 20.5 after the cuts

Seen: the first lane (benches/lane.py, tt, schematic netlists) drew 24.94 pJ/bit from
vcc and vdd; the clock path (two clk_in, two dcc_corr, eight cml_buf of 4.06 mA) drew
about 48 mA of it at 2.5 V, about half the energy.

Fix: the clock tree is five buffers one deep of 2.27 mA (0.8 mA pair, 0.75 mA
followers), the Q dummy branch is a MIM capacitor, clk_in's followers carry 0.3 mA: the
clock path draws 21.2 mA at tt instead of 42.4 mA (benches/clk_tree_tran.py,
docs/failures/clk-tree-current.md).

What the lane measures now (benches/lane.py through signoff, tt, the same 128 bits
compared): 20.91 pJ/bit. The saving of about 5.3 pJ/bit was partly spent elsewhere in
the same change: the local bias lines of cml_latch and cml_mux2 (0.1 mA a cell, about 30
cells), the retiming chains' four more latches (22 latches, 11.0 mA against 7.2 mA,
docs/failures/retime-capture-hold.md), cmos2cml's divider that keeps its lv drivers
under vdd (about 0.2 mA a cell from vdd, docs/failures/cmos-cmos2cml-lv-overvoltage.md)
and the duty detector. Not met: 20 pJ/bit at tt, by 0.9 pJ/bit; the limit of the
specification, 28 pJ/bit, is met. Next: the local bias lines shared by the latches of
one block rather than one a cell.

Later (run C, `bash .ci/run` on a clean clone of commit 9320e37, lane through signoff):
24.61 pJ/bit at tt, 22.89 to 26.21 over the corners (ff_cold the most), 24.37 to 25.75
over the tt samples. Added since the 20.91 above: the capture level, the duty detector's
limiting stages (dcc_lim), the accurate bias mirror (22.87 pJ/bit in the tt lane of the
README of commit 7fc5c6d), and carve_mux4's output stages doubled to 96 units (4.73 mA
measured at tt, cells/carve_mux4.sch) into 60.5 ohm for the taps-off isolated bits
(docs/failures/driver-layout-deemph-min-extracted.md; about 1.8 pJ/bit). Status: the
specification's 28 pJ/bit is met with a ratio of 1.14; the 20 pJ/bit aimed at is not.

Then (signoff sim signoff/quadcarve.toml lane --corner tt --samples 0, carve_mux4 drawn and
extracted): 20.53 pJ/bit at tt, 0 errors in 128 bits. Cut: pre and post carve_mux4 on half
the tail and twice the load (strap), the pre cell off at code 0, the capture and duty
detectors off after their bring-up steps (bias_sw), cmos2cml at 0.2 mA, the divider's clock
buffer and the Q dummy (docs/datasheet.md, Energy per bit).
