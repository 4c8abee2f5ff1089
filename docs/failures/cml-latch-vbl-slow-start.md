# cml_latch and cml_mux2: the local tail line vbl came up long after the bias lines

**Seen.** The lane deck at tt (`python3 benches/lane.py --corner tt --power-up`, schematic
netlists, as measured at a design review): the divider latches' vbl (the cell's reference
unit QR on vb, an hv PMOS mirror MP1/MP2, a diode unit QD and 150 fF of MIM) sat at 0.11 V
from 2 to 5 ns, reached 0.55 V at 7 ns and 0.74 V at 7.8 ns (0.764 V settled), while vb_clk
was within 2 % from 6.0 ns. With its tail off the master carried no current while div_rst
held the divider (mp - mn about 0.1 mV): the divider stood balanced at the release, and at
ss_hot and ss_cold its first clk312 edge came 4.3 and 4.8 ns after the release.

**Cause.** vbl is one VBE of a unit fed by QR's 50 uA through the mirror: while vb is more
than about 0.1 V low, QR carries nearly nothing, the mirror's gate node (two 10 x 1 um hv
PMOS) and the 150 fF on vbl charge from that current, and vbl follows the last tens of mV of
vb's settling with a further delay. Each cell also spent 0.1 mA of vcc on the branch.

**Fix.** The tail Q7 (npn13G2v Nx=8) sits on vb with its own emitter rppd of 250 ohm (eight
2 kohm units in parallel, w 0.5 um, l 3.62 um, m 8), the tail-unit scheme of
docs/architecture.md: 8 x 50 uA, with no local line, so the tail follows vb with no delay
of its own. QR, RR, MP1, MP2, QD and CVL are gone (2 HBT, 2 hv PMOS and a MIM less a cell,
one rppd more) and the cell draws 0.40 mA instead of 0.49 to 0.51 mA.
This was the cell's first form (docs/failures/cml-latch-tail-vbc.md), turned down then for a
terminal forward VBC of 0.44 V at ss_cold against the former 0.4 V terminal rule; against
the inner-junction limit of docs/architecture.md for tail units (0.57 / 0.45 / 0.62 / 0.61 V)
it is under at the four corners: benches/cml_latch_tran.py and benches/cml_mux2_tran.py
(figures in the cells' headers).

**Status.** Fixed in cml_latch and cml_mux2; the cells' ports are unchanged. The line
loads change: every latch and selector puts 8 units on its line instead of 1 (vb_clk 490,
vb_dat 336 + 82 behind the detector's switch, counted by flattening qc_tx).
